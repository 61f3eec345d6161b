warm-up from empty C1 and C2 with SETTLE held high from power-up
*------------------------------------------------------------
* warmup_settle.sp  SETTLE from power-up, alarms and detection
*------------------------------------------------------------
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/newton_channel.inc
.include benches/nodesets.inc
.include benches/newton_current.inc
.include benches/board.inc
.include benches/modes/probes.inc

* Times count from power-up. The host holds SETTLE with the supply
* for t_settle, and the probes start half a second after it falls.
.param t_settle = 10  t_edge = 10u
.param t_event = 0
.param probe_first = {t_settle + 0.5}  probe_every = 2  probe_count = 10  probe_freq = 1  probe_amp = 0.35m
.param t_stop = {probe_first + probe_count * probe_every}
.csparam t_stop = {t_stop}
.csparam t_settle = {t_settle}

* Both external capacitors start empty, as at first power-up.
.ic v(cset)=0 v(aout)=0 v(cin)=0 v(vctr)=0

VDD   vdd    0 pwl(0 0 10u 0 110u {vdd})
VEN   en_drv vdd 0
VSET  settle_drv 0 pwl(0 0 10u 0 110u {vdd} {t_settle} {vdd} {t_settle + t_edge} 0)
BSENS emf    0 V = vsens + train(time)

.control
save v(vdd) v(outh) v(outl) v(cset) v(vin) v(aout) v(cin) v(vctr)
tran 1m $&t_stop 0 5m
source benches/newton_current.ngs
set wr_singlescale
set wr_vecnames
wrdata modes.dat v(vdd) v(outh) v(outl)

* CSET's distance from VIN when SETTLE falls, which 145 times reaches AOUT
meas tran cset_end find v(cset) at=$&t_settle
meas tran vin_end find v(vin) at=$&t_settle
let residual_mv = (cset_end - vin_end) * 1e3
echo "residual_mv = $&residual_mv"

* First time CSET comes within 0.1 mV of VIN
let near_v = vin_end - 0.1m
meas tran charged_s when v(cset)=$&near_v rise=1
echo "charged_s = $&charged_s"

* CIN's distance from VCTR half a second after SETTLE falls
let t_after = t_settle + 0.5
meas tran cin_after find v(cin) at=$&t_after
meas tran vctr_after find v(vctr) at=$&t_after
let cin_offset_mv = (cin_after - vctr_after) * 1e3
echo "cin_offset_mv = $&cin_offset_mv"
.endc
.end
