linear range of AOUT against the amplitude of a growing 2 Hz sine
*------------------------------------------------------------
* linear_range.sp  AOUT swing until the feedback gives way
*------------------------------------------------------------
* The amplitude doubles every 5 s, from 0.4 mV at 1 s to 18 mV, about 7% a
* cycle. XMr2n passes AOUT to R2 only up to about VDD less its threshold,
* so above that the loop opens and AOUT runs away from the linear swing.
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/newton_channel.inc
.include benches/nodesets.inc
.include benches/newton_current.inc
.include benches/board.inc

.param a0 = 0.4m  t0 = 1  t_double = 5  f_sine = 2  t_stop = 28.5
.csparam a0 = {a0}
.csparam t0 = {t0}
.csparam t_double = {t_double}
.csparam f_sine = {f_sine}
.csparam t_stop = {t_stop}

VDD   vdd    0 {vdd}
VEN   en_drv 0 {vdd}
VSET  settle_drv 0 0
* A sine source with a negative damping factor grows as a0 * 2^((t - t0) / t_double).
* A behavioural source with the same expression made the operating point fail
* at slow_cold, sensor 0.6 V, where this one converges.
VSENS emf    0 dc {vsens} sin({vsens} {a0} {f_sine} {t0} {-0.693147 / t_double})

.control
save v(vdd) v(aout) v(cin) v(vctr)
tran 1m $&t_stop 0 2m
source benches/newton_current.ngs

*------------------------------------------------------------
* Peaks of each cycle against the input's amplitude
*------------------------------------------------------------
* The gain is taken from cycles 2 to 4, at under 0.5 mV. A side is
* linear up to the last cycle before its excursion first leaves 5% of
* gain times amplitude. A side still linear at the end prints the last
* amplitude with limited_high or limited_low at 0.
let period = 1 / f_sine
meas tran aout_idle avg v(aout) from=0.5 to=$&t0
let cycles = floor((t_stop - t0) / period)
let high = vector(cycles)
let low = vector(cycles)
let amp = vector(cycles)
let k = 0
while k lt cycles
  let t1 = t0 + k * period
  let t2 = t1 + period
  meas tran peak_high max v(aout) from=$&t1 to=$&t2
  meas tran peak_low min v(aout) from=$&t1 to=$&t2
  let high[k] = peak_high - aout_idle
  let low[k] = aout_idle - peak_low
  let amp[k] = a0 * exp(0.693147 * (k + 0.5) * period / t_double)
  let k = k + 1
end
let gain = mean(high[2, 4] + low[2, 4]) / mean(2 * amp[2, 4])

let in_high_mv = amp[cycles - 1] * 1e3
let in_low_mv = in_high_mv
let aout_high_v = aout_idle + high[cycles - 1]
let aout_low_v = aout_idle - low[cycles - 1]
let limited_high = 0
let limited_low = 0
let k = 5
while k lt cycles
  if (limited_high eq 0) and (abs(high[k] / (gain * amp[k]) - 1) gt 0.05)
    let limited_high = 1
    let in_high_mv = amp[k - 1] * 1e3
    let aout_high_v = aout_idle + high[k - 1]
  end
  if (limited_low eq 0) and (abs(low[k] / (gain * amp[k]) - 1) gt 0.05)
    let limited_low = 1
    let in_low_mv = amp[k - 1] * 1e3
    let aout_low_v = aout_idle - low[k - 1]
  end
  let k = k + 1
end
let aout_idle_v = aout_idle
echo "aout_idle_v = $&aout_idle_v"
echo "gain = $&gain"
echo "in_high_mv = $&in_high_mv"
echo "aout_high_v = $&aout_high_v"
echo "limited_high = $&limited_high"
echo "in_low_mv = $&in_low_mv"
echo "aout_low_v = $&aout_low_v"
echo "limited_low = $&limited_low"
.endc
.end
