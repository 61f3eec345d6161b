sw_cmp trip points, hysteresis and trim
*------------------------------------------------------------
* sw_cmp_trip.sp  trip points over every trim code
*------------------------------------------------------------
.include cells/sw_cmp.spice
* Keep abstol at 10 fA and the ramp step at 10 us or less. With coarser settings the latch flip
* occasionally ends a run with "timestep too small".
.option method=gear reltol=1e-4 abstol=1e-14

.param b3=0 b2=0 b1=0 b0=0
.param vcm=0.55 span=30m tramp=300m

*------------------------------------------------------------
* supply, bias and controls
*------------------------------------------------------------
VDD   vdd   0  {vdd}
IB    ibias 0  50n
VEN   en_drive 0 {vdd}
REN   en_drive en 1k
VT3   t3_drive 0 {b3*vdd}
VT2   t2_drive 0 {b2*vdd}
VT1   t1_drive 0 {b1*vdd}
VT0   t0_drive 0 {b0*vdd}
RT3   t3_drive t3 1k
RT2   t2_drive t2 1k
RT1   t1_drive t1 1k
RT0   t0_drive t0 1k

*------------------------------------------------------------
* inputs
*------------------------------------------------------------
* INP ramps from -span to +span around INN and back, at 0.2 V/s
VINN  inn 0 {vcm}
VINP  inp inn PWL(0 {-span} 1m {-span} {1m+tramp} {span} {1m+2*tramp} {-span})

*------------------------------------------------------------
* device under test and load
*------------------------------------------------------------
XDUT  vdd 0 en 0 inp inn ibias t3 t2 t1 t0 out sw_cmp
XLP   outb out vdd vdd sg13_hv_pmos w=1u l=0.5u
XLN   outb out 0   0   sg13_hv_nmos w=0.5u l=0.5u
CL    out 0 50f

.control
save v(out) v(inp) v(inn) v(vdd)
set prev = -1000
set minstep = 1000

* sweep codes -8 to +7
let code = -8
while code lt 8
  let word = code + 16*(code lt 0)
  let bit3 = floor(word/8)
  let bit2 = floor((word - 8*bit3)/4)
  let bit1 = floor((word - 8*bit3 - 4*bit2)/2)
  let bit0 = word - 8*bit3 - 4*bit2 - 2*bit1
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  set codenow = "$&code"
  reset
  tran 10u 601m 0 10u

  let vhalf = 0.5*v(vdd)[0]
  let diff = v(inp) - v(inn)
  meas tran rise_v find diff when v(out)=$&vhalf rise=1
  meas tran fall_v find diff when v(out)=$&vhalf fall=1
  let centre = 500*(rise_v + fall_v)
  let step = centre - $prev
  if step lt $minstep
    set minstep = "$&step"
  end
  set prev = "$&centre"

  if code eq -8
    set trip_m8 = "$&centre"
  end
  if code eq 0
    let rise0 = 1000*rise_v
    let fall0 = 1000*fall_v
    let hyst0 = rise0 - fall0
    echo "trip_rise_mv = $&rise0"
    echo "trip_fall_mv = $&fall0"
    echo "hyst_mv = $&hyst0"
    echo "offset_mv = $&centre"
    set trip_0 = "$&centre"
  end
  if code eq 1
    echo "trip_p1_mv = $&centre"
  end
  if code eq 7
    echo "trip_p7_mv = $&centre"
    set trip_p7 = "$&centre"
  end
  let code = code + 1
end

echo "trip_m8_mv = $trip_m8"
let lsb = ($trip_p7 - $trip_m8)/15
echo "lsb_mv = $&lsb"
echo "step_min_mv = $minstep"
.endc
.end
