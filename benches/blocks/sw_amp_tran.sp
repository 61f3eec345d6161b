* sw_amp_tran.sp
*------------------------------------------------------------
* sw_amp_tran  supply current, output drive, EN-low hold
*------------------------------------------------------------
.include cells/sw_amp.spice

.param vsens=0.6

*------------------------------------------------------------
* supplies and bias
*------------------------------------------------------------
Vdd    vdd    0      {vdd}
Ven    en_drv 0      pwl(0 {vdd} 10m {vdd} 10.01m 0 30m 0 30.01m {vdd})
Ren    en_drv en     1k
Ibias  ibias  0      50n

*------------------------------------------------------------
* sensor and board network
*------------------------------------------------------------
Vsens  sens   0      {vsens}
Rsens  sens   vin    100k
C1     cset   0      33u
Cload  aout   0      10p
C2     aout   cin    330n
Ccin   cin    0      10p
R3     cin    vctr   22meg
Vctr   vctr   0      0.5

Xdut   vdd 0 en 0 vin fb fb cset aout ibias sw_amp

*------------------------------------------------------------
* output load steps
*------------------------------------------------------------
* Source steps of 1 to 50 uA from 40 ms, then the same as sink steps from 70 ms,
* 4 ms each.
Iload  aout   load   pwl(
+ 0.00m 0u 40.00m 0u 40.01m 1u 44.00m 1u
+ 44.01m 2u 48.00m 2u 48.01m 5u 52.00m 5u
+ 52.01m 10u 56.00m 10u 56.01m 20u 60.00m 20u
+ 60.01m 50u 64.00m 50u 64.01m 0u 70.00m 0u
+ 70.01m -1u 74.00m -1u 74.01m -2u 78.00m -2u
+ 78.01m -5u 82.00m -5u 82.01m -10u 86.00m -10u
+ 86.01m -20u 90.00m -20u 90.01m -50u 94.00m -50u
+ 94.01m 0u 100.00m 0u)
Vload  load   0      0

*------------------------------------------------------------
* disabled copy for leakage
*------------------------------------------------------------
* AOUT and CSET are held at the follower level, so the divider carries no
* current and Vhold reads only the device leakage. IBIAS is left open, as
* with sw_bias off.
Vdd_off vdd_off 0    {vdd}
Rsens_off sens vin_off 100k
Vcset_off cset_off 0 {vsens}
Vhold  aout_off 0    {vsens}
Xoff   vdd_off 0 0 0 vin_off fb_off fb_off cset_off aout_off ibias_off sw_amp

.option method=gear reltol=1e-4
* Start Newton at the follower level: without it the operating point of the
* long rhigh string fails at some input levels.
.nodeset v(aout)={vsens} v(fb)={vsens} v(cset)={vsens}

.control
* headroom of the stacks at the operating point
op
let hr_tail_v = v(vdd) - v(xdut.tail)
let hr_pair_v = v(xdut.tail) - max(v(xdut.mir), v(xdut.v1))
let hr_nstack_v = v(vdd) - v(xdut.vbn)
let hr_pstack_v = v(xdut.vbp)
let hr_feed_v = v(vdd) - v(xdut.pg)
echo "hr_tail_v = $&hr_tail_v"
echo "hr_pair_v = $&hr_pair_v"
echo "hr_nstack_v = $&hr_nstack_v"
echo "hr_pstack_v = $&hr_pstack_v"
echo "hr_feed_v = $&hr_feed_v"

save aout cin vdd#branch vload#branch vdd_off#branch vhold#branch
tran 10u 96m

* idle supply, IBIAS included
meas tran idd_avg avg vdd#branch from=5m to=10m
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"

* EN low from 10 ms to 30 ms
meas tran aout_on find v(aout) at=9.9m
meas tran aout_off_start find v(aout) at=12m
meas tran aout_off_end find v(aout) at=29.9m
let hold_step_mv = (aout_off_start - aout_on)*1e3
let hold_drift_mv = (aout_off_end - aout_off_start)*1e3
echo "hold_step_mv = $&hold_step_mv"
echo "hold_drift_mv = $&hold_drift_mv"

* Each step counts while AOUT stays within 50 mV of its idle level at the
* end of the step, which is 0.35 mV at the input.
meas tran aout_ref find v(aout) at=39.9m
let isrc_ua = 0
let isnk_ua = 0
let step = 0
repeat 12
  let t_end = 43.9m + step*4m + (step gt 5)*6m
  meas tran aout_step find v(aout) at=$&t_end
  meas tran i_step find vload#branch at=$&t_end
  let err_mv = abs(aout_step - aout_ref)*1e3
  if err_mv lt 50
    if i_step gt 0
      let isrc_ua = max(isrc_ua, i_step*1e6)
    else
      let isnk_ua = max(isnk_ua, -i_step*1e6)
    end
  end
  let step = step + 1
end
echo "isrc_ua = $&isrc_ua"
echo "isnk_ua = $&isnk_ua"

* disabled copy
meas tran leak_avg avg vhold#branch from=80m to=96m
meas tran idd_off_avg avg vdd_off#branch from=80m to=96m
let aout_leak_pa = leak_avg*1e12
let idd_off_pa = -idd_off_avg*1e12
echo "aout_leak_pa = $&aout_leak_pa"
echo "idd_off_pa = $&idd_off_pa"
.endc

.end
