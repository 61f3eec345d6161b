alarm on 0.35 mV 1 Hz pulses of both polarities, code 0000
*------------------------------------------------------------
* alarm.sp  channel at the detection limit
*------------------------------------------------------------
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/newton_channel.inc
.include benches/nodesets.inc
.include benches/newton_current.inc
.include benches/board.inc

*------------------------------------------------------------
* Pulse schedule, one full sine cycle each
*------------------------------------------------------------
.param p1_start = 0.2  p1_freq = 1  p1_amp = 0.35m
.param p2_start = 3.2  p2_freq = 1  p2_amp = -0.35m

.func cycle(t0, f, a) {a * sin(2 * pi * f * (time - t0)) * u(time - t0) * u(t0 + 1 / f - time)}

VDD   vdd    0 {vdd}
VEN   en_drv 0 {vdd}
VSET  settle_drv 0 0
BSENS emf    0 V = vsens + cycle(p1_start, p1_freq, p1_amp) + cycle(p2_start, p2_freq, p2_amp)

.control
save v(vdd) v(outh) v(outl) v(cin) v(vctr)
tran 0.5m 6.2 0 1m
source benches/newton_current.ngs
set wr_singlescale
set wr_vecnames
wrdata alarm.dat v(vdd) v(outh) v(outl)
let cin_peak_mv = (vecmax(v(cin)) - v(vctr)[0]) * 1e3
echo "cin_peak_mv = $&cin_peak_mv"
.endc
.end
