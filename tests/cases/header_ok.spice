* ss vsens=1.0
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss_mismatch
.option seed=3 
.temp 0
.param vdd=3.0
.param vsens=1.0
