* sw_bias.spice
*------------------------------------------------------------
* sw_bias  weak-inversion beta-multiplier bias reference
*------------------------------------------------------------

.subckt sw_bias VDD VSS EN IAMP ICMPH ICMPL IWIN

*------------------------------------------------------------
* Enable inverter and disable switches
*------------------------------------------------------------
XMEP  ENB  EN   VDD VDD sg13_hv_pmos w=0.5u l=1u     $ static logic, size irrelevant
XMEN  ENB  EN   VSS VSS sg13_hv_nmos w=0.5u l=1u     $ static logic, size irrelevant
XCENB ENB  VSS  cap_cmim w=7u l=7u                   $ 74 fF, channel runs stopped at ENB on comparator edges with its few fF alone

XMDP  PG   EN   VDD VDD sg13_hv_pmos w=1u l=0.5u     $ pulls PG to VDD, leak well below pA when off
XMDN1 NG   ENB  VSS VSS sg13_hv_nmos w=1u l=0.5u     $ holds core gate low when disabled
XMDN2 NR   ENB  VSS VSS sg13_hv_nmos w=1u l=0.5u     $ holds output mirror gate low
XMDN3 VCN  ENB  VSS VSS sg13_hv_nmos w=1u l=0.5u     $ holds cascode gate low

*------------------------------------------------------------
* Core
*------------------------------------------------------------
XMP1  NG   PG   VDD VDD sg13_hv_pmos w=2u l=20u      $ IC about 5, 40 um2 for 0.7 mV sigma, long L for line regulation
XMP2  PG   PG   VDD VDD sg13_hv_pmos w=2u l=20u      $ matched to MP1

XM1   NG   NG   VSS VSS sg13_hv_nmos w=20u l=4u      $ unit, IC about 0.07 keeps the pair in weak inversion
XM2A  N2   NG   VRES VSS sg13_hv_nmos w=20u l=4u     $ K = 8 units
XM2B  N2   NG   VRES VSS sg13_hv_nmos w=20u l=4u     $ K = 8 units
XM2C  N2   NG   VRES VSS sg13_hv_nmos w=20u l=4u     $ K = 8 units
XM2D  N2   NG   VRES VSS sg13_hv_nmos w=20u l=4u     $ K = 8 units
XM2E  N2   NG   VRES VSS sg13_hv_nmos w=20u l=4u     $ K = 8 units
XM2F  N2   NG   VRES VSS sg13_hv_nmos w=20u l=4u     $ K = 8 units
XM2G  N2   NG   VRES VSS sg13_hv_nmos w=20u l=4u     $ K = 8 units
XM2H  N2   NG   VRES VSS sg13_hv_nmos w=20u l=4u     $ K = 8 units
XM4   PG   VCN  N2  VSS sg13_hv_nmos w=10u l=2u      $ cascode, weak inversion keeps N2 near 1 V at every corner

* The K = 8 devices have their bulk at VSS, so VRES is UT ln 8 with no
* factor n (53.8 mV at 27 C); the operating point gives 55.1 mV. The
* resistor is rppd (+170 ppm/K) rather than rhigh like the window string,
* so the string step follows UT x R_rhigh/R_rppd and stays within about 3%
* from 0 to 70 C.
XR1  VRES  RES1  VSS rppd w=0.5u l=108u  $ 1.10 MOhm in 20 equal strips of 55 kOhm sets 50 nA at tt
XR2  RES1  RES2  VSS rppd w=0.5u l=108u
XR3  RES2  RES3  VSS rppd w=0.5u l=108u
XR4  RES3  RES4  VSS rppd w=0.5u l=108u
XR5  RES4  RES5  VSS rppd w=0.5u l=108u
XR6  RES5  RES6  VSS rppd w=0.5u l=108u
XR7  RES6  RES7  VSS rppd w=0.5u l=108u
XR8  RES7  RES8  VSS rppd w=0.5u l=108u
XR9  RES8  RES9  VSS rppd w=0.5u l=108u
XR10 RES9  RES10 VSS rppd w=0.5u l=108u
XR11 RES10 RES11 VSS rppd w=0.5u l=108u
XR12 RES11 RES12 VSS rppd w=0.5u l=108u
XR13 RES12 RES13 VSS rppd w=0.5u l=108u
XR14 RES13 RES14 VSS rppd w=0.5u l=108u
XR15 RES14 RES15 VSS rppd w=0.5u l=108u
XR16 RES15 RES16 VSS rppd w=0.5u l=108u
XR17 RES16 RES17 VSS rppd w=0.5u l=108u
XR18 RES17 RES18 VSS rppd w=0.5u l=108u
XR19 RES18 RES19 VSS rppd w=0.5u l=108u
XR20 RES19 VSS   VSS rppd w=0.5u l=108u

*------------------------------------------------------------
* Output mirror reference
*------------------------------------------------------------
XMP5  VCN  PG   VDD VDD sg13_hv_pmos w=2u l=20u      $ matched to MP2, copies the unit current
XMRC  VCN  VCN  NR  VSS sg13_hv_nmos w=4u l=4u       $ stacked diode gives VCN = VGS(MR) + VGS(MRC)
XMR   NR   NR   VSS VSS sg13_hv_nmos w=2u l=40u      $ IC about 7, 80 um2 for about 1 % sigma per leg

*------------------------------------------------------------
* Output legs
*------------------------------------------------------------
XMOA  DA   NR   VSS VSS sg13_hv_nmos w=2u l=40u      $ matched to MR
XMOCA IAMP VCN  DA  VSS sg13_hv_nmos w=4u l=4u       $ holds DA at VGS(MR), IC about 0.3 saturates near 0.15 V
XMOB  DB   NR   VSS VSS sg13_hv_nmos w=2u l=40u      $ matched to MR
XMOCB ICMPH VCN DB  VSS sg13_hv_nmos w=4u l=4u       $ as MOCA
XMOC  DC   NR   VSS VSS sg13_hv_nmos w=2u l=40u      $ matched to MR
XMOCC ICMPL VCN DC  VSS sg13_hv_nmos w=4u l=4u       $ as MOCA
XMOD  DD   NR   VSS VSS sg13_hv_nmos w=2u l=40u      $ matched to MR
XMOCD IWIN VCN  DD  VSS sg13_hv_nmos w=4u l=4u       $ as MOCA

* Spare leg for the supply monitor, every terminal on VSS so that it draws
* nothing and leaves no floating node. The monitor takes it by moving its
* gates to NR and VCN and its drain to a port. With the node between the two
* devices left floating, it sat on 30 TOhm of leakage at slow_cold and the
* channel's operating point failed there.
XMOE  VSS  VSS  VSS VSS sg13_hv_nmos w=2u l=40u      $ matched to MR, tied off
XMOCE VSS  VSS  VSS VSS sg13_hv_nmos w=4u l=4u       $ as MOCA, tied off

*------------------------------------------------------------
* Start-up
*------------------------------------------------------------
* Y is pulled up by MPY, a copy of the core current, and down by MNY3, which mirrors a stack that
* conducts only while PG sits near VDD. With the core dead, Y falls and the injector fires at any
* time after power-up. With the core running, Y stays at VDD and MS1 and MS2 stay off.
XMPY  Y    PG   VDD VDD sg13_hv_pmos w=2u l=20u      $ full unit copy, 7.7 times the MNY3 current of a live core at fast_hot 3.6 V
XMNY1 Y    X    VSS VSS sg13_hv_nmos w=0.3u l=40u    $ weak pull-down, below the forced core current
XMNY2 Y    ENB  VSS VSS sg13_hv_nmos w=0.5u l=1u     $ rearms start-up while disabled
XMNY3 Y    ST3  VSS VSS sg13_hv_nmos w=1u l=20u      $ twice the stack, 0.19 nA from a dead core at slow_cold
XCY   Y    VSS  cap_cmim w=3.6u l=3.6u               $ 20 fF outweighs the NOR's gate coupling to VDD on a supply ramp

XMSE  VDD  EN   ST0 VSS sg13_hv_nmos w=1u l=1u       $ cuts the stack while disabled
XMSG  ST0  PG   ST1 VSS sg13_hv_nmos w=0.5u l=20u    $ four gate drops put the threshold between dead and live PG
XMSD1 ST1  ST1  ST2 VSS sg13_hv_nmos w=0.5u l=20u    $ as MSG
XMSD2 ST2  ST2  ST3 VSS sg13_hv_nmos w=0.5u l=20u    $ as MSG
XMSD3 ST3  ST3  VSS VSS sg13_hv_nmos w=0.5u l=20u    $ as MSG, 4.1 nA with a live core at fast_hot 3.6 V, 0.07 nA at tt

XMXP2 XP   ENB  VDD VDD sg13_hv_pmos w=0.5u l=1u     $ NOR of Y and ENB
XMXP1 X    Y    XP  VDD sg13_hv_pmos w=0.5u l=1u     $ NOR of Y and ENB
XMXN1 X    Y    VSS VSS sg13_hv_nmos w=0.5u l=1u     $ NOR of Y and ENB
XMXN2 X    ENB  VSS VSS sg13_hv_nmos w=0.5u l=1u     $ NOR of Y and ENB

XMS1  PG   X    NG  VSS sg13_hv_nmos w=1u l=1u       $ injector, forces 0.1 to 0.6 uA into the core
XMS2  VDD  X    VCN VSS sg13_hv_nmos w=3u l=1u       $ brings VCN near its 1.4 V within the injection pulse, so M4 conducts at release

*------------------------------------------------------------
* Decoupling
*------------------------------------------------------------
* Comparator edges reach NR and VCN through the legs' Cgd. With 3 fF x 3 V from one leg, NR moves
* by 0.3 % and VCN by 0.27 %. PG has no capacitor of its own, because a 1 pF cap to VDD stopped the
* channel with "timestep too small" at ENB when the supply returned from a brown-out.
XCNR  NR   VSS  cap_cmim w=46u l=46u                 $ 3.2 pF, with 1.1 pF of leg gates
XCVCN VCN  VSS  cap_cmim w=38u l=38u                 $ 2.2 pF, the cascode gates add 0.15 pF

.ends sw_bias
