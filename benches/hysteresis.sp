hysteresis of both comparators from a slow ramp at CIN
*------------------------------------------------------------
* hysteresis.sp  CIN ramped about VCTR, up then down
*------------------------------------------------------------
* CIN is driven from VCTR through a ramp source in place of the
* board's C2 and R3, so the ramp rides on the real centre level.
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/newton_channel.inc
.include benches/nodesets.inc
.param vsens = 0.6

VDD   vdd    0 {vdd}
VEN   en_drv 0 {vdd}
VSET  settle_drv 0 0
VSENS emf    0 {vsens}
RSRC  emf    vin 100k
C1    cset   0 33u
.nodeset v(aout)={vsens} v(cset)={vsens}

VRAMP ramp vctr pwl(0 0 0.1 0 1.1 80m 3.1 -80m 4.1 0)
RCIN  ramp cin 1k
CCIN  cin  0 10p

.control
save v(vdd) v(cin) v(vctr) v(outh) v(outl)
tran 0.5m 4.2 0 0.5m
let offset_mv = (v(cin) - v(vctr)) * 1e3
let half = v(vdd)[0] / 2
meas tran t_hi_rise when v(outh)=$&half rise=1
meas tran t_hi_fall when v(outh)=$&half fall=1
meas tran t_lo_rise when v(outl)=$&half rise=1
meas tran t_lo_fall when v(outl)=$&half fall=1
meas tran hi_rise_mv find offset_mv at=t_hi_rise
meas tran hi_fall_mv find offset_mv at=t_hi_fall
meas tran lo_rise_mv find offset_mv at=t_lo_rise
meas tran lo_fall_mv find offset_mv at=t_lo_fall
let hyst_hi_mv = hi_rise_mv - hi_fall_mv
let hyst_lo_mv = lo_fall_mv - lo_rise_mv
echo "hyst_hi_mv = $&hyst_hi_mv"
echo "hyst_lo_mv = $&hyst_lo_mv"
echo "trip_hi_mv = $&hi_rise_mv"
echo "trip_lo_mv = $&lo_rise_mv"
.endc
.end
