* saddle_watch.spice
*------------------------------------------------------------
* saddle_watch  PIR detection channel, top cell
*------------------------------------------------------------

.subckt saddle_watch VDD VSS EN SETTLE VIN CSET AOUT CIN VCTR
+ TH3 TH2 TH1 TH0 TL3 TL2 TL1 TL0 OUTH OUTL

*------------------------------------------------------------
* Blocks
*------------------------------------------------------------
XBIAS VDD VSS EN IAMP ICMPH ICMPL IWIN               sw_bias
XAMP  VDD VSS EN SETTLE VIN FB FB CSET AOUT IAMP     sw_amp
XWIN  VDD VSS EN SETTLE IWIN CIN VH VCTR VL          sw_window
XCMPH VDD VSS EN SETTLE CIN VH ICMPH TH3 TH2 TH1 TH0 OUTH sw_cmp
XCMPL VDD VSS EN SETTLE VL CIN ICMPL TL3 TL2 TL1 TL0 OUTL sw_cmp

*------------------------------------------------------------
* Wire loads between blocks
*------------------------------------------------------------
Cw_IAMP  IAMP  VSS 20f   ; wire load estimate
Cw_ICMPH ICMPH VSS 30f   ; wire load estimate
Cw_ICMPL ICMPL VSS 30f   ; wire load estimate
Cw_IWIN  IWIN  VSS 20f   ; wire load estimate
Cw_VH    VH    VSS 15f   ; wire load estimate
Cw_VL    VL    VSS 15f   ; wire load estimate
Cw_CIN   CIN   VSS 20f   ; wire load estimate
Cw_EN    EN    VSS 50f   ; wire load estimate, EN runs to all five blocks
Cw_SET   SETTLE VSS 40f  ; wire load estimate, SETTLE runs to four blocks

.ends saddle_watch
