* sw_amp_ac.sp
*------------------------------------------------------------
* sw_amp_ac  closed-loop gain and upper -3 dB corner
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
save aout
ac dec 20 0.01 10meg
let gain = db(v(aout))
meas ac gain_1hz_db find gain at=1
let edge = gain_1hz_db - 3
meas ac f3db_hi_hz when gain=edge fall=last
.endc

.end
