* nodesets.inc
*------------------------------------------------------------
* starting levels for the operating point of the macro X1
*------------------------------------------------------------
* Included by the channel decks after newton_channel.inc, and by the
* threshold bench for a die's first operating point only. Every later
* point of a die starts from the one before it.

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
