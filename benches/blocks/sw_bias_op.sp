sw_bias operating point and line regulation
*------------------------------------------------------------
* sw_bias_op.sp  output currents at 3.0, 3.3 and 3.6 V
*------------------------------------------------------------
.include cells/sw_bias.spice
.option method=gear reltol=1e-4

*------------------------------------------------------------
* Supplies
*------------------------------------------------------------
* The supply ramps to the corner's vdd, then steps 3.0, 3.3, 3.6 V with 2 ms plateaus. Loads
* sit on their own source so that idd holds only the reference.
VDUT  VDD   0 pwl(0 0 100u {vdd} 2m {vdd} 2.01m 3.0 4m 3.0 4.01m 3.3 6m 3.3 6.01m 3.6)
VLOAD VLD   0 pwl(0 0 100u {vdd} 2m {vdd} 2.01m 3.0 4m 3.0 4.01m 3.3 6m 3.3 6.01m 3.6)
REN   VDD   EN  1k
RENL  VLD   ENL 1k

*------------------------------------------------------------
* Reference with diode loads
*------------------------------------------------------------
XDUT VDD 0 EN IAMP ICMPH ICMPL IWIN sw_bias

VAMP  LAMP  IAMP  0
VCMPH LCMPH ICMPH 0
VCMPL LCMPL ICMPL 0
VWIN  LWIN  IWIN  0
XLAMP  LAMP  LAMP  VLD VLD sg13_hv_pmos w=2u l=20u
XLCMPH LCMPH LCMPH VLD VLD sg13_hv_pmos w=2u l=20u
XLCMPL LCMPL LCMPL VLD VLD sg13_hv_pmos w=2u l=20u
XLWIN  LWIN  LWIN  VLD VLD sg13_hv_pmos w=2u l=20u

*------------------------------------------------------------
* Compliance copy
*------------------------------------------------------------
* Every output of a second instance is forced to 1.2 V, then to VDD - 0.5 V, in each plateau.
XCMP VLD 0 ENL CAMP CCMPH CCMPL CWIN sw_bias
VFORCE FORCE 0 pwl(0 0 100u 1.2 3m 1.2 3.01m 2.5 4m 2.5 4.01m 1.2 5m 1.2 5.01m 2.8
+                  6m 2.8 6.01m 1.2 7m 1.2 7.01m 3.1)
VCAMP  FORCE CAMP  0
VCCMPH FORCE CCMPH 0
VCCMPL FORCE CCMPL 0
VCWIN  FORCE CWIN  0

.control
save i(VDUT) i(VAMP) i(VCMPH) i(VCMPL) i(VWIN) i(VCAMP) i(VCCMPH) i(VCCMPL) i(VCWIN) v(xdut.vres)
tran 2u 8m

*------------------------------------------------------------
* Currents at each supply
*------------------------------------------------------------
let idd   = -i(VDUT)
let iamp  = i(VAMP)
let icmph = i(VCMPH)
let icmpl = i(VCMPL)
let iwin  = i(VWIN)

meas tran idd_vdd   avg idd   from=1.5m to=2m
meas tran iamp_vdd  avg iamp  from=1.5m to=2m
meas tran idd_3v0   avg idd   from=3.5m to=4m
meas tran idd_3v3   avg idd   from=5.5m to=6m
meas tran idd_3v6   avg idd   from=7.5m to=8m
meas tran iamp_3v0  avg iamp  from=3.5m to=4m
meas tran iamp_3v3  avg iamp  from=5.5m to=6m
meas tran iamp_3v6  avg iamp  from=7.5m to=8m
meas tran icmph_3v0 avg icmph from=3.5m to=4m
meas tran icmph_3v3 avg icmph from=5.5m to=6m
meas tran icmph_3v6 avg icmph from=7.5m to=8m
meas tran icmpl_3v0 avg icmpl from=3.5m to=4m
meas tran icmpl_3v3 avg icmpl from=5.5m to=6m
meas tran icmpl_3v6 avg icmpl from=7.5m to=8m
meas tran iwin_3v0  avg iwin  from=3.5m to=4m
meas tran iwin_3v3  avg iwin  from=5.5m to=6m
meas tran iwin_3v6  avg iwin  from=7.5m to=8m
meas tran vres_3v3  avg v(xdut.vres) from=5.5m to=6m

let idd_vdd_na   = idd_vdd*1e9
let iamp_vdd_na  = iamp_vdd*1e9
let idd_3v0_na   = idd_3v0*1e9
let idd_3v3_na   = idd_3v3*1e9
let idd_3v6_na   = idd_3v6*1e9
let iamp_3v0_na  = iamp_3v0*1e9
let iamp_3v3_na  = iamp_3v3*1e9
let iamp_3v6_na  = iamp_3v6*1e9
let icmph_3v0_na = icmph_3v0*1e9
let icmph_3v3_na = icmph_3v3*1e9
let icmph_3v6_na = icmph_3v6*1e9
let icmpl_3v0_na = icmpl_3v0*1e9
let icmpl_3v3_na = icmpl_3v3*1e9
let icmpl_3v6_na = icmpl_3v6*1e9
let iwin_3v0_na  = iwin_3v0*1e9
let iwin_3v3_na  = iwin_3v3*1e9
let iwin_3v6_na  = iwin_3v6*1e9
let vres_3v3_mv  = vres_3v3*1e3
echo "idd_vdd_na = $&idd_vdd_na"
echo "iamp_vdd_na = $&iamp_vdd_na"
echo "idd_3v0_na = $&idd_3v0_na"
echo "idd_3v3_na = $&idd_3v3_na"
echo "idd_3v6_na = $&idd_3v6_na"
echo "iamp_3v0_na = $&iamp_3v0_na"
echo "iamp_3v3_na = $&iamp_3v3_na"
echo "iamp_3v6_na = $&iamp_3v6_na"
echo "icmph_3v0_na = $&icmph_3v0_na"
echo "icmph_3v3_na = $&icmph_3v3_na"
echo "icmph_3v6_na = $&icmph_3v6_na"
echo "icmpl_3v0_na = $&icmpl_3v0_na"
echo "icmpl_3v3_na = $&icmpl_3v3_na"
echo "icmpl_3v6_na = $&icmpl_3v6_na"
echo "iwin_3v0_na = $&iwin_3v0_na"
echo "iwin_3v3_na = $&iwin_3v3_na"
echo "iwin_3v6_na = $&iwin_3v6_na"
echo "vres_3v3_mv = $&vres_3v3_mv"

*------------------------------------------------------------
* Line regulation and output matching
*------------------------------------------------------------
let line_amp_pct   = 100*abs(iamp_3v6-iamp_3v0)/iamp_3v3
let line_cmph_pct  = 100*abs(icmph_3v6-icmph_3v0)/icmph_3v3
let line_cmpl_pct  = 100*abs(icmpl_3v6-icmpl_3v0)/icmpl_3v3
let line_win_pct   = 100*abs(iwin_3v6-iwin_3v0)/iwin_3v3
compose outs values $&iamp_3v3 $&icmph_3v3 $&icmpl_3v3 $&iwin_3v3
let spread_pct = 100*(vecmax(outs)-vecmin(outs))/mean(outs)
echo "line_amp_pct = $&line_amp_pct"
echo "line_cmph_pct = $&line_cmph_pct"
echo "line_cmpl_pct = $&line_cmpl_pct"
echo "line_win_pct = $&line_win_pct"
echo "spread_pct = $&spread_pct"

*------------------------------------------------------------
* Compliance, 1.2 V against VDD - 0.5 V
*------------------------------------------------------------
let camp  = i(VCAMP)
let ccmph = i(VCCMPH)
let ccmpl = i(VCCMPL)
let cwin  = i(VCWIN)
meas tran lo_amp_3v0  avg camp  from=2.6m to=3m
meas tran hi_amp_3v0  avg camp  from=3.6m to=4m
meas tran lo_cmph_3v0 avg ccmph from=2.6m to=3m
meas tran hi_cmph_3v0 avg ccmph from=3.6m to=4m
meas tran lo_cmpl_3v0 avg ccmpl from=2.6m to=3m
meas tran hi_cmpl_3v0 avg ccmpl from=3.6m to=4m
meas tran lo_win_3v0  avg cwin  from=2.6m to=3m
meas tran hi_win_3v0  avg cwin  from=3.6m to=4m
meas tran lo_amp_3v3  avg camp  from=4.6m to=5m
meas tran hi_amp_3v3  avg camp  from=5.6m to=6m
meas tran lo_cmph_3v3 avg ccmph from=4.6m to=5m
meas tran hi_cmph_3v3 avg ccmph from=5.6m to=6m
meas tran lo_cmpl_3v3 avg ccmpl from=4.6m to=5m
meas tran hi_cmpl_3v3 avg ccmpl from=5.6m to=6m
meas tran lo_win_3v3  avg cwin  from=4.6m to=5m
meas tran hi_win_3v3  avg cwin  from=5.6m to=6m
meas tran lo_amp_3v6  avg camp  from=6.6m to=7m
meas tran hi_amp_3v6  avg camp  from=7.6m to=8m
meas tran lo_cmph_3v6 avg ccmph from=6.6m to=7m
meas tran hi_cmph_3v6 avg ccmph from=7.6m to=8m
meas tran lo_cmpl_3v6 avg ccmpl from=6.6m to=7m
meas tran hi_cmpl_3v6 avg ccmpl from=7.6m to=8m
meas tran lo_win_3v6  avg cwin  from=6.6m to=7m
meas tran hi_win_3v6  avg cwin  from=7.6m to=8m
let shift_amp_3v0  = abs(hi_amp_3v0/lo_amp_3v0-1)
let shift_cmph_3v0 = abs(hi_cmph_3v0/lo_cmph_3v0-1)
let shift_cmpl_3v0 = abs(hi_cmpl_3v0/lo_cmpl_3v0-1)
let shift_win_3v0  = abs(hi_win_3v0/lo_win_3v0-1)
let shift_amp_3v3  = abs(hi_amp_3v3/lo_amp_3v3-1)
let shift_cmph_3v3 = abs(hi_cmph_3v3/lo_cmph_3v3-1)
let shift_cmpl_3v3 = abs(hi_cmpl_3v3/lo_cmpl_3v3-1)
let shift_win_3v3  = abs(hi_win_3v3/lo_win_3v3-1)
let shift_amp_3v6  = abs(hi_amp_3v6/lo_amp_3v6-1)
let shift_cmph_3v6 = abs(hi_cmph_3v6/lo_cmph_3v6-1)
let shift_cmpl_3v6 = abs(hi_cmpl_3v6/lo_cmpl_3v6-1)
let shift_win_3v6  = abs(hi_win_3v6/lo_win_3v6-1)
compose shifts_3v0 values $&shift_amp_3v0 $&shift_cmph_3v0 $&shift_cmpl_3v0 $&shift_win_3v0
compose shifts_3v3 values $&shift_amp_3v3 $&shift_cmph_3v3 $&shift_cmpl_3v3 $&shift_win_3v3
compose shifts_3v6 values $&shift_amp_3v6 $&shift_cmph_3v6 $&shift_cmpl_3v6 $&shift_win_3v6
let worst_3v0 = vecmax(shifts_3v0)
let worst_3v3 = vecmax(shifts_3v3)
let worst_3v6 = vecmax(shifts_3v6)
compose shifts values $&worst_3v0 $&worst_3v3 $&worst_3v6
let compliance_pct = 100*vecmax(shifts)
echo "compliance_pct = $&compliance_pct"
.endc
.end
