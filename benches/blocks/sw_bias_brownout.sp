sw_bias restart of a stalled core and after a brown-out
*------------------------------------------------------------
* sw_bias_brownout.sp  restart of a stalled core and after a brown-out
*------------------------------------------------------------
.include cells/sw_bias.spice
.option method=gear reltol=1e-4

*------------------------------------------------------------
* Supply and enable
*------------------------------------------------------------
* The supply is up from t = 0. At 5.1 ms it falls to 0.3 V for 1 ms with 10 us edges, which
* stops the core at every corner, and it starts to return at 6.11 ms.
.param vlow = 0.3
VDUT  VDD 0 pwl(0 {vdd} 5.1m {vdd} 5.11m {vlow} 6.11m {vlow} 6.12m {vdd})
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

*------------------------------------------------------------
* Stalled core
*------------------------------------------------------------
* The operating point is solved with the core held in its zero-current state and Y high, as left
* by a core that stopped with EN high and the supply up. Nothing holds it after t = 0, so only
* the start-up can bring the core back.
.ic v(xdut.ng)=0 v(xdut.pg)={vdd} v(xdut.vcn)=0 v(xdut.nr)=0 v(xdut.y)={vdd} v(xdut.x)=0

.control
save v(xdut.vres)
tran 1u 11.21m

*------------------------------------------------------------
* Settling into the 5 % band
*------------------------------------------------------------
* Both windows last 5.1 ms, so a core that never returns reads above 5000 us. A final value
* below 20 mV is a core that stayed dead, and every sample then counts as outside.
let vres = v(xdut.vres)
meas tran vres_final avg vres from=10.71m to=11.21m
meas tran vres_low   max vres from=6m to=6.11m
let outside = ((abs(vres - vres_final) gt 0.05*vres_final) + (vres_final lt 20m)) gt 0
let stalled = outside * (time lt 5.1m)
let returned = outside * (time ge 6.11m)
let t_stall_us   = 1e6*vecmax(time*stalled)
let t_restart_us = 1e6*(vecmax(time*returned) - 6.11m)
let vres_final_mv = 1e3*vres_final
let vres_low_mv   = 1e3*vres_low
echo "t_stall_us = $&t_stall_us"
echo "t_restart_us = $&t_restart_us"
echo "vres_low_mv = $&vres_low_mv"
echo "vres_final_mv = $&vres_final_mv"
.endc
.end
