sw_window operating point and centre impedance
*------------------------------------------------------------
* sw_window_op.sp  window levels and VCTR impedance
*------------------------------------------------------------
.include cells/sw_window.spice

VDD  vdd 0 {vdd}
VEN  en  0 {vdd}
IB   ibias 0 50n
IINJ 0 vctr dc 0 ac 1
XW   vdd 0 en 0 ibias vctr vh vctr vl sw_window

* disabled copy, centre held at an idle level
IB2   ibias2 0 0
VHOLD vctr2  0 0.45
XW2   vdd 0 0 0 ibias2 vctr2 vh2 vctr2 vl2 sw_window

.control
op
let step_hi_mv = (v(vh) - v(vctr)) * 1e3
let step_lo_mv = (v(vctr) - v(vl)) * 1e3
let vctr_v = v(vctr)
let idd_ua = -i(VDD) * 1e6
echo "step_hi_mv = $&step_hi_mv"
echo "step_lo_mv = $&step_lo_mv"
echo "vctr_v = $&vctr_v"
echo "idd_ua = $&idd_ua"
let off_leak_pa = i(VHOLD) * 1e12
echo "off_leak_pa = $&off_leak_pa"
ac lin 1 1 1
let zctr_mohm = mag(v(vctr)) * 1e-6
echo "zctr_mohm = $&zctr_mohm"
.endc
.end
