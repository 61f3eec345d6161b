supply dip of 0.3 V for 20 ms raises no alarm
*------------------------------------------------------------
* dip.sp  supply dip with 10 us edges, alarm edges
*------------------------------------------------------------
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/newton_channel.inc
.include benches/nodesets.inc
.include benches/newton_current.inc
.include benches/board.inc

*------------------------------------------------------------
* Supply schedule
*------------------------------------------------------------
* The dip is 0.3 V deep at every corner, so at slow_cold the
* supply falls to 2.7 V, below the operating range.
.param t_fall = 20m  t_low = 20m  t_edge = 10u  t_record = 250m  dip = 0.3
.param t_rise = {t_fall + t_edge + t_low}
.param t_stop = {t_rise + t_record}
.csparam t_fall = {t_fall}
.csparam t_stop = {t_stop}

VDD   vdd    0 pwl(0 {vdd} {t_fall} {vdd} {t_fall + t_edge} {vdd - dip} {t_rise} {vdd - dip} {t_rise + t_edge} {vdd})
VEN   en_drv vdd 0
VSET  settle_drv 0 0
VSENS emf    0 {vsens}

.control
save v(vdd) v(outh) v(outl)
tran 10u $&t_stop 0 1m
source benches/newton_current.ngs

*------------------------------------------------------------
* Edges from the dip on
*------------------------------------------------------------
* Counted from the vectors, because a meas ... when that finds no
* crossing keeps the value of an earlier run.
let half = v(vdd)[0] / 2
let points = length(time)
let after = time[1, points - 1] ge $&t_fall
let high_h = v(outh) gt half
let high_l = v(outl) gt half
let flips_h = abs(high_h[1, points - 1] - high_h[0, points - 2]) * after
let flips_l = abs(high_l[1, points - 1] - high_l[0, points - 2]) * after
let edges = (mean(flips_h) + mean(flips_l)) * (points - 1)
echo "edges = $&edges"
let vdd_low = vecmin(v(vdd))
echo "vdd_low = $&vdd_low"
.endc
.end
