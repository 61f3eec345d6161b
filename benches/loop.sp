loop gain of the channel amplifier at a closed-loop gain of 145
*------------------------------------------------------------
* loop.sp  loop broken between FB and INN
*------------------------------------------------------------
* The blocks are placed one by one, as in the top cell, because
* the break sits on the top-level wire from FB to INN.
.include cells/saddle_watch.spice

VDD   vdd    0 {vdd}
VEN   en_drv 0 {vdd}
REN   en_drv en 1k
VSENS emf    0 {vsens}

*------------------------------------------------------------
* Channel with the loop opened
*------------------------------------------------------------
XBIAS vdd 0 en iamp icmph icmpl iwin                 sw_bias
XAMP  vdd 0 en vin inn fb cset aout iamp             sw_amp
XWIN  vdd 0 en iwin vh vctr vl                       sw_window
XCMPH vdd 0 en cin vh icmph 0 0 0 0 outh             sw_cmp
XCMPL vdd 0 en vl cin icmpl 0 0 0 0 outl             sw_cmp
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
.endc
.end
