sw_bias enable off state and turn-on
*------------------------------------------------------------
* sw_bias_en.sp  disabled leakage and settling after EN rises
*------------------------------------------------------------
.include cells/sw_bias.spice
.option method=gear reltol=1e-4

*------------------------------------------------------------
* Supply and enable
*------------------------------------------------------------
* EN is held low through the supply ramp and rises at 3 ms with the supply steady.
VDUT  VDD   0 pwl(0 0 100u {vdd})
VLOAD VLD   0 pwl(0 0 100u {vdd})
VEN   ENSRC 0 pwl(0 0 3m 0 3.001m {vdd})
REN   ENSRC EN 1k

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

.control
save v(xdut.vres) i(VDUT) i(VAMP) i(VCMPH) i(VCMPL) i(VWIN)
tran 1u 6m

*------------------------------------------------------------
* Disabled
*------------------------------------------------------------
meas tran idd_off   avg i(VDUT)  from=2m to=3m
meas tran iamp_off  avg i(VAMP)  from=2m to=3m
meas tran icmph_off avg i(VCMPH) from=2m to=3m
meas tran icmpl_off avg i(VCMPL) from=2m to=3m
meas tran iwin_off  avg i(VWIN)  from=2m to=3m
let idd_off_pa   = -1e12*idd_off
let iamp_off_pa  = 1e12*iamp_off
let icmph_off_pa = 1e12*icmph_off
let icmpl_off_pa = 1e12*icmpl_off
let iwin_off_pa  = 1e12*iwin_off
echo "idd_off_pa = $&idd_off_pa"
echo "iamp_off_pa = $&iamp_off_pa"
echo "icmph_off_pa = $&icmph_off_pa"
echo "icmpl_off_pa = $&icmpl_off_pa"
echo "iwin_off_pa = $&iwin_off_pa"

*------------------------------------------------------------
* Turn-on from EN
*------------------------------------------------------------
let vres = v(xdut.vres)
meas tran vres_final avg vres from=5.5m to=6m
let outside = abs(vres - vres_final) gt 0.05*vres_final
let t_settle_en_us = 1e6*(vecmax(time*outside) - 3m)
let vres_final_mv = 1e3*vres_final
meas tran iamp_on avg i(VAMP) from=5.5m to=6m
let iamp_on_na = 1e9*iamp_on
echo "t_settle_en_us = $&t_settle_en_us"
echo "vres_final_mv = $&vres_final_mv"
echo "iamp_on_na = $&iamp_on_na"
.endc
.end
