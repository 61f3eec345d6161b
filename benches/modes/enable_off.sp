channel enabled again after EN low for t_off
*------------------------------------------------------------
* enable_off.sp  alarms and detection after EN rises
*------------------------------------------------------------
* EN is high for the first 0.1 s, falls, and rises again t_off later,
* at the event. The probes follow the event.
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/newton_channel.inc
.include benches/nodesets.inc
.include benches/newton_current.inc
.include benches/board.inc
.include benches/modes/probes.inc

.param t_off = 1  t_edge = 10u
.param t_event = {t_off + 0.1}
.param probe_first = {t_event + 0.5}  probe_every = 3  probe_count = 4  probe_freq = 1  probe_amp = 0.35m
.param t_stop = {probe_first + probe_count * probe_every}
.csparam t_stop = {t_stop}

VDD   vdd    0 {vdd}
VEN   en_drv 0 pwl(0 {vdd} {t_event - t_off} {vdd} {t_event - t_off + t_edge} 0 {t_event} 0 {t_event + t_edge} {vdd})
VSET  settle_drv 0 0
BSENS emf    0 V = vsens + train(time)

.control
save v(vdd) v(outh) v(outl)
tran 1m $&t_stop 0 5m
source benches/newton_current.ngs
set wr_singlescale
set wr_vecnames
wrdata modes.dat v(vdd) v(outh) v(outl)
.endc
.end
