sensor idle level moved from 1.0 to 0.3 V while EN is low, then SETTLE
*------------------------------------------------------------
* idle_move_settle.sp  SETTLE with EN rising after an idle move
*------------------------------------------------------------
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/newton_channel.inc
.include benches/nodesets.inc
.include benches/newton_current.inc
.include benches/board.inc
.include benches/modes/probes.inc

* The nodesets of board.inc follow vsens, the level at the start. EN
* rises at the event with SETTLE, which the host holds for t_settle.
.param vsens = 1.0  vsens_end = 0.3  t_move = 2  t_edge = 10u  t_settle = 10
.param t_event = 5
.param probe_first = {t_event + t_settle + 0.5}  probe_every = 2  probe_count = 10  probe_freq = 1  probe_amp = 0.35m
.param t_stop = {probe_first + probe_count * probe_every}
.csparam t_stop = {t_stop}

VDD   vdd    0 {vdd}
VEN   en_drv 0 pwl(0 {vdd} 1 {vdd} {1 + t_edge} 0 {t_event} 0 {t_event + t_edge} {vdd})
VSET  settle_drv 0 pwl(0 0 {t_event} 0 {t_event + t_edge} {vdd} {t_event + t_settle} {vdd} {t_event + t_settle + t_edge} 0)
BSENS emf    0 V = vsens + (vsens_end - vsens) * min(max(time - t_move, 0), 1) + train(time)

.control
save v(vdd) v(outh) v(outl)
tran 1m $&t_stop 0 5m
source benches/newton_current.ngs
set wr_singlescale
set wr_vecnames
wrdata modes.dat v(vdd) v(outh) v(outl)
.endc
.end
