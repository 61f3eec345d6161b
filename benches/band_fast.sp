alarm across the band under input noise, 12 Hz pulses
*------------------------------------------------------------
* band_fast.sp  0.35 and 0.15 mV pulses at 12 Hz
*------------------------------------------------------------
* One of the five records of the band bench (saddle_watch/band.py runs
* them side by side). The 0.35 mV pulses must be caught and the
* 0.15 mV ones must raise no alarm; they start 2 s apart and the record
* runs 2 s past the last.
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/newton_channel.inc
.include benches/nodesets.inc
.include benches/newton_current.inc
.include benches/board.inc

*------------------------------------------------------------
* Pulse schedule, one full sine cycle each
*------------------------------------------------------------
.param p1_start = 1    p1_freq = 12    p1_amp = 0.35m
.param p2_start = 3    p2_freq = 12    p2_amp = -0.35m
.param p3_start = 5    p3_freq = 12    p3_amp = 0.15m
.param p4_start = 7    p4_freq = 12    p4_amp = -0.15m
.csparam band_stop = 9
BSENS emf_clean 0 V = vsens
+ + cycle(p1_start, p1_freq, p1_amp) + cycle(p2_start, p2_freq, p2_amp)
+ + cycle(p3_start, p3_freq, p3_amp) + cycle(p4_start, p4_freq, p4_amp)
.include benches/band.inc
.end
