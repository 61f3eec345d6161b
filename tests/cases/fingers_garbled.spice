* fingers_garbled.spice, a MOS line with no drain area
.subckt pair VDD INP tail left
X0 left INP tail VDD sg13_hv_pmos pd=1.4u as=0.3p ps=2.0u w=1u l=4u
.ends pair
