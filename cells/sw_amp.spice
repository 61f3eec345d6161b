* sw_amp.spice
*------------------------------------------------------------
* sw_amp  class-AB Miller OTA with gain-setting resistors
*------------------------------------------------------------

.subckt sw_amp VDD VSS EN SETTLE VIN INN FB CSET AOUT IBIAS

*------------------------------------------------------------
* enable
*------------------------------------------------------------
XMenp   enb   EN    VDD   VDD   sg13_hv_pmos w=1u  l=1u          $ static inverter, no sizing need
XMenn   enb   EN    VSS   VSS   sg13_hv_nmos w=1u  l=1u          $ static inverter, no sizing need

* EN low parks every bias line at its off rail, so the floating pair cannot
* conduct between pg and v1 while both output gates are held off.
XMoffb  IBIAS EN    VDD   VDD   sg13_hv_pmos w=1u  l=0.5u        $ switch, passes the sw_bias sink if that stays on
XMoffp  pg    EN    VDD   VDD   sg13_hv_pmos w=1u  l=0.5u        $ switch, leakage only
XMoffq  vbp   EN    VDD   VDD   sg13_hv_pmos w=1u  l=0.5u        $ switch, leakage only
XMoffn  v1    enb   VSS   VSS   sg13_hv_nmos w=1u  l=0.5u        $ switch, leakage only
XMoffr  vbn   enb   VSS   VSS   sg13_hv_nmos w=1u  l=0.5u        $ switch, leakage only

* EN low also holds AOUT at VIN, where the loop keeps it. Left to float, AOUT
* drifted by the output devices' leakage, and C1 followed it through R1 and R2
* (CSET fell 0.6 mV in 60 s at tt), which the loop turned into an 87 mV step at
* AOUT when EN rose. Held, R1 and R2 carry only the offset.
XMhold  AOUT  enb   VIN   VSS   sg13_hv_nmos w=1u  l=0.5u        $ switch, holds nA; VGS of 2 V at VIN 1.0 V and 3.0 V

* EN low also opens R2 at AOUT. Held at VIN with R1 and R2 still joined to
* it, C1 relaxed from VIN plus the offset toward VIN through 14.5 MOhm, and
* EN rising put 145 times the relaxed part on AOUT.
* The switches here and in the warm-up gate are NMOS alone. A PMOS half, its
* gate at VDD while off, leaked 2.7 pA per 0.5 um of width into the node it
* isolates at fast_hot, while C1 may lose 1 pA. CSET and the idle AOUT stay
* at or below 1.0 V, well inside what an NMOS passes.
XMr2n   AOUT  EN    r2_0  VSS   sg13_hv_nmos w=1u  l=0.5u        $ series switch, a few kOhm against 14.4 MOhm of R2

*------------------------------------------------------------
* warm-up gate
*------------------------------------------------------------
* SETTLE with EN ties AOUT to CSET, so the amplifier charges C1 directly
* instead of through R1 and R2. The loop then gains a pole at the switch's
* resistance times C1 and a zero 145 times higher, so a stronger switch
* charges C1 faster but takes phase margin.
XMsp1   setb  SETTLE VDD  VDD   sg13_hv_pmos w=0.5u l=0.5u       $ NAND of SETTLE and EN, static logic
XMsp2   setb  EN    VDD   VDD   sg13_hv_pmos w=0.5u l=0.5u       $ NAND of SETTLE and EN
XMsn1   setb  SETTLE sx   VSS   sg13_hv_nmos w=0.5u l=0.5u       $ NAND of SETTLE and EN
XMsn2   sx    EN    VSS   VSS   sg13_hv_nmos w=0.5u l=0.5u       $ NAND of SETTLE and EN
XMsip   set   setb  VDD   VDD   sg13_hv_pmos w=0.5u l=0.5u       $ inverter, static logic
XMsin   set   setb  VSS   VSS   sg13_hv_nmos w=0.5u l=0.5u       $ inverter, static logic
XMst    AOUT  set   CSET  VSS   sg13_hv_nmos w=1u  l=2u         $ charges C1 from a rail in seconds, 68 deg of follower margin at slow_cold

*------------------------------------------------------------
* bias mirror
*------------------------------------------------------------
* One 1u/20u finger carries 25 nA at gm/ID near 9, so its noise into v1 stays
* below the input pair. Tail, feed and load ratios are chosen so that noise of
* the unit current cancels at v1.
XMb0    IBIAS IBIAS VDD   VDD   sg13_hv_pmos w=2u  l=20u  ng=2   $ 50 nA diode, gm/ID 9
XMt     tail  IBIAS VDD   VDD   sg13_hv_pmos w=4u  l=20u  ng=4   $ 100 nA tail, 0.9 V of VSD left at VIN 1.0 V, 3.0 V
XMfeed  pg    IBIAS VDD   VDD   sg13_hv_pmos w=1u  l=20u         $ 25 nA class-AB feed, VSD 0.66 V against 0.17 V VDSAT
XMsn    vbn   IBIAS VDD   VDD   sg13_hv_pmos w=1u  l=20u         $ 25 nA into the NMOS stack

*------------------------------------------------------------
* input pair and mirror load
*------------------------------------------------------------
* The pair's well is tied to VDD. Body effect lifts the tail about 0.6 V, so
* v1 can rise far enough to sink 20 uA at VIN 0.3 V.
XMin1   v1    VIN   tail  VDD   sg13_hv_pmos w=32u l=5u   ng=8   $ 160 um2 for 1/f noise, gm/ID 26 at 50 nA
XMin2   mir   INN   tail  VDD   sg13_hv_pmos w=32u l=5u   ng=8   $ matched to XMin1, common-centroid quad
XMdin1  VDD   VDD   VDD   VDD   sg13_hv_pmos w=4u  l=5u          $ shorted dummy, end of the quad's lower row
XMdin2  VDD   VDD   VDD   VDD   sg13_hv_pmos w=4u  l=5u          $ shorted dummy, end of the quad's lower row
XMdin3  VDD   VDD   VDD   VDD   sg13_hv_pmos w=4u  l=5u          $ shorted dummy, end of the quad's upper row
XMdin4  VDD   VDD   VDD   VDD   sg13_hv_pmos w=4u  l=5u          $ shorted dummy, end of the quad's upper row
XMld1   mir   mir   VSS   VSS   sg13_hv_nmos w=4u  l=40u  ng=2   $ gm/ID 13, half the pair's gm for low 1/f noise
XMld2   v1    mir   VSS   VSS   sg13_hv_nmos w=6u  l=40u  ng=3   $ 3:2, so v1 also returns the 25 nA feed

*------------------------------------------------------------
* class-AB control
*------------------------------------------------------------
* The stacks and the output pair run at one current density per unit W/L of 0.5,
* so the loops set the output current at four times the 25 nA stack current.
XMbn1   nref  nref  VSS   VSS   sg13_hv_nmos w=4u  l=8u          $ unit, gm/ID 24 at 25 nA
XMbn2   vbn   vbn   nref  VSS   sg13_hv_nmos w=4u  l=8u          $ unit, same body bias as XMfn
XMbp1   pmid  pmid  VDD   VDD   sg13_hv_pmos w=4u  l=8u          $ unit, gm/ID 19 at 25 nA
XMbp2   vbp   vbp   pmid  VDD   sg13_hv_pmos w=4u  l=8u          $ unit, same body bias as XMfp
XMsp    vbp   nref  VSS   VSS   sg13_hv_nmos w=4u  l=8u          $ mirrors XMbn1, 1.2 V of VDS at 3.0 V
XMfp    v1    vbp   pg    VDD   sg13_hv_pmos w=2u  l=8u          $ half unit at 12.5 nA, density of the stack
XMfn    pg    vbn   v1    VSS   sg13_hv_nmos w=2u  l=8u          $ half unit at 12.5 nA, density of the stack

*------------------------------------------------------------
* output stage
*------------------------------------------------------------
XMop    AOUT  pg    VDD   VDD   sg13_hv_pmos w=8u  l=4u   ng=4   $ W/L of four units, short L halves the EN-low drain leakage
XMon    AOUT  v1    VSS   VSS   sg13_hv_nmos w=8u  l=4u   ng=4   $ W/L of four units, short L halves the EN-low drain leakage

*------------------------------------------------------------
* Miller compensation
*------------------------------------------------------------
XCc     v1    AOUT  cap_cmim w=40u l=40u                         $ 2.4 pF, GBW near 100 kHz with 50 nA per input device

*------------------------------------------------------------
* feedback divider
*------------------------------------------------------------
* 145 equal 100k units, each its own instance so that they match.
XR1     FB     CSET   VSS   rhigh w=0.5u l=30.8u
* R2, from the series gate at AOUT to FB
XR2_1   r2_0   r2_1   VSS   rhigh w=0.5u l=30.8u
XR2_2   r2_1   r2_2   VSS   rhigh w=0.5u l=30.8u
XR2_3   r2_2   r2_3   VSS   rhigh w=0.5u l=30.8u
XR2_4   r2_3   r2_4   VSS   rhigh w=0.5u l=30.8u
XR2_5   r2_4   r2_5   VSS   rhigh w=0.5u l=30.8u
XR2_6   r2_5   r2_6   VSS   rhigh w=0.5u l=30.8u
XR2_7   r2_6   r2_7   VSS   rhigh w=0.5u l=30.8u
XR2_8   r2_7   r2_8   VSS   rhigh w=0.5u l=30.8u
XR2_9   r2_8   r2_9   VSS   rhigh w=0.5u l=30.8u
XR2_10  r2_9   r2_10  VSS   rhigh w=0.5u l=30.8u
XR2_11  r2_10  r2_11  VSS   rhigh w=0.5u l=30.8u
XR2_12  r2_11  r2_12  VSS   rhigh w=0.5u l=30.8u
XR2_13  r2_12  r2_13  VSS   rhigh w=0.5u l=30.8u
XR2_14  r2_13  r2_14  VSS   rhigh w=0.5u l=30.8u
XR2_15  r2_14  r2_15  VSS   rhigh w=0.5u l=30.8u
XR2_16  r2_15  r2_16  VSS   rhigh w=0.5u l=30.8u
XR2_17  r2_16  r2_17  VSS   rhigh w=0.5u l=30.8u
XR2_18  r2_17  r2_18  VSS   rhigh w=0.5u l=30.8u
XR2_19  r2_18  r2_19  VSS   rhigh w=0.5u l=30.8u
XR2_20  r2_19  r2_20  VSS   rhigh w=0.5u l=30.8u
XR2_21  r2_20  r2_21  VSS   rhigh w=0.5u l=30.8u
XR2_22  r2_21  r2_22  VSS   rhigh w=0.5u l=30.8u
XR2_23  r2_22  r2_23  VSS   rhigh w=0.5u l=30.8u
XR2_24  r2_23  r2_24  VSS   rhigh w=0.5u l=30.8u
XR2_25  r2_24  r2_25  VSS   rhigh w=0.5u l=30.8u
XR2_26  r2_25  r2_26  VSS   rhigh w=0.5u l=30.8u
XR2_27  r2_26  r2_27  VSS   rhigh w=0.5u l=30.8u
XR2_28  r2_27  r2_28  VSS   rhigh w=0.5u l=30.8u
XR2_29  r2_28  r2_29  VSS   rhigh w=0.5u l=30.8u
XR2_30  r2_29  r2_30  VSS   rhigh w=0.5u l=30.8u
XR2_31  r2_30  r2_31  VSS   rhigh w=0.5u l=30.8u
XR2_32  r2_31  r2_32  VSS   rhigh w=0.5u l=30.8u
XR2_33  r2_32  r2_33  VSS   rhigh w=0.5u l=30.8u
XR2_34  r2_33  r2_34  VSS   rhigh w=0.5u l=30.8u
XR2_35  r2_34  r2_35  VSS   rhigh w=0.5u l=30.8u
XR2_36  r2_35  r2_36  VSS   rhigh w=0.5u l=30.8u
XR2_37  r2_36  r2_37  VSS   rhigh w=0.5u l=30.8u
XR2_38  r2_37  r2_38  VSS   rhigh w=0.5u l=30.8u
XR2_39  r2_38  r2_39  VSS   rhigh w=0.5u l=30.8u
XR2_40  r2_39  r2_40  VSS   rhigh w=0.5u l=30.8u
XR2_41  r2_40  r2_41  VSS   rhigh w=0.5u l=30.8u
XR2_42  r2_41  r2_42  VSS   rhigh w=0.5u l=30.8u
XR2_43  r2_42  r2_43  VSS   rhigh w=0.5u l=30.8u
XR2_44  r2_43  r2_44  VSS   rhigh w=0.5u l=30.8u
XR2_45  r2_44  r2_45  VSS   rhigh w=0.5u l=30.8u
XR2_46  r2_45  r2_46  VSS   rhigh w=0.5u l=30.8u
XR2_47  r2_46  r2_47  VSS   rhigh w=0.5u l=30.8u
XR2_48  r2_47  r2_48  VSS   rhigh w=0.5u l=30.8u
XR2_49  r2_48  r2_49  VSS   rhigh w=0.5u l=30.8u
XR2_50  r2_49  r2_50  VSS   rhigh w=0.5u l=30.8u
XR2_51  r2_50  r2_51  VSS   rhigh w=0.5u l=30.8u
XR2_52  r2_51  r2_52  VSS   rhigh w=0.5u l=30.8u
XR2_53  r2_52  r2_53  VSS   rhigh w=0.5u l=30.8u
XR2_54  r2_53  r2_54  VSS   rhigh w=0.5u l=30.8u
XR2_55  r2_54  r2_55  VSS   rhigh w=0.5u l=30.8u
XR2_56  r2_55  r2_56  VSS   rhigh w=0.5u l=30.8u
XR2_57  r2_56  r2_57  VSS   rhigh w=0.5u l=30.8u
XR2_58  r2_57  r2_58  VSS   rhigh w=0.5u l=30.8u
XR2_59  r2_58  r2_59  VSS   rhigh w=0.5u l=30.8u
XR2_60  r2_59  r2_60  VSS   rhigh w=0.5u l=30.8u
XR2_61  r2_60  r2_61  VSS   rhigh w=0.5u l=30.8u
XR2_62  r2_61  r2_62  VSS   rhigh w=0.5u l=30.8u
XR2_63  r2_62  r2_63  VSS   rhigh w=0.5u l=30.8u
XR2_64  r2_63  r2_64  VSS   rhigh w=0.5u l=30.8u
XR2_65  r2_64  r2_65  VSS   rhigh w=0.5u l=30.8u
XR2_66  r2_65  r2_66  VSS   rhigh w=0.5u l=30.8u
XR2_67  r2_66  r2_67  VSS   rhigh w=0.5u l=30.8u
XR2_68  r2_67  r2_68  VSS   rhigh w=0.5u l=30.8u
XR2_69  r2_68  r2_69  VSS   rhigh w=0.5u l=30.8u
XR2_70  r2_69  r2_70  VSS   rhigh w=0.5u l=30.8u
XR2_71  r2_70  r2_71  VSS   rhigh w=0.5u l=30.8u
XR2_72  r2_71  r2_72  VSS   rhigh w=0.5u l=30.8u
XR2_73  r2_72  r2_73  VSS   rhigh w=0.5u l=30.8u
XR2_74  r2_73  r2_74  VSS   rhigh w=0.5u l=30.8u
XR2_75  r2_74  r2_75  VSS   rhigh w=0.5u l=30.8u
XR2_76  r2_75  r2_76  VSS   rhigh w=0.5u l=30.8u
XR2_77  r2_76  r2_77  VSS   rhigh w=0.5u l=30.8u
XR2_78  r2_77  r2_78  VSS   rhigh w=0.5u l=30.8u
XR2_79  r2_78  r2_79  VSS   rhigh w=0.5u l=30.8u
XR2_80  r2_79  r2_80  VSS   rhigh w=0.5u l=30.8u
XR2_81  r2_80  r2_81  VSS   rhigh w=0.5u l=30.8u
XR2_82  r2_81  r2_82  VSS   rhigh w=0.5u l=30.8u
XR2_83  r2_82  r2_83  VSS   rhigh w=0.5u l=30.8u
XR2_84  r2_83  r2_84  VSS   rhigh w=0.5u l=30.8u
XR2_85  r2_84  r2_85  VSS   rhigh w=0.5u l=30.8u
XR2_86  r2_85  r2_86  VSS   rhigh w=0.5u l=30.8u
XR2_87  r2_86  r2_87  VSS   rhigh w=0.5u l=30.8u
XR2_88  r2_87  r2_88  VSS   rhigh w=0.5u l=30.8u
XR2_89  r2_88  r2_89  VSS   rhigh w=0.5u l=30.8u
XR2_90  r2_89  r2_90  VSS   rhigh w=0.5u l=30.8u
XR2_91  r2_90  r2_91  VSS   rhigh w=0.5u l=30.8u
XR2_92  r2_91  r2_92  VSS   rhigh w=0.5u l=30.8u
XR2_93  r2_92  r2_93  VSS   rhigh w=0.5u l=30.8u
XR2_94  r2_93  r2_94  VSS   rhigh w=0.5u l=30.8u
XR2_95  r2_94  r2_95  VSS   rhigh w=0.5u l=30.8u
XR2_96  r2_95  r2_96  VSS   rhigh w=0.5u l=30.8u
XR2_97  r2_96  r2_97  VSS   rhigh w=0.5u l=30.8u
XR2_98  r2_97  r2_98  VSS   rhigh w=0.5u l=30.8u
XR2_99  r2_98  r2_99  VSS   rhigh w=0.5u l=30.8u
XR2_100 r2_99  r2_100 VSS   rhigh w=0.5u l=30.8u
XR2_101 r2_100 r2_101 VSS   rhigh w=0.5u l=30.8u
XR2_102 r2_101 r2_102 VSS   rhigh w=0.5u l=30.8u
XR2_103 r2_102 r2_103 VSS   rhigh w=0.5u l=30.8u
XR2_104 r2_103 r2_104 VSS   rhigh w=0.5u l=30.8u
XR2_105 r2_104 r2_105 VSS   rhigh w=0.5u l=30.8u
XR2_106 r2_105 r2_106 VSS   rhigh w=0.5u l=30.8u
XR2_107 r2_106 r2_107 VSS   rhigh w=0.5u l=30.8u
XR2_108 r2_107 r2_108 VSS   rhigh w=0.5u l=30.8u
XR2_109 r2_108 r2_109 VSS   rhigh w=0.5u l=30.8u
XR2_110 r2_109 r2_110 VSS   rhigh w=0.5u l=30.8u
XR2_111 r2_110 r2_111 VSS   rhigh w=0.5u l=30.8u
XR2_112 r2_111 r2_112 VSS   rhigh w=0.5u l=30.8u
XR2_113 r2_112 r2_113 VSS   rhigh w=0.5u l=30.8u
XR2_114 r2_113 r2_114 VSS   rhigh w=0.5u l=30.8u
XR2_115 r2_114 r2_115 VSS   rhigh w=0.5u l=30.8u
XR2_116 r2_115 r2_116 VSS   rhigh w=0.5u l=30.8u
XR2_117 r2_116 r2_117 VSS   rhigh w=0.5u l=30.8u
XR2_118 r2_117 r2_118 VSS   rhigh w=0.5u l=30.8u
XR2_119 r2_118 r2_119 VSS   rhigh w=0.5u l=30.8u
XR2_120 r2_119 r2_120 VSS   rhigh w=0.5u l=30.8u
XR2_121 r2_120 r2_121 VSS   rhigh w=0.5u l=30.8u
XR2_122 r2_121 r2_122 VSS   rhigh w=0.5u l=30.8u
XR2_123 r2_122 r2_123 VSS   rhigh w=0.5u l=30.8u
XR2_124 r2_123 r2_124 VSS   rhigh w=0.5u l=30.8u
XR2_125 r2_124 r2_125 VSS   rhigh w=0.5u l=30.8u
XR2_126 r2_125 r2_126 VSS   rhigh w=0.5u l=30.8u
XR2_127 r2_126 r2_127 VSS   rhigh w=0.5u l=30.8u
XR2_128 r2_127 r2_128 VSS   rhigh w=0.5u l=30.8u
XR2_129 r2_128 r2_129 VSS   rhigh w=0.5u l=30.8u
XR2_130 r2_129 r2_130 VSS   rhigh w=0.5u l=30.8u
XR2_131 r2_130 r2_131 VSS   rhigh w=0.5u l=30.8u
XR2_132 r2_131 r2_132 VSS   rhigh w=0.5u l=30.8u
XR2_133 r2_132 r2_133 VSS   rhigh w=0.5u l=30.8u
XR2_134 r2_133 r2_134 VSS   rhigh w=0.5u l=30.8u
XR2_135 r2_134 r2_135 VSS   rhigh w=0.5u l=30.8u
XR2_136 r2_135 r2_136 VSS   rhigh w=0.5u l=30.8u
XR2_137 r2_136 r2_137 VSS   rhigh w=0.5u l=30.8u
XR2_138 r2_137 r2_138 VSS   rhigh w=0.5u l=30.8u
XR2_139 r2_138 r2_139 VSS   rhigh w=0.5u l=30.8u
XR2_140 r2_139 r2_140 VSS   rhigh w=0.5u l=30.8u
XR2_141 r2_140 r2_141 VSS   rhigh w=0.5u l=30.8u
XR2_142 r2_141 r2_142 VSS   rhigh w=0.5u l=30.8u
XR2_143 r2_142 r2_143 VSS   rhigh w=0.5u l=30.8u
XR2_144 r2_143 FB     VSS   rhigh w=0.5u l=30.8u
* Shorted dummies, two at each end of the array
XRd1    VSS    VSS    VSS   rhigh w=0.5u l=30.8u
XRd2    VSS    VSS    VSS   rhigh w=0.5u l=30.8u
XRd3    VSS    VSS    VSS   rhigh w=0.5u l=30.8u
XRd4    VSS    VSS    VSS   rhigh w=0.5u l=30.8u

.ends sw_amp
