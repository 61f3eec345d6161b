channel enabled again after EN low for t_off
*------------------------------------------------------------
* enable_off.sp  alarms and detection after EN rises
*------------------------------------------------------------
* EN falls t_off before the event and rises at the event, so every
* case shares one probe schedule.
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/newton_channel.inc
.include benches/board.inc
.include benches/modes/probes.inc

.param t_off = 1  t_edge = 10u
.param t_event = 60.1
.param probe_first = 60.6  probe_every = 3  probe_count = 4  probe_freq = 1  probe_amp = 0.35m

VDD   vdd    0 {vdd}
VEN   en_drv 0 pwl(0 {vdd} {t_event - t_off} {vdd} {t_event - t_off + t_edge} 0 {t_event} 0 {t_event + t_edge} {vdd})
BSENS emf    0 V = vsens + train(time)

.control
save v(vdd) v(outh) v(outl)
tran 1m 72 0 5m
set wr_singlescale
set wr_vecnames
wrdata modes.dat v(vdd) v(outh) v(outl)
.endc
.end
