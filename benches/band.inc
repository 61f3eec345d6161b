* band.inc
*------------------------------------------------------------
* supplies, input noise and record of the band bench's decks
*------------------------------------------------------------
* Each deck of the band bench (saddle_watch/band.py runs them side by
* side, each in a folder of its own) sets its pulse schedule, the
* clean sensor source BSENS and its length band_stop, and includes
* this after the channel. Every record starts from the operating point.
.param vsens = 0.6

.func cycle(t0, f, a) {a * sin(2 * pi * f * (time - t0)) * u(time - t0) * u(t0 + 1 / f - time)}

VDD   vdd    0 {vdd}
VEN   en_drv 0 {vdd}
VSET  settle_drv 0 0

* Seeded input noise: a Gaussian staircase at 24 Hz whose share
* from 0.15 to 12 Hz is 0.87 of its rms, so 23 uV gives 20 uV.
VNOISE emf emf_clean dc 0 trrandom(2 41.67m 0 23u 0)

* Measured on the single 113 s record that these replace: a step limit
* of 3 ms in place of 2 ms gave the same errors and noise figure at tt (474 s
* against 409 s), 5 ms stopped it with "timestep too small" at 32.5 s, and
* trtol 20 in place of 7 kept every alarm edge within 0.1 ms (403 s against
* 538 s side by side). Each noise stair sets the truncation test to work.
.option trtol=20
.control
save v(vdd) v(outh) v(outl) v(emf) v(emf_clean)
tran 1m $&band_stop 0 3m
source benches/newton_current.ngs
set wr_singlescale
set wr_vecnames
wrdata band.dat v(vdd) v(outh) v(outl)
let noise = (v(emf) - v(emf_clean)) * 1e6
meas tran noise_rms_uv rms noise
.endc
