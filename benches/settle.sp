warm-up mode pulsed from the settled channel raises no alarm
*------------------------------------------------------------
* settle.sp  SETTLE high and low again, alarm edges
*------------------------------------------------------------
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/newton_channel.inc
.include benches/nodesets.inc
.include benches/newton_current.inc
.include benches/board.inc

*------------------------------------------------------------
* SETTLE schedule
*------------------------------------------------------------
* From the operating point SETTLE ties AOUT to CSET and CIN to VCTR
* for 100 ms. When it falls, the switches' charge and whatever is
* left between VIN and CSET reach the window.
.param t_rise = 10m  t_high = 100m  t_edge = 10u  t_record = 300m
.param t_fall = {t_rise + t_high}
.param t_stop = {t_fall + t_record}
.csparam t_rise = {t_rise}
.csparam t_stop = {t_stop}

VDD   vdd    0 {vdd}
VEN   en_drv 0 {vdd}
VSET  settle_drv 0 pwl(0 0 {t_rise} 0 {t_rise + t_edge} {vdd} {t_fall} {vdd} {t_fall + t_edge} 0)
VSENS emf    0 {vsens}

.control
save v(vdd) v(outh) v(outl) v(aout) v(cset)
tran 10u $&t_stop 0 1m
source benches/newton_current.ngs

*------------------------------------------------------------
* Edges from SETTLE rising on
*------------------------------------------------------------
let half = v(vdd)[0] / 2
let points = length(time)
let after = time[1, points - 1] ge $&t_rise
let high_h = v(outh) gt half
let high_l = v(outl) gt half
let flips_h = abs(high_h[1, points - 1] - high_h[0, points - 2]) * after
let flips_l = abs(high_l[1, points - 1] - high_l[0, points - 2]) * after
let edges = floor((mean(flips_h) + mean(flips_l)) * (points - 1) + 0.5)
echo "edges = $&edges"

* AOUT's largest step from its idle level after SETTLE falls
let step = abs(v(aout) - v(aout)[0]) * (time ge $&t_rise)
let aout_step_mv = vecmax(step) * 1e3
echo "aout_step_mv = $&aout_step_mv"
.endc
.end
