sw_cmp delay, output levels and supply current
*------------------------------------------------------------
* sw_cmp_delay.sp  delay at 10 mV overdrive, levels, current
*------------------------------------------------------------
.include cells/sw_cmp.spice
* Keep abstol at 10 fA and the ramp step at 10 us or less. With coarser settings the latch flip
* occasionally ends a run with "timestep too small".
.option method=gear reltol=1e-4 abstol=1e-14

.param vcm=0.55 span=30m tramp=300m
.param ramp=1 low=0 high=0 enable=1 ibias=50n

*------------------------------------------------------------
* supply, bias and controls
*------------------------------------------------------------
VDD   vdd   0  {vdd}
IB    ibias 0  {ibias}
VEN   en_drive 0 {enable*vdd}
REN   en_drive en 1k
RT3   t3 0 1k
RT2   t2 0 1k
RT1   t1 0 1k
RT0   t0 0 1k

*------------------------------------------------------------
* inputs
*------------------------------------------------------------
* A slow ramp finds the trip points, then the step source alone moves INP 10 mV past each of them.
VINN  inn   0     {vcm}
VRAMP mid   inn   PWL(0 {-ramp*span} 1m {-ramp*span} {1m+tramp} {ramp*span} {1m+2*tramp} {-ramp*span})
VSTEP inp   mid   PWL(0 {low} 2m {low} 2.001m {high} 5m {high} 5.001m {low})

*------------------------------------------------------------
* device under test and load
*------------------------------------------------------------
XDUT  vdd 0 en 0 inp inn ibias t3 t2 t1 t0 out sw_cmp
XLP   outb out vdd vdd sg13_hv_pmos w=1u l=0.5u
XLN   outb out 0   0   sg13_hv_nmos w=0.5u l=0.5u
CL    out 0 50f

.control
save v(out) v(inp) v(inn) v(vdd) i(VDD)

* trip points
tran 10u 601m 0 10u
let vhalf = 0.5*v(vdd)[0]
let diff = v(inp) - v(inn)
meas tran rise_v find diff when v(out)=$&vhalf rise=1
meas tran fall_v find diff when v(out)=$&vhalf fall=1
let over_high = rise_v + 10m
let over_low = fall_v - 10m

* steps with 10 mV overdrive
alterparam ramp = 0
alterparam high = $&over_high
alterparam low = $&over_low
reset
tran 1u 8m 0 2u
let vhalf = 0.5*v(vdd)[0]
meas tran t_rise when v(out)=$&vhalf rise=1
meas tran t_fall when v(out)=$&vhalf fall=1
let delay_rise = 1e6*(t_rise - 2.0005m)
let delay_fall = 1e6*(t_fall - 5.0005m)
echo "delay_rise_us = $&delay_rise"
echo "delay_fall_us = $&delay_fall"

meas tran v_high avg v(out) from=4m to=5m
meas tran v_low avg v(out) from=7m to=8m
let high_pct = 100*v_high/v(vdd)[0]
let low_pct = 100*v_low/v(vdd)[0]
echo "out_high_pct = $&high_pct"
echo "out_low_pct = $&low_pct"

meas tran i_high avg i(VDD) from=4m to=5m
meas tran i_low avg i(VDD) from=7m to=8m
let idd_high = -1e6*i_high
let idd_low = -1e6*i_low
let idd = idd_high
if idd_low gt idd_high
  let idd = idd_low
end
echo "idd_high_ua = $&idd_high"
echo "idd_low_ua = $&idd_low"
echo "idd_ua = $&idd"

* disabled, no bias current, input above the trip
alterparam enable = 0
alterparam ibias = 0
reset
tran 1u 4m 0 5u
meas tran v_off max v(out) from=1m to=4m
meas tran i_off avg i(VDD) from=1m to=4m
let out_off_mv = 1000*v_off
let idd_off = -1e9*i_off
echo "out_disabled_mv = $&out_off_mv"
echo "idd_disabled_na = $&idd_off"
.endc
.end
