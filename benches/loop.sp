loop gain of the channel amplifier at a closed-loop gain of 145 and in the warm-up
*------------------------------------------------------------
* loop.sp  loop broken between FB and INN
*------------------------------------------------------------
* The blocks are placed one by one, as in the top cell, because
* the break sits on the top-level wire from FB to INN.
.include cells/saddle_watch.spice

.csparam vdd_v = {vdd}

VDD   vdd    0 {vdd}
VEN   en_drv 0 {vdd}
REN   en_drv en 1k
VSET  settle_drv 0 0
RSET  settle_drv settle 1k
VSENS emf    0 {vsens}

*------------------------------------------------------------
* Channel with the loop opened
*------------------------------------------------------------
XBIAS vdd 0 en iamp icmph icmpl iwin                 sw_bias
XAMP  vdd 0 en settle vin inn fb cset aout iamp      sw_amp
XWIN  vdd 0 en settle iwin cin vh vctr vl            sw_window
XCMPH vdd 0 en settle cin vh icmph 0 0 0 0 outh      sw_cmp
XCMPL vdd 0 en settle vl cin icmpl 0 0 0 0 outl      sw_cmp
VINJ  inn fb dc 0 ac 1

.include benches/board.inc

.control
ac dec 40 1 10meg
let loop_gain = -v(fb) / v(inn)
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg at=ugf_hz
let pm_deg = 180 + phase_at_ugf
echo "pm_deg = $&pm_deg"

*------------------------------------------------------------
* Warm-up: SETTLE high, AOUT tied to CSET and C1
*------------------------------------------------------------
* The loop then holds a pole at the gate's resistance times C1 and
* a zero 145 times higher, so the sweep starts at 10 mHz. Its
* crossover is taken as the last fall through 0 dB.
alter @vset[dc] = vdd_v
ac dec 40 10m 10meg
let settle_gain = -v(fb) / v(inn)
let settle_db = db(settle_gain)
let settle_deg = 180 / pi * cph(settle_gain)
meas ac settle_ugf_hz when settle_db=0 fall=last
meas ac settle_phase find settle_deg at=settle_ugf_hz
let pm_settle_deg = 180 + settle_phase
echo "settle_ugf_hz = $&settle_ugf_hz"
echo "pm_settle_deg = $&pm_settle_deg"
.endc
.end
