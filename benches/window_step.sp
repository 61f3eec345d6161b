window steps of the drawn string, fed by the drawn bias reference
*------------------------------------------------------------
* window_step.sp  VH - VCTR and VCTR - VL after power-up
*------------------------------------------------------------
* The string step follows UT x R_rhigh / R_rppd only with the bias
* reference's own rppd resistor, so the window is fed by it. Its other
* legs drive the diode loads of the amplifier and the comparators. The
* reference has a dead state, so the steps come from a transient after a
* supply ramp rather than from an operating point.

VDD   vdd 0 pwl(0 0 10u 0 110u {vdd})
REN   vdd en 1k
VSET  settle 0 0

XBIAS vdd 0 en iamp icmph icmpl iwin sw_bias
XLA   iamp  iamp  vdd vdd sg13_hv_pmos w=2u l=20u
XLH   icmph icmph vdd vdd sg13_hv_pmos w=2u l=20u
XLL   icmpl icmpl vdd vdd sg13_hv_pmos w=2u l=20u

XWIN  vdd 0 en settle iwin cin vh vctr vl sw_window

* the board's R3 from CIN to VCTR, and the comparators' inputs
R3    cin  vctr 22meg
CVH   vh   0    20f
CVL   vl   0    20f

.control
save v(vh) v(vctr) v(vl)
tran 5u 3m 0 10u
meas tran vh_v   avg v(vh)   from=2.5m to=3m
meas tran vctr_v avg v(vctr) from=2.5m to=3m
meas tran vl_v   avg v(vl)   from=2.5m to=3m
let step_high_mv = (vh_v - vctr_v) * 1e3
let step_low_mv = (vctr_v - vl_v) * 1e3
let vctr_mv = vctr_v * 1e3
echo "step_high_mv = $&step_high_mv"
echo "step_low_mv = $&step_low_mv"
echo "vctr_mv = $&vctr_mv"
.endc
.end
