quiescent supply current of the channel, EN high, no pulse
*------------------------------------------------------------
* quiescent.sp  idle current from a transient
*------------------------------------------------------------
.include cells/saddle_watch.spice
.include benches/channel.inc
.include benches/newton_channel.inc
.include benches/nodesets.inc
.include benches/board.inc

.param vsens = 0.6

VDD   vdd    0 {vdd}
VEN   en_drv 0 {vdd}
VSET  settle_drv 0 0
VSENS emf    0 {vsens}

.control
save i(VDD)
tran 100u 40m
meas tran idd_avg avg i(VDD) from=20m to=40m
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
