loop gain of the drawn amplifier, fed by the bias reference
*------------------------------------------------------------
* amp_loop.sp  loop broken between FB and INN
*------------------------------------------------------------
* The bias reference's other legs feed the diode loads that the
* comparators and the window present.

VDD   vdd    0 {vdd}
VEN   en_drv 0 {vdd}
REN   en_drv en 1k
VSENS emf    0 {vsens}

*------------------------------------------------------------
* Bias and its loads
*------------------------------------------------------------
XBIAS vdd 0 en iamp icmph icmpl iwin sw_bias
XLH   icmph icmph vdd vdd sg13_hv_pmos w=2u l=20u
XLL   icmpl icmpl vdd vdd sg13_hv_pmos w=2u l=20u
XLW   iwin  iwin  vdd vdd sg13_hv_pmos w=2u l=20u

*------------------------------------------------------------
* Amplifier with the loop opened
*------------------------------------------------------------
XAMP  vdd 0 en 0 vin inn fb cset aout iamp sw_amp
VINJ  inn fb dc 0 ac 1

* The board's C2 and R3 go to VCTR, held here at the window's level.
.include benches/board.inc
VCTR  vctr 0 0.48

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
