outputs held low while the channel is enabled again after a power-down
*------------------------------------------------------------
* enable.sp  outputs quiet after EN rises
*------------------------------------------------------------
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/newton_channel.inc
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
.csparam t_stop = {t_stop}

VDD    vdd    0 {vdd}
VEN    en_drv en_off pwl(0 {vdd} {t_fall} {vdd} {t_fall + t_edge} 0 {t_rise} 0 {t_rise + t_edge} {vdd})
VENOFF en_off 0 0
VSET   settle_drv 0 0
VSENS  emf    0 {vsens}

* Hold C1 and C2 for the operating point after the transient. Open until then.
VHOLD  hold   0 0
RHOLD  cset   hold 1e30
VHOLDC holdc  0 0
RHOLDC cin    holdc 1e30

.control
save v(vdd) v(outh) v(outl) v(x1.xcmph.hold) v(x1.xcmpl.hold) v(cset) v(cin)
tran 10u $&t_stop 0 1m
source benches/newton_current.ngs
let vdd_v = v(vdd)[0]
let cset_v = v(cset)[0]
let cin_v = v(cin)[0]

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
* An operating point with EN low holds CSET at its enabled level through
* 1 Ohm, so the current that the holding source gives is the current C1
* would lose, through the open switches and every junction on its nets.
* CIN is held too, as C2 would hold it, or the floating string and
* comparator inputs leave the operating point without a solution.
alter @venoff[dc] = -vdd_v
alter @vhold[dc] = cset_v
alter rhold = 1
alter @vholdc[dc] = cin_v
alter rholdc = 1
op
let c1_loss_pa = abs(i(vhold)) * 1e12
let en_off_v = v(en)
let hold_error_v = abs(v(cset) - @vhold[dc])
if en_off_v lt 10m
  if hold_error_v lt 1m
    echo "c1_loss_pa = $&c1_loss_pa"
  end
end
.endc
.end
