input-referred noise of the channel amplifier, 0.15 to 12 Hz
*------------------------------------------------------------
* noise.sp  .noise estimate with the 100 kOhm source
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
VSENS emf    0 dc {vsens} ac 1

.control
noise v(aout) VSENS dec 40 0.15 12 1
setplot noise2
let vn_in_uv = inoise_total * 1e6
echo "vn_in_uv = $&vn_in_uv"
.endc
.end
