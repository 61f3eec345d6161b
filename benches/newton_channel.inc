* newton_channel.inc
*------------------------------------------------------------
* Newton clamps on both comparators of the macro X1 and on
* the benches' output loads (see newton.inc)
*------------------------------------------------------------
.include newton.inc

XNH x1.xcmph.tail x1.xcmph.left x1.xcmph.right x1.xcmph.stage2
+ x1.xcmph.trim0 x1.xcmph.trim1 x1.xcmph.trim2 x1.xcmph.trim3
+ x1.xcmph.t0b x1.xcmph.t1b x1.xcmph.t2b x1.xcmph.t3b x1.xcmph.disable
+ x1.xcmph.ready x1.xcmph.ready_b x1.xcmph.armed x1.xcmph.hold x1.xcmph.stack
+ x1.xcmph.stack2
+ x1.icmph outh newton_cmp
XNL x1.xcmpl.tail x1.xcmpl.left x1.xcmpl.right x1.xcmpl.stage2
+ x1.xcmpl.trim0 x1.xcmpl.trim1 x1.xcmpl.trim2 x1.xcmpl.trim3
+ x1.xcmpl.t0b x1.xcmpl.t1b x1.xcmpl.t2b x1.xcmpl.t3b x1.xcmpl.disable
+ x1.xcmpl.ready x1.xcmpl.ready_b x1.xcmpl.armed x1.xcmpl.hold x1.xcmpl.stack
+ x1.xcmpl.stack2
+ x1.icmpl outl newton_cmp
NLOADH outh_b newton_clamp_mod
NLOADL outl_b newton_clamp_mod

