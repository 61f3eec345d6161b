* sw_amp_loop.sp
*------------------------------------------------------------
* sw_amp_loop  loop gain at a closed-loop gain of 145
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
Vsens  sens   0      {vsens}
Rsens  sens   vin    100k
C1     cset   0      33u
Cload  aout   0      10p
C2     aout   cin    330n
Ccin   cin    0      10p
R3     cin    vctr   22meg
Vctr   vctr   0      0.5

*------------------------------------------------------------
* loop broken between FB and INN
*------------------------------------------------------------
* INN is a gate, so a series source alone gives the loop gain.
Vbreak inn    fb     dc 0 ac 1
Xdut   vdd 0 en 0 vin inn fb cset aout ibias sw_amp

.option method=gear reltol=1e-4
* Start Newton at the follower level: without it the operating point of the
* long rhigh string fails at some input levels.
.nodeset v(aout)={vsens} v(fb)={vsens} v(cset)={vsens}

.control
save fb inn
ac dec 40 0.1 10meg
let loop = -v(fb)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf_deg find loop_deg at=ugf_hz
let pm = 180 + phase_ugf_deg
echo "pm_deg = $&pm"
.endc

.end
