hysteresis of the drawn window comparator from a slow ramp at INP
*------------------------------------------------------------
* cmp_hysteresis.sp  INP ramped about INN, up then down
*------------------------------------------------------------
* The comparator's hysteresis is a ratio of weak-inversion currents, so an
* ideal 50 nA sink stands in for its bias leg. INN sits at the window's
* centre level and the trim code is zero.

VDD   vdd   0 {vdd}
IB    ibias 0 50n
VEN   en_drive 0 {vdd}
REN   en_drive en 1k

XDUT  vdd 0 en 0 inp inn ibias 0 0 0 0 out sw_cmp

* output pin with the next gate and its wire
XLP   outb out vdd vdd sg13_hv_pmos w=1u l=0.5u
XLN   outb out 0   0   sg13_hv_nmos w=0.5u l=0.5u
CL    out  0   50f

* INP runs from -40 mV to +40 mV about INN and back, 0.1 V/s
VINN  inn 0 0.48
VINP  inp inn pwl(0 -40m 5m -40m 805m 40m 1.605 -40m)

.control
save v(vdd) v(out) v(inp) v(inn)
tran 0.2m 1.61 0 0.2m

*------------------------------------------------------------
* Trip points
*------------------------------------------------------------
* Each crossing is read from the vectors, so that a measure with no
* crossing cannot leave a stale value. Any count of edges but one each
* way prints no hysteresis, and the missing figure fails the row.
let input_mv = (v(inp) - v(inn)) * 1e3
let high = v(out) gt v(vdd)[0] / 2
let points = length(time)
let rising = (high[1, points - 1] - high[0, points - 2]) gt 0.5
let falling = (high[0, points - 2] - high[1, points - 1]) gt 0.5
let rise_edges = floor(mean(rising) * (points - 1) + 0.5)
let fall_edges = floor(mean(falling) * (points - 1) + 0.5)
echo "rise_edges = $&rise_edges"
echo "fall_edges = $&fall_edges"
if (rise_edges eq 1) and (fall_edges eq 1)
  let between = input_mv[1, points - 1]
  let trip_rise_mv = mean(between * rising) * (points - 1)
  let trip_fall_mv = mean(between * falling) * (points - 1)
  let hyst_mv = trip_rise_mv - trip_fall_mv
  let offset_mv = (trip_rise_mv + trip_fall_mv) / 2
  echo "trip_rise_mv = $&trip_rise_mv"
  echo "trip_fall_mv = $&trip_fall_mv"
  echo "hyst_mv = $&hyst_mv"
  echo "offset_mv = $&offset_mv"
end
.endc
.end
