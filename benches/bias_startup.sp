start-up of the drawn bias reference on a 100 us supply ramp, with its four loads
*------------------------------------------------------------
* bias_startup.sp  leg currents settling after power-up
*------------------------------------------------------------
* Each leg drives the PMOS mirror that takes it in the channel: the
* diode and the gates of the devices it feeds, with their drains on VSS.
* The capacitors are the top cell's wire loads between blocks.

VDD   vdd 0 pwl(0 0 10u 0 110u {vdd})
REN   vdd en 1k

XBIAS vdd 0 en iamp icmph icmpl iwin sw_bias

*------------------------------------------------------------
* Loads
*------------------------------------------------------------
VAMP  lamp  iamp  0
VCMPH lcmph icmph 0
VCMPL lcmpl icmpl 0
VWIN  lwin  iwin  0

* amplifier: two diode fingers and six mirror fingers, 1u/20u each
XA1   lamp  lamp vdd vdd sg13_hv_pmos w=2u   l=20u
XA2   0     lamp vdd vdd sg13_hv_pmos w=6u   l=20u
CAMP  lamp  0    20f

* comparators: diode, tail, second-stage source and the ready ramp
XH1   lcmph lcmph vdd vdd sg13_hv_pmos w=2u   l=20u
XH2   0     lcmph vdd vdd sg13_hv_pmos w=2u   l=20u
XH3   0     lcmph vdd vdd sg13_hv_pmos w=1u   l=20u
XH4   0     lcmph vdd vdd sg13_hv_pmos w=0.5u l=160u
CCMPH lcmph 0     30f
XL1   lcmpl lcmpl vdd vdd sg13_hv_pmos w=2u   l=20u
XL2   0     lcmpl vdd vdd sg13_hv_pmos w=2u   l=20u
XL3   0     lcmpl vdd vdd sg13_hv_pmos w=1u   l=20u
XL4   0     lcmpl vdd vdd sg13_hv_pmos w=0.5u l=160u
CCMPL lcmpl 0     30f

* window: diode and the two string sources
XW1   lwin  lwin vdd vdd sg13_hv_pmos w=2u   l=20u
XW2   0     lwin vdd vdd sg13_hv_pmos w=4u   l=20u
CWIN  lwin  0    20f

.control
save i(vamp) i(vcmph) i(vcmpl) i(vwin)
tran 2u 5.11m 0 10u

*------------------------------------------------------------
* Settling of the four legs into the 5 % band
*------------------------------------------------------------
* The settle time is the latest sample, from the start of the ramp, at
* which any leg lies outside 5 % of its own final value. A final value
* under 10 nA is a dead core, and every sample then counts.
let outside = 0 * time
meas tran amp_final  avg i(vamp)  from=4.61m to=5.11m
meas tran cmph_final avg i(vcmph) from=4.61m to=5.11m
meas tran cmpl_final avg i(vcmpl) from=4.61m to=5.11m
meas tran win_final  avg i(vwin)  from=4.61m to=5.11m
let outside = outside + (abs(i(vamp) / amp_final - 1) gt 0.05) + (abs(amp_final) lt 10n)
let outside = outside + (abs(i(vcmph) / cmph_final - 1) gt 0.05) + (abs(cmph_final) lt 10n)
let outside = outside + (abs(i(vcmpl) / cmpl_final - 1) gt 0.05) + (abs(cmpl_final) lt 10n)
let outside = outside + (abs(i(vwin) / win_final - 1) gt 0.05) + (abs(win_final) lt 10n)
let iamp_na = abs(amp_final) * 1e9
let icmph_na = abs(cmph_final) * 1e9
let icmpl_na = abs(cmpl_final) * 1e9
let iwin_na = abs(win_final) * 1e9
echo "iamp_na = $&iamp_na"
echo "icmph_na = $&icmph_na"
echo "icmpl_na = $&icmpl_na"
echo "iwin_na = $&iwin_na"
let outside = outside gt 0
let t_settle_us = (vecmax(time * outside) - 10u) * 1e6
echo "t_settle_us = $&t_settle_us"
.endc
.end
