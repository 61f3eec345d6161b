supply brown-out of 1 ms with EN high
*------------------------------------------------------------
* brownout.sp  alarms and detection after the supply returns
*------------------------------------------------------------
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/newton_channel.inc
.include benches/nodesets.inc
.include benches/newton_current.inc
.include benches/board.inc
.include benches/modes/probes.inc

.param v_brown = 0  t_brown = 1m  t_edge = 10u
.param t_event = 0.5
.param probe_first = 1  probe_every = 3  probe_count = 4  probe_freq = 1  probe_amp = 0.35m

VDD   vdd    0 pwl(0 {vdd} {t_event - t_brown - t_edge} {vdd} {t_event - t_brown} {v_brown} {t_event} {v_brown} {t_event + t_edge} {vdd})
VEN   en_drv vdd 0
VSET  settle_drv 0 0
BSENS emf    0 V = vsens + train(time)

.control
save v(vdd) v(outh) v(outl)
tran 1m 13 0 5m
source benches/newton_current.ngs
set wr_singlescale
set wr_vecnames
wrdata modes.dat v(vdd) v(outh) v(outl)
.endc
.end
