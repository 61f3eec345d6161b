outputs held low while the channel is enabled again after a power-down
*------------------------------------------------------------
* enable.sp  outputs quiet after EN rises
*------------------------------------------------------------
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/newton_channel.inc
.include benches/nodesets.inc
.include benches/newton_current.inc
.include benches/board.inc

*------------------------------------------------------------
* Enable schedule
*------------------------------------------------------------
* EN is low long enough for every bias line to collapse. C1 and C2
* keep their charge meanwhile, as R2 is open at AOUT and the string
* floats.
.param t_fall = 1m  t_low = 20m  t_edge = 10u  t_record = 50m
.param t_rise = {t_fall + t_low}
.param t_stop = {t_rise + t_record}
.csparam t_rise = {t_rise}
.csparam t_hold = {t_rise - 10m}
.csparam t_stop = {t_stop}

VDD    vdd    0 {vdd}
VEN    en_drv 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall + t_edge} 0 {t_rise} 0 {t_rise + t_edge} {vdd})
VSET   settle_drv 0 0
VSENS  emf    0 {vsens}

* Holds CSET for the second transient. Open until then.
VHOLD  hold   0 0
RHOLD  cset   hold 1e30

.control
save v(vdd) v(outh) v(outl) v(x1.xcmph.hold) v(x1.xcmpl.hold) v(cset) i(vhold)
tran 10u $&t_stop 0 1m
source benches/newton_current.ngs
let cset_v = v(cset)[0]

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

*------------------------------------------------------------
* C1's loss while EN is low
*------------------------------------------------------------
* A second transient holds CSET at its operating level through 1 Ohm, so
* the current that the holding source gives while EN is low is the current
* C1 would lose, through the open switches and every junction on its nets.
* It starts from the enabled operating point, because an operating point
* with EN low has the string, VCTR and CIN floating and failed at slow_cold.
alter @vhold[dc] = cset_v
alter rhold = 1
tran 10u $&t_rise 0 1m
meas tran hold_a avg i(vhold) from=$&t_hold to=$&t_rise
let c1_loss_pa = abs(hold_a) * 1e12
echo "c1_loss_pa = $&c1_loss_pa"
.endc
.end
