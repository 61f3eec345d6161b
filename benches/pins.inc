* pins.inc
*------------------------------------------------------------
* trim words through 1 kOhm, from th_code and tl_code
*------------------------------------------------------------
.param th_word = {th_code + 16 * (th_code < 0 ? 1 : 0)}
.param tl_word = {tl_code + 16 * (tl_code < 0 ? 1 : 0)}
VTH3 th3_drv 0 {vdd * floor(th_word / 8)}
VTH2 th2_drv 0 {vdd * (floor(th_word / 4) - 2 * floor(th_word / 8))}
VTH1 th1_drv 0 {vdd * (floor(th_word / 2) - 2 * floor(th_word / 4))}
VTH0 th0_drv 0 {vdd * (th_word - 2 * floor(th_word / 2))}
VTL3 tl3_drv 0 {vdd * floor(tl_word / 8)}
VTL2 tl2_drv 0 {vdd * (floor(tl_word / 4) - 2 * floor(tl_word / 8))}
VTL1 tl1_drv 0 {vdd * (floor(tl_word / 2) - 2 * floor(tl_word / 4))}
VTL0 tl0_drv 0 {vdd * (tl_word - 2 * floor(tl_word / 2))}
RTH3 th3_drv th3 1k
RTH2 th2_drv th2 1k
RTH1 th1_drv th1 1k
RTH0 th0_drv th0 1k
RTL3 tl3_drv tl3 1k
RTL2 tl2_drv tl2 1k
RTL1 tl1_drv tl1 1k
RTL0 tl0_drv tl0 1k
