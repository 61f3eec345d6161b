alarm across the band under input noise, 0.15 mV at 0.15 Hz, negative
*------------------------------------------------------------
* band_silent_low.sp  a sub-threshold negative pulse at 0.15 Hz
*------------------------------------------------------------
* One of the five records of the band bench (saddle_watch/band.py runs
* them side by side). The 0.15 mV pulse must raise no alarm, and
* the record runs 26 s past its start, as before the next pulse in a
* single record.
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/newton_channel.inc
.include benches/nodesets.inc
.include benches/newton_current.inc
.include benches/board.inc

*------------------------------------------------------------
* Pulse schedule, one full sine cycle each
*------------------------------------------------------------
.param p1_start = 1    p1_freq = 0.15  p1_amp = -0.15m
.csparam band_stop = 27
BSENS emf_clean 0 V = vsens + cycle(p1_start, p1_freq, p1_amp)
.include benches/band.inc
.end
