alarm across the band under input noise, valid pulses and 12 Hz
*------------------------------------------------------------
* band_valid.sp  0.35 mV pulses at 0.15 and 12 Hz, 0.15 mV at 12 Hz
*------------------------------------------------------------
* One of the two records of the band bench (saddle_watch/band.py runs
* both side by side). A 0.15 Hz pulse is caught on its second lobe, so
* the alarm there is either bit. Pulses start 26 s apart at 0.15 Hz so
* each tail has decayed before the next.
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/newton_channel.inc
.include benches/newton_current.inc
.include benches/board.inc
.param vsens = 0.6

*------------------------------------------------------------
* Pulse schedule, one full sine cycle each
*------------------------------------------------------------
.param p1_start = 1    p1_freq = 0.15  p1_amp = 0.35m
.param p2_start = 27   p2_freq = 0.15  p2_amp = -0.35m
.param p3_start = 53   p3_freq = 12    p3_amp = 0.35m
.param p4_start = 55   p4_freq = 12    p4_amp = -0.35m
.param p5_start = 57   p5_freq = 12    p5_amp = 0.15m
.param p6_start = 59   p6_freq = 12    p6_amp = -0.15m

.func cycle(t0, f, a) {a * sin(2 * pi * f * (time - t0)) * u(time - t0) * u(t0 + 1 / f - time)}

VDD   vdd    0 {vdd}
VEN   en_drv 0 {vdd}
VSET  settle_drv 0 0
BSENS emf_clean 0 V = vsens
+ + cycle(p1_start, p1_freq, p1_amp) + cycle(p2_start, p2_freq, p2_amp)
+ + cycle(p3_start, p3_freq, p3_amp) + cycle(p4_start, p4_freq, p4_amp)
+ + cycle(p5_start, p5_freq, p5_amp) + cycle(p6_start, p6_freq, p6_amp)

* Seeded input noise: a Gaussian staircase at 24 Hz whose share
* from 0.15 to 12 Hz is 0.87 of its rms, so 23 uV gives 20 uV.
VNOISE emf emf_clean dc 0 trrandom(2 41.67m 0 23u 0)

* Measured on the single 113 s record that these two replace: a step limit
* of 3 ms in place of 2 ms gave the same errors and noise figure at tt (474 s
* against 409 s), 5 ms stopped it with "timestep too small" at 32.5 s, and
* trtol 20 in place of 7 kept every alarm edge within 0.1 ms (403 s against
* 538 s side by side). Each noise stair sets the truncation test to work.
.option trtol=20
.control
save v(vdd) v(outh) v(outl) v(emf) v(emf_clean)
tran 1m 61 0 3m
source benches/newton_current.ngs
set wr_singlescale
set wr_vecnames
wrdata band_valid.dat v(vdd) v(outh) v(outl)
let noise = (v(emf) - v(emf_clean)) * 1e6
meas tran noise_rms_uv rms noise
.endc
.end
