sw_window operating point and centre impedance
*------------------------------------------------------------
* sw_window_op.sp  window levels and VCTR impedance
*------------------------------------------------------------
.include cells/sw_window.spice

VDD  vdd 0 {vdd}
VEN  en  0 {vdd}
IB   ibias 0 50n
IINJ 0 vctr dc 0 ac 1
XW   vdd 0 en ibias vh vctr vl sw_window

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
ac lin 1 1 1
let zctr_mohm = mag(v(vctr)) * 1e-6
echo "zctr_mohm = $&zctr_mohm"
.endc
.end
