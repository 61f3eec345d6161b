* newton_pair.inc
*------------------------------------------------------------
* Newton clamps on the comparators XCMPH and XCMPL of a deck
* that places the blocks itself (see newton.inc)
*------------------------------------------------------------
.include newton.inc

XNH xcmph.tail xcmph.left xcmph.right xcmph.stage2
+ xcmph.trim0 xcmph.trim1 xcmph.trim2 xcmph.trim3
+ xcmph.t0b xcmph.t1b xcmph.t2b xcmph.t3b xcmph.disable
+ xcmph.ready xcmph.ready_b xcmph.armed xcmph.hold xcmph.stack
+ xcmph.stack2
+ icmph outh newton_cmp
XNL xcmpl.tail xcmpl.left xcmpl.right xcmpl.stage2
+ xcmpl.trim0 xcmpl.trim1 xcmpl.trim2 xcmpl.trim3
+ xcmpl.t0b xcmpl.t1b xcmpl.t2b xcmpl.t3b xcmpl.disable
+ xcmpl.ready xcmpl.ready_b xcmpl.armed xcmpl.hold xcmpl.stack
+ xcmpl.stack2
+ icmpl outl newton_cmp
