sw_bias start-up from a supply ramp
*------------------------------------------------------------
* sw_bias_startup.sp  bias settling after a 100 us supply ramp
*------------------------------------------------------------
.include cells/sw_bias.spice
.option method=gear reltol=1e-4

*------------------------------------------------------------
* Supply and enable
*------------------------------------------------------------
VDUT  VDD 0 pwl(0 0 100u {vdd})
REN   VDD EN 1k

*------------------------------------------------------------
* Reference with diode loads
*------------------------------------------------------------
XDUT VDD 0 EN IAMP ICMPH ICMPL IWIN sw_bias

VAMP  LAMP  IAMP  0
VCMPH LCMPH ICMPH 0
VCMPL LCMPL ICMPL 0
VWIN  LWIN  IWIN  0
XLAMP  LAMP  LAMP  VDD VDD sg13_hv_pmos w=2u l=20u
XLCMPH LCMPH LCMPH VDD VDD sg13_hv_pmos w=2u l=20u
XLCMPL LCMPL LCMPL VDD VDD sg13_hv_pmos w=2u l=20u
XLWIN  LWIN  LWIN  VDD VDD sg13_hv_pmos w=2u l=20u

.control
save v(xdut.vres) i(VAMP)
tran 1u 5m

*------------------------------------------------------------
* Settling into the 5 % band
*------------------------------------------------------------
* The settle time is the latest sample outside the band, taken from the waveform itself so that
* a measure with no crossing cannot leave a stale value.
let vres = v(xdut.vres)
meas tran vres_final avg vres from=4.5m to=5m
meas tran vres_peak  max vres from=0 to=5m
let outside = abs(vres - vres_final) gt 0.05*vres_final
let t_settle_us  = 1e6*vecmax(time*outside)
let vres_final_mv = 1e3*vres_final
let overshoot_pct = 100*(vres_peak/vres_final - 1)
meas tran iamp_final avg i(VAMP) from=4.5m to=5m
let iamp_final_na = 1e9*iamp_final
echo "t_settle_us = $&t_settle_us"
echo "vres_final_mv = $&vres_final_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "iamp_final_na = $&iamp_final_na"
.endc
.end
