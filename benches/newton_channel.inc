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

* The first stage's output starts near the output NMOS's gate voltage, and
* the warm-up gates of the amplifier and the window start in their state for
* EN high and SETTLE low. Without them the channel on its extractions failed
* gmin and source stepping at slow_cold, sensor 0.6 V, and ngspice's
* transient fallback left AOUT at VDD.
.nodeset v(x1.xamp.v1)=0.6 v(x1.xamp.set)=0 v(x1.xamp.setb)={vdd}
.nodeset v(x1.xwin.set)=0 v(x1.xwin.setb)={vdd}

* The bias reference has a dead state, so its core, reference string, legs
* and start-up stack start near their live levels. A threshold run's first
* operating point (slow_cold draw 3, the trim condition) failed gmin and
* source stepping and its transient restart without them.
.nodeset v(x1.xbias.pg)={vdd-0.9} v(x1.xbias.ng)=0.55 v(x1.xbias.n2)=0.8 v(x1.xbias.vres)=0.05
.nodeset v(x1.xbias.nr)=0.75 v(x1.xbias.vcn)=1.5 v(x1.xbias.y)={vdd} v(x1.xbias.x)=0 v(x1.xbias.enb)=0
.nodeset v(x1.xbias.xp)={vdd} v(x1.xbias.st0)={vdd-0.8} v(x1.xbias.st1)=1.4 v(x1.xbias.st2)=0.8
.nodeset v(x1.xbias.st3)=0.35 v(x1.xbias.da)=0.75 v(x1.xbias.db)=0.75 v(x1.xbias.dc)=0.75 v(x1.xbias.dd)=0.75
.nodeset v(x1.xbias.res1)=0.0475 v(x1.xbias.res2)=0.045 v(x1.xbias.res3)=0.0425 v(x1.xbias.res4)=0.04
.nodeset v(x1.xbias.res5)=0.0375 v(x1.xbias.res6)=0.035 v(x1.xbias.res7)=0.0325 v(x1.xbias.res8)=0.03
.nodeset v(x1.xbias.res9)=0.0275 v(x1.xbias.res10)=0.025 v(x1.xbias.res11)=0.0225 v(x1.xbias.res12)=0.02
.nodeset v(x1.xbias.res13)=0.0175 v(x1.xbias.res14)=0.015 v(x1.xbias.res15)=0.0125 v(x1.xbias.res16)=0.01
.nodeset v(x1.xbias.res17)=0.0075 v(x1.xbias.res18)=0.005 v(x1.xbias.res19)=0.0025
