* sw_cmp.spice
*------------------------------------------------------------
* sw_cmp  window comparator with hysteresis and offset trim
*------------------------------------------------------------

.subckt sw_cmp VDD VSS EN SETTLE INP INN IBIAS T3 T2 T1 T0 OUT

*------------------------------------------------------------
* bias mirror
*------------------------------------------------------------
* diode and tail
XMPB    IBIAS   IBIAS   VDD     VDD     sg13_hv_pmos w=2u    l=20u           ; gm/ID about 9, strong inversion for mirror accuracy
XMPT    tail    IBIAS   VDD     VDD     sg13_hv_pmos w=2u    l=20u           ; 1:1 tail, keeps 1 V of Vsd at CM 0.9 V and 3.0 V
XMPL    stage2  IBIAS   VDD     VDD     sg13_hv_pmos w=1u    l=20u           ; half unit current, flows only while OUT is high

* shutdown
XMPEN   IBIAS   EN      VDD     VDD     sg13_hv_pmos w=0.5u  l=0.5u          ; switch only, pulls the mirror gate to VDD

*------------------------------------------------------------
* input pair
*------------------------------------------------------------
* Fingers of 1 um match the trim units, so the unit ratio is not skewed by narrow-width effects.
XM1     left    INP     tail    VDD     sg13_hv_pmos w=40u   l=4u  ng=40     ; weak inversion (gm/ID 28), 160 um2 for 0.5 mV pair sigma
XM2     right   INN     tail    VDD     sg13_hv_pmos w=40u   l=4u  ng=40     ; matched to XM1

*------------------------------------------------------------
* offset trim
*------------------------------------------------------------
* Each unit is two pair fingers, 1/20 of the input device, and code c moves the offset by nUT ln((20 + c)/20),
* about 1.6 mV a code and PTAT like the hysteresis. With rppd in the bias the string step is nearly flat, but
* R_rhigh/R_rppd spreads -24% to +31% at three sigma, and 1/20 gives +27% and -30% of the window.
XMT0A   trim0   INP     tail    VDD     sg13_hv_pmos w=2u    l=4u  ng=2      ; weight 1, two pair fingers
XMT1A   trim1   INP     tail    VDD     sg13_hv_pmos w=2u    l=4u  ng=2      ; weight 2
XMT1B   trim1   INP     tail    VDD     sg13_hv_pmos w=2u    l=4u  ng=2      ; unit
XMT2A   trim2   INP     tail    VDD     sg13_hv_pmos w=2u    l=4u  ng=2      ; weight 4
XMT2B   trim2   INP     tail    VDD     sg13_hv_pmos w=2u    l=4u  ng=2      ; unit
XMT2C   trim2   INP     tail    VDD     sg13_hv_pmos w=2u    l=4u  ng=2      ; unit
XMT2D   trim2   INP     tail    VDD     sg13_hv_pmos w=2u    l=4u  ng=2      ; unit
XMT3A   trim3   INN     tail    VDD     sg13_hv_pmos w=2u    l=4u  ng=2      ; weight -8, on the INN side
XMT3B   trim3   INN     tail    VDD     sg13_hv_pmos w=2u    l=4u  ng=2      ; unit
XMT3C   trim3   INN     tail    VDD     sg13_hv_pmos w=2u    l=4u  ng=2      ; unit
XMT3D   trim3   INN     tail    VDD     sg13_hv_pmos w=2u    l=4u  ng=2      ; unit
XMT3E   trim3   INN     tail    VDD     sg13_hv_pmos w=2u    l=4u  ng=2      ; unit
XMT3F   trim3   INN     tail    VDD     sg13_hv_pmos w=2u    l=4u  ng=2      ; unit
XMT3G   trim3   INN     tail    VDD     sg13_hv_pmos w=2u    l=4u  ng=2      ; unit
XMT3H   trim3   INN     tail    VDD     sg13_hv_pmos w=2u    l=4u  ng=2      ; unit

* switches
* Each unit always conducts. A set bit steers it into the latch, a clear bit dumps it to VSS. Clamping
* a clear unit to the tail instead left it at zero VDS, and every channel transient then stopped with
* "timestep too small" at a comparator edge.
XMS0    left    T0      trim0   VSS     sg13_hv_nmos w=0.5u  l=0.5u          ; Vgs above 2 V when closed, drop negligible at nA
XMS1    left    T1      trim1   VSS     sg13_hv_nmos w=0.5u  l=0.5u          ; as XMS0
XMS2    left    T2      trim2   VSS     sg13_hv_nmos w=0.5u  l=0.5u          ; as XMS0
XMS3    right   T3      trim3   VSS     sg13_hv_nmos w=0.5u  l=0.5u          ; as XMS0

* dumps
XMD0    trim0   T0B     VSS     VSS     sg13_hv_nmos w=0.5u  l=0.5u          ; as XMS0
XMD1    trim1   T1B     VSS     VSS     sg13_hv_nmos w=0.5u  l=0.5u          ; as XMS0
XMD2    trim2   T2B     VSS     VSS     sg13_hv_nmos w=0.5u  l=0.5u          ; as XMS0
XMD3    trim3   T3B     VSS     VSS     sg13_hv_nmos w=0.5u  l=0.5u          ; as XMS0

* bit inverters
XMIP0   T0B     T0      VDD     VDD     sg13_hv_pmos w=0.5u  l=0.5u          ; static input, minimum size
XMIN0   T0B     T0      VSS     VSS     sg13_hv_nmos w=0.5u  l=0.5u          ; static input, minimum size
XMIP1   T1B     T1      VDD     VDD     sg13_hv_pmos w=0.5u  l=0.5u
XMIN1   T1B     T1      VSS     VSS     sg13_hv_nmos w=0.5u  l=0.5u
XMIP2   T2B     T2      VDD     VDD     sg13_hv_pmos w=0.5u  l=0.5u
XMIN2   T2B     T2      VSS     VSS     sg13_hv_nmos w=0.5u  l=0.5u
XMIP3   T3B     T3      VDD     VDD     sg13_hv_pmos w=0.5u  l=0.5u
XMIN3   T3B     T3      VSS     VSS     sg13_hv_nmos w=0.5u  l=0.5u

*------------------------------------------------------------
* load latch
*------------------------------------------------------------
* The cross devices are 23/20 of the diodes, so the latch flips at a current ratio of 1.15 and h = 2 nUT ln 1.15.
XMDL    left    left    VSS     VSS     sg13_hv_nmos w=10u   l=20u ng=20     ; gm/ID 22 to 27, 200 um2 for 0.5 mV Vt sigma, Vgs 0.6 V
XMDR    right   right   VSS     VSS     sg13_hv_nmos w=10u   l=20u ng=20     ; matched to XMDL
XMXL    left    right   VSS     VSS     sg13_hv_nmos w=11.5u l=20u ng=23     ; 23 diode fingers, sets the hysteresis ratio
XMXR    right   left    VSS     VSS     sg13_hv_nmos w=11.5u l=20u ng=23     ; matched to XMXL

*------------------------------------------------------------
* second stage
*------------------------------------------------------------
XMCS    stage2  right   VSS     VSS     sg13_hv_nmos w=4u    l=4u            ; W/L 2x the diode, sinks 2x its current against a half unit
XMPX    stage2  EN      VDD     VDD     sg13_hv_pmos w=0.5u  l=0.5u          ; holds stage2 high while disabled

*------------------------------------------------------------
* output hold
*------------------------------------------------------------
* enable inverter
XMPE    disable EN      VDD     VDD     sg13_hv_pmos w=0.5u  l=0.5u          ; static input, minimum size
XMNE    disable EN      VSS     VSS     sg13_hv_nmos w=0.5u  l=0.5u          ; static input, minimum size

* ready ramp
* READY is charged by 1/32 of the comparator's own bias current, and the outputs are released when it crosses
* the first inverter's threshold. A weak bias lengthens the hold in step with the latch and with the amplifier,
* whose restart kicks AOUT, and with it CIN, by about 0.4 V for up to 1.2 ms after EN rises.
* One long channel is used in place of a series stack of short units. The floating nodes inside the stack
* were thrown below VSS by the falling gate and then snapped to VDD in under 1 ns, which stopped channel
* transients with "timestep too small" at EN rising.
XMR     ready   IBIAS   VDD     VDD     sg13_hv_pmos w=0.5u  l=160u          ; W/L 1/32 of the diode, charges READY with 1/32 of the unit
XCR     ready   VSS     cap_cmim w=44u l=44u                                 ; 2.9 pF, hold about three times the amplifier restart at every corner
XMNR    ready   disable VSS     VSS     sg13_hv_nmos w=0.5u  l=0.5u          ; empties READY in under 1 us while EN is low

* hold inverters
XMPH1   ready_b ready   VDD     VDD     sg13_hv_pmos w=0.5u  l=10u           ; long channel limits the crossbar current on the slow ramp
XMNH1   ready_b ready   VSS     VSS     sg13_hv_nmos w=0.5u  l=10u           ; as XMPH1
XMPH2   armed   ready_b VDD     VDD     sg13_hv_pmos w=0.5u  l=0.5u          ; restores the edge, minimum size
XMNH2   armed   ready_b VSS     VSS     sg13_hv_nmos w=0.5u  l=0.5u          ; minimum size
XMPH3   hold    armed   VDD     VDD     sg13_hv_pmos w=0.5u  l=0.5u          ; minimum size
XMNH3   hold    armed   VSS     VSS     sg13_hv_nmos w=0.5u  l=0.5u          ; minimum size

*------------------------------------------------------------
* output gate
*------------------------------------------------------------
* OUT = not hold and not stage2 and not SETTLE
XMPO3   stack2  SETTLE  VDD     VDD     sg13_hv_pmos w=2u    l=0.5u          ; series stack, sized for 50 fF in well under 1 us
XMPO1   stack   hold    stack2  VDD     sg13_hv_pmos w=2u    l=0.5u          ; as XMPO3
XMPO2   OUT     stage2  stack   VDD     sg13_hv_pmos w=2u    l=0.5u          ; as XMPO3
XMNO1   OUT     stage2  VSS     VSS     sg13_hv_nmos w=1u    l=0.5u          ; half the PMOS width for similar edges
XMNO2   OUT     hold    VSS     VSS     sg13_hv_nmos w=1u    l=0.5u          ; as XMNO1
XMNO3   OUT     SETTLE  VSS     VSS     sg13_hv_nmos w=1u    l=0.5u          ; as XMNO1

.ends sw_cmp
