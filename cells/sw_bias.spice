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

XR1   VRES RES1 VSS rhigh w=0.5u l=85u               $ 1.1 MOhm in four strips sets 50 nA at tt
XR2   RES1 RES2 VSS rhigh w=0.5u l=85u
XR3   RES2 RES3 VSS rhigh w=0.5u l=85u
XR4   RES3 VSS  VSS rhigh w=0.5u l=85u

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

*------------------------------------------------------------
* Start-up
*------------------------------------------------------------
* Y is pulled up by a copy of the core current and held low by MNY1 while X is high, so the
* injector stays on until the core carries well above the unit current, then latches off.
* Power-up and EN rising both start with Y low. A core that dies with EN high and the supply
* up is rearmed only by the leakage of MNY3, which is slow when cold.
XMPY  Y    PG   VDD VDD sg13_hv_pmos w=2u l=20u      $ senses core current, no current once Y is at VDD
XMNY1 Y    X    VSS VSS sg13_hv_nmos w=0.3u l=40u    $ weak pull-down, below the forced core current
XMNY2 Y    ENB  VSS VSS sg13_hv_nmos w=0.5u l=1u     $ rearms start-up while disabled
XMNY3 Y    VSS  VSS VSS sg13_hv_nmos w=10u l=0.5u ng=5 $ off-state leakage outweighs MPY when the core is dead

XMXP2 XP   ENB  VDD VDD sg13_hv_pmos w=0.5u l=1u     $ NOR of Y and ENB
XMXP1 X    Y    XP  VDD sg13_hv_pmos w=0.5u l=1u     $ NOR of Y and ENB
XMXN1 X    Y    VSS VSS sg13_hv_nmos w=0.5u l=1u     $ NOR of Y and ENB
XMXN2 X    ENB  VSS VSS sg13_hv_nmos w=0.5u l=1u     $ NOR of Y and ENB

XMS1  PG   X    NG  VSS sg13_hv_nmos w=1u l=1u       $ injector, forces 0.1 to 0.6 uA into the core

*------------------------------------------------------------
* Wire loads
*------------------------------------------------------------
Cw_PG  PG  VSS 20f                                   $ wire load estimate
Cw_NG  NG  VSS 20f                                   $ wire load estimate
Cw_NR  NR  VSS 30f                                   $ wire load estimate
Cw_VCN VCN VSS 30f                                   $ wire load estimate

.ends sw_bias
