* sw_amp_noise.sp
*------------------------------------------------------------
* sw_amp_noise  input noise from 0.15 to 12 Hz
*------------------------------------------------------------
.include cells/sw_amp.spice

.param vsens=0.6

*------------------------------------------------------------
* supplies and bias
*------------------------------------------------------------
Vdd    vdd    0      {vdd}
Ven    en_drv 0      {vdd}
Ren    en_drv en     1k
Ibias  ibias  0      50n

*------------------------------------------------------------
* sensor and board network
*------------------------------------------------------------
Vsens  sens   0      {vsens}  ac 1
Rsens  sens   vin    100k
C1     cset   0      33u
Cload  aout   0      10p
C2     aout   cin    330n
Ccin   cin    0      10p
R3     cin    vctr   22meg
Vctr   vctr   0      0.5

Xdut   vdd 0 en 0 vin fb fb cset aout ibias sw_amp

.option method=gear reltol=1e-4
* Start Newton at the follower level: without it the operating point of the
* long rhigh string fails at some input levels.
.nodeset v(aout)={vsens} v(fb)={vsens} v(cset)={vsens}

.control
noise v(aout) vsens dec 20 0.15 12 1
setplot noise2
let vn_in_uv = inoise_total*1e6
echo "vn_in_uv = $&vn_in_uv"

* rhigh share, input-referred; ngspice ends these vector names with a space
let noise = "inoise_total_n.xdut.xr1.nr1 "
let rn_r1_nv = noise*1e9
echo "rn_r1_nv = $&rn_r1_nv"
let noise = "inoise_total_n.xdut.xr2_72.nr1 "
let rn_r2_unit_nv = noise*1e9
echo "rn_r2_unit_nv = $&rn_r2_unit_nv"
let noise = inoise_total_rsens
let rn_source_nv = noise*1e9
echo "rn_source_nv = $&rn_source_nv"
.endc

.end
