* sw_window.spice
*------------------------------------------------------------
* sw_window  rhigh window string with low-impedance centre
*------------------------------------------------------------

.subckt sw_window VDD VSS EN SETTLE IBIAS CIN VH VCTR VL

*------------------------------------------------------------
* String current, 2x the unit
*------------------------------------------------------------
XMPD   IBIAS IBIAS VDD  VDD sg13_hv_pmos w=2u l=20u   ; diode, IC about 5 at 50 nA, long L for supply rejection
XMPS1  VH    IBIAS VDD  VDD sg13_hv_pmos w=2u l=20u   ; string source, matched to the diode
XMPS2  VH    IBIAS VDD  VDD sg13_hv_pmos w=2u l=20u   ; second unit, 100 nA in all
XMPOFF IBIAS EN    VDD  VDD sg13_hv_pmos w=1u l=0.5u  ; EN low pulls the mirror gate to VDD

*------------------------------------------------------------
* String, 3 units either side of VCTR
*------------------------------------------------------------
XRH1   VH    NH1   VSS rhigh w=0.5u l=32u              ; 104 kOhm unit, step 31.2 mV at 100 nA, puts the untrimmed mean on the trim target
XRH2   NH1   NH2   VSS rhigh w=0.5u l=32u
XRH3   NH2   VCTR  VSS rhigh w=0.5u l=32u
XRL1   VCTR  NL1   VSS rhigh w=0.5u l=32u
XRL2   NL1   NL2   VSS rhigh w=0.5u l=32u
XRL3   NL2   VL    VSS rhigh w=0.5u l=32u

*------------------------------------------------------------
* Foot
*------------------------------------------------------------
* The foot device takes its gate from VCTR, not from its own drain, so the
* string below VCTR sits inside the loop and VCTR sees only 1/gm.
XMFOOT VL    VCTR  NFOOT VSS sg13_hv_nmos w=20u l=2u  ; weak inversion (IC about 0.1), 1/gm near 0.35 MOhm
XMFSW  NFOOT EN    VSS   VSS sg13_hv_nmos w=2u l=0.5u ; opens the foot when EN is low, about 2 kOhm on

*------------------------------------------------------------
* Warm-up gate
*------------------------------------------------------------
* SETTLE with EN ties CIN to VCTR, so C2 charges through the low-impedance
* centre instead of R3.
XMSP1  SETB  SETTLE VDD  VDD sg13_hv_pmos w=0.5u l=0.5u ; NAND of SETTLE and EN, static logic
XMSP2  SETB  EN    VDD   VDD sg13_hv_pmos w=0.5u l=0.5u ; NAND of SETTLE and EN
XMSN1  SETB  SETTLE SX   VSS sg13_hv_nmos w=0.5u l=0.5u ; NAND of SETTLE and EN
XMSN2  SX    EN    VSS   VSS sg13_hv_nmos w=0.5u l=0.5u ; NAND of SETTLE and EN
XMSIP  SET   SETB  VDD   VDD sg13_hv_pmos w=0.5u l=0.5u ; inverter, static logic
XMSIN  SET   SETB  VSS   VSS sg13_hv_nmos w=0.5u l=0.5u ; inverter, static logic
XMST   CIN   SET   VCTR  VSS sg13_hv_nmos w=0.5u l=2u   ; NMOS alone, as in sw_amp, tens of kOhm beside the 0.36 MOhm centre

.ends sw_window
