model check on 0.35 mV 1 Hz pulses of both polarities, code 0000
*------------------------------------------------------------
* check.sp  behavioural model in the channel benches
*------------------------------------------------------------
* Run from the project's root after make model. The kit's PSP
* models for the load inverters come from a .spiceinit that loads
* psp103.osdi and puts the kit's model folder on sourcepath, as the
* kit's own .spiceinit does.
.lib cornerMOShv.lib mos_tt
.include model/saddle_watch_model.spice
.include benches/channel.inc
.include benches/board.inc

.param vdd=3.3
.param vsens=0.6
.temp 27
.option method=gear reltol=1e-4 abstol=1e-14

*------------------------------------------------------------
* Pulse schedule, one full sine cycle each
*------------------------------------------------------------
.param p1_start = 0.05  p1_freq = 1  p1_amp = 0.35m
.param p2_start = 3.05  p2_freq = 1  p2_amp = -0.35m
.csparam p1_start = {p1_start}
.csparam p2_start = {p2_start}
.csparam p1_amp = {p1_amp}
.csparam p2_amp = {p2_amp}

.func cycle(t0, f, a) {a * sin(2 * pi * f * (time - t0)) * u(time - t0) * u(t0 + 1 / f - time)}

VDD   vdd    0 {vdd}
VEN   en_drv 0 {vdd}
VSET  settle_drv 0 0
BSENS emf    0 V = vsens + cycle(p1_start, p1_freq, p1_amp) + cycle(p2_start, p2_freq, p2_amp)

.control
pre_osdi build/model/saddle_watch.osdi
save v(vdd) v(cin) v(vctr) v(outh) v(outl)
tran 0.5m 5.05 0 1m

*------------------------------------------------------------
* First lobe of each pulse
*------------------------------------------------------------
let idle = v(cin)[0]
let half = v(vdd)[0] / 2
let lobe1_end = $&p1_start + 0.5
let lobe2_end = $&p2_start + 0.5
meas tran cin_max max v(cin) from=$&p1_start to=$&lobe1_end
meas tran cin_min min v(cin) from=$&p2_start to=$&lobe2_end
meas tran t_trip_high when v(outh)=$&half rise=1 td=$&p1_start
meas tran t_trip_low when v(outl)=$&half rise=1 td=$&p2_start
meas tran cin_trip_high find v(cin) at=t_trip_high
meas tran cin_trip_low find v(cin) at=t_trip_low
let cin_peak_mv = (cin_max - idle) * 1e3
let cin_trough_mv = (idle - cin_min) * 1e3
let cin_trip_high_mv = (cin_trip_high - idle) * 1e3
let cin_trip_low_mv = (idle - cin_trip_low) * 1e3
let threshold_high_mv = abs($&p1_amp) * 1e3 * cin_trip_high_mv / cin_peak_mv
let threshold_low_mv = abs($&p2_amp) * 1e3 * cin_trip_low_mv / cin_trough_mv
echo "cin_peak_mv = $&cin_peak_mv"
echo "cin_trip_high_mv = $&cin_trip_high_mv"
echo "threshold_high_mv = $&threshold_high_mv"
echo "cin_trough_mv = $&cin_trough_mv"
echo "cin_trip_low_mv = $&cin_trip_low_mv"
echo "threshold_low_mv = $&threshold_low_mv"

*------------------------------------------------------------
* Rising edges
*------------------------------------------------------------
* ngspice has no sum(), so each count is a mean times the length.
* Each output rises once in the first lobe of its own pulse and once
* more in the larger second lobe of the other pulse, as the transistors do.
let points = length(time)
let edge_time = time[1, points - 1]
let high_h = v(outh) gt half
let high_l = v(outl) gt half
let rises_h = (high_h[1, points - 1] - high_h[0, points - 2]) gt 0
let rises_l = (high_l[1, points - 1] - high_l[0, points - 2]) gt 0
let lobe_h = (edge_time ge $&p1_start) * (edge_time le lobe1_end)
let lobe_l = (edge_time ge $&p2_start) * (edge_time le lobe2_end)
let outh_first_lobe = floor(mean(rises_h * lobe_h) * (points - 1) + 0.5)
let outl_first_lobe = floor(mean(rises_l * lobe_l) * (points - 1) + 0.5)
let outh_rises = floor(mean(rises_h) * (points - 1) + 0.5)
let outl_rises = floor(mean(rises_l) * (points - 1) + 0.5)
echo "outh_first_lobe = $&outh_first_lobe"
echo "outl_first_lobe = $&outl_first_lobe"
echo "outh_rises = $&outh_rises"
echo "outl_rises = $&outl_rises"
.endc
.end
