recovery after one large pulse
*------------------------------------------------------------
* large.sp  tail-lobe alarms and detection afterwards
*------------------------------------------------------------
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/newton_channel.inc
.include benches/nodesets.inc
.include benches/newton_current.inc
.include benches/board.inc
.include benches/modes/probes.inc

.param big_amp = 5m  big_freq = 1
.param t_event = 0.5
.param probe_first = 12  probe_every = 3  probe_count = 10  probe_freq = 1  probe_amp = 0.35m

VDD   vdd    0 {vdd}
VEN   en_drv 0 {vdd}
VSET  settle_drv 0 0
BSENS emf    0 V = vsens + train(time)
+ + {big_amp} * sin(2 * pi * {big_freq} * (time - t_event)) * u(time - t_event) * u(t_event + 1 / {big_freq} - time)

.control
save v(vdd) v(outh) v(outl)
tran 1m 41 0 5m
source benches/newton_current.ngs
set wr_singlescale
set wr_vecnames
wrdata modes.dat v(vdd) v(outh) v(outl)
.endc
.end
