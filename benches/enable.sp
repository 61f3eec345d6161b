outputs held low while the channel is enabled again after a power-down
*------------------------------------------------------------
* enable.sp  outputs quiet after EN rises
*------------------------------------------------------------
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/newton_channel.inc
.include benches/board.inc

*------------------------------------------------------------
* Enable schedule
*------------------------------------------------------------
* EN is low long enough for every bias line to collapse. C1 and C2
* keep their charge meanwhile, as AOUT and the string float.
.param t_fall = 1m  t_low = 20m  t_edge = 10u  t_record = 50m
.param t_rise = {t_fall + t_low}
.param t_stop = {t_rise + t_record}
.csparam t_rise = {t_rise}
.csparam t_stop = {t_stop}

VDD   vdd    0 {vdd}
VEN   en_drv 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall + t_edge} 0 {t_rise} 0 {t_rise + t_edge} {vdd})
VSENS emf    0 {vsens}

.control
save v(vdd) v(outh) v(outl) v(x1.xcmph.hold) v(x1.xcmpl.hold)
tran 10u $&t_stop 0 1m

*------------------------------------------------------------
* Edges after EN rises
*------------------------------------------------------------
* Edges are counted from the vectors. A meas ... when that finds no
* crossing keeps the value of an earlier run.
let half = v(vdd)[0] / 2
let points = length(time)
let after = time[1, points - 1] ge $&t_rise
let high_h = v(outh) gt half
let high_l = v(outl) gt half
let flips_h = abs(high_h[1, points - 1] - high_h[0, points - 2]) * after
let flips_l = abs(high_l[1, points - 1] - high_l[0, points - 2]) * after
let edges = floor((mean(flips_h) + mean(flips_l)) * (points - 1) + 0.5)
echo "edges = $&edges"

*------------------------------------------------------------
* Release of the output hold
*------------------------------------------------------------
* Taken at the last sample with either comparator's hold above half the supply.
let held = ((v(x1.xcmph.hold) gt half) + (v(x1.xcmpl.hold) gt half)) gt 0
let last_held = vecmax(time * held * (time ge $&t_rise))
let release_ms = 0
if last_held gt $&t_rise
  let release_ms = (last_held - $&t_rise) * 1e3
end
echo "release_ms = $&release_ms"
.endc
.end
