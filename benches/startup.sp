start-up of the bias reference on a 100 us supply ramp and after a brown-out
*------------------------------------------------------------
* startup.sp  EN tied to VDD, settling after power-up and a brown-out
*------------------------------------------------------------
* The core current is read as the voltage across the reference
* resistor (node VRES of sw_bias), which is I times R.
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/newton_channel.inc
.include benches/nodesets.inc
.include benches/board.inc
.param vsens = 0.6

*------------------------------------------------------------
* Supply schedule
*------------------------------------------------------------
* The ramp starts at 10 us. At 5.11 ms the supply falls to 0.3 V, which stops the
* core at every corner, and it starts to return at 6.12 ms. Both windows last
* 5.1 ms, so a core that never settles reads above 5000 us.
.param vlow = 0.3
VDD   vdd    0 pwl(0 0 10u 0 110u {vdd} 5.11m {vdd} 5.12m {vlow} 6.12m {vlow} 6.13m {vdd})
VEN   en_drv vdd 0
VSET  settle_drv 0 0
VSENS emf    0 {vsens}

.control
save v(x1.xbias.vres)
tran 2u 11.22m 0 10u

*------------------------------------------------------------
* Settling after the ramp and after the brown-out
*------------------------------------------------------------
* A final value below 20 mV is a core that stayed dead, and every sample
* then counts as outside the band.
meas tran vres_final avg v(x1.xbias.vres) from=10.22m to=11.22m
let deviation = abs(v(x1.xbias.vres) / vres_final - 1)
let outside = ((deviation gt 0.05) + (vres_final lt 20m)) gt 0
let after_ramp = time * outside * (time lt 5.11m)
let after_return = time * outside * (time ge 6.12m)
let t_settle_us = (vecmax(after_ramp) - 10u) * 1e6
let t_restart_us = (vecmax(after_return) - 6.12m) * 1e6
echo "t_settle_us = $&t_settle_us"
echo "t_settle_us = $&t_restart_us"
let vres_mv = vres_final * 1e3
echo "vres_mv = $&vres_mv"
.endc
.end
