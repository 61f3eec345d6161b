* channel.inc
*------------------------------------------------------------
* macro, static pins and output loads for the benches
*------------------------------------------------------------
* The deck supplies VDD (node vdd), EN (node en_drv) and SETTLE
* (node settle_drv), and includes board.inc or a network of its own.

.param th_code = 0
.param tl_code = 0

*------------------------------------------------------------
* Macro
*------------------------------------------------------------
X1 vdd 0 en settle vin cset aout cin vctr th3 th2 th1 th0 tl3 tl2 tl1 tl0 outh outl
+ saddle_watch

* The string's operating point can fail on a mismatch draw, so the
* centre starts near the foot's gate-source voltage.
.nodeset v(vctr)=0.45 v(cin)=0.45

*------------------------------------------------------------
* Static pins through 1 kOhm
*------------------------------------------------------------
REN  en_drv en 1k
RSET settle_drv settle 1k

.include pins.inc

*------------------------------------------------------------
* Output loads, next-stage inverter and 50 fF
*------------------------------------------------------------
VDDL vddl 0 {vdd}
XLHP outh_b outh vddl vddl sg13_hv_pmos w=0.6u l=0.45u
XLHN outh_b outh 0    0    sg13_hv_nmos w=0.3u l=0.45u
XLLP outl_b outl vddl vddl sg13_hv_pmos w=0.6u l=0.45u
XLLN outl_b outl 0    0    sg13_hv_nmos w=0.3u l=0.45u
CLH  outh 0 50f
CLL  outl 0 50f
