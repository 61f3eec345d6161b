closed-loop gain of the channel amplifier, sensor EMF to AOUT
*------------------------------------------------------------
* closed_loop.sp  gain at 1 Hz and upper corner
*------------------------------------------------------------
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/newton_channel.inc
.include benches/nodesets.inc
.include benches/board.inc

VDD   vdd    0 {vdd}
VEN   en_drv 0 {vdd}
VSET  settle_drv 0 0
VSENS emf    0 dc {vsens} ac 1

.control
ac dec 40 0.1 100k
let gain_db = vdb(aout)
meas ac gain_1hz_db find gain_db at=1
let edge_db = gain_1hz_db - 3
meas ac f3db_hi_hz when gain_db=edge_db fall=last
.endc
.end
