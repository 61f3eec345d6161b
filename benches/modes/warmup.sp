warm-up from empty C1 and C2 after power-up
*------------------------------------------------------------
* warmup.sp  alarms until C1 has charged
*------------------------------------------------------------
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/newton_channel.inc
.include benches/nodesets.inc
.include benches/newton_current.inc
.include benches/board.inc
.include benches/modes/probes.inc

.param t_event = 0
.param probe_first = 10  probe_every = 10  probe_count = 44  probe_freq = 1  probe_amp = 0.35m

* Both external capacitors start empty, as at first power-up.
.ic v(cset)=0 v(aout)=0 v(cin)=0 v(vctr)=0

VDD   vdd    0 pwl(0 0 10u 0 110u {vdd})
VEN   en_drv vdd 0
VSET  settle_drv 0 0
BSENS emf    0 V = vsens + train(time)

.control
save v(vdd) v(outh) v(outl)
tran 1m 452 0 5m
source benches/newton_current.ngs
set wr_singlescale
set wr_vecnames
wrdata modes.dat v(vdd) v(outh) v(outl)
.endc
.end
