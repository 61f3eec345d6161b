* fingers_ok.spice, a hand-written extraction of two pair fingers, a dummy and a resistor
.subckt pair VDD VSS INP tail left
X0 left INP tail VDD sg13_hv_pmos ad=0.2p pd=1.4u as=0.3p ps=2.0u w=1u l=4u pre_layout=0
X1 tail INP left VDD sg13_hv_pmos ad=0.1p pd=1.0u as=0.4p ps=3.0u w=1u l=4u pre_layout=0
X2 tail tail tail VDD sg13_hv_pmos ad=0.34p pd=2.68u as=324p ps=945u w=1u l=4u pre_layout=0
X3 left VSS VSS rhigh l=32u w=0.5u b=0
C0 left VSS 1.5f
.ends pair
