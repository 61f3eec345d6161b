start-up of the bias reference on a 100 us supply ramp
*------------------------------------------------------------
* startup.sp  EN tied to VDD, bias current settling
*------------------------------------------------------------
* The core current is read as the voltage across the reference
* resistor (node VRES of sw_bias), which is I times R.
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/board.inc
.param vsens = 0.6

VDD   vdd    0 pwl(0 0 10u 0 110u {vdd})
VEN   en_drv vdd 0
VSENS emf    0 {vsens}

.control
save v(x1.xbias.vres)
tran 2u 10m 0 10u
meas tran vres_final avg v(x1.xbias.vres) from=9m to=10m
let deviation = abs(v(x1.xbias.vres) / vres_final - 1)
let outside = time * (deviation gt 0.05)
let t_settle_us = (vecmax(outside) - 10u) * 1e6
echo "t_settle_us = $&t_settle_us"
let vres_mv = vres_final * 1e3
echo "vres_mv = $&vres_mv"
.endc
.end
