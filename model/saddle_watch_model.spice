* saddle_watch_model.spice
*------------------------------------------------------------
* saddle_watch  behavioural model in place of the top cell
*------------------------------------------------------------
* The deck loads build/model/saddle_watch.osdi (make model) with an
* osdi line in .spiceinit or pre_osdi in its .control section.

.subckt saddle_watch VDD VSS EN SETTLE VIN CSET AOUT CIN VCTR
+ TH3 TH2 TH1 TH0 TL3 TL2 TL1 TL0 OUTH OUTL

N1 VDD VSS EN SETTLE VIN CSET AOUT CIN VCTR TH3 TH2 TH1 TH0 TL3 TL2 TL1 TL0 OUTH OUTL
+ saddle_watch_va_model

*------------------------------------------------------------
* Parameters at tt, 3.3 V, 27 C
*------------------------------------------------------------
.model saddle_watch_va_model saddle_watch
* amplifier
+ dc_gain      = 7.0e4
+ gbw          = 104k
+ second_pole  = 19k
+ slew_rate    = 40k
+ r1           = 100k
+ r2           = 14.4meg
+ c_in         = 0.2p
+ r_out        = 10k
+ out_low      = 0.05
+ out_headroom = 0.05
+ limit_knee   = 0.01
* window
+ i_string     = 100n
+ r_unit       = 104k
+ string_units = 3
+ v_centre     = 0.485
+ r_centre     = 0.36meg
* comparators
+ offset_h     = 0.5m
+ offset_l     = 0.5m
+ hyst_h       = 9.8m
+ hyst_l       = 9.8m
+ lsb_h        = 1.6m
+ lsb_l        = 1.6m
+ trim_units   = 20
+ tau_latch    = 60u
+ latch_gain   = 20
+ r_drive      = 10k
* enable, trim pins and supply
+ v_logic      = 0.1
+ v_supply_on  = 1.5
+ r_off        = 1e12
+ i_quiescent  = 0.82u
* warm-up switches
+ r_settle_amp = 100k
+ r_settle_win = 20k

.ends saddle_watch
