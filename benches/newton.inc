* newton.inc
*------------------------------------------------------------
* Newton clamps on every node of a transistor comparator
*------------------------------------------------------------
* Simulation aid (benches/newton_clamp.va, built by make model),
* not part of the macro. The kit's PSP models have no voltage
* limiting, so a Newton step across a latch flip threw TAIL and
* STAGE2 to hundreds of volts, the iterate turned to NaN, and
* every shorter retry started from it ("timestep too small").
* A clamp carries no current from -1 V to 4.6 V.

.param newton_vhi = 4.6  newton_vlo = -1.0  newton_g = 1e3
.csparam newton_vhi = {newton_vhi}
.csparam newton_vlo = {newton_vlo}
.csparam newton_g = {newton_g}
.model newton_clamp_mod newton_clamp vhi={newton_vhi} vlo={newton_vlo} g={newton_g}

.subckt newton_cmp tail left right stage2 trim0 trim1 trim2 trim3
+ t0b t1b t2b t3b disable ready ready_b armed hold stack stack2 ibias out
Ntail    tail    newton_clamp_mod
Nleft    left    newton_clamp_mod
Nright   right   newton_clamp_mod
Nstage2  stage2  newton_clamp_mod
Ntrim0   trim0   newton_clamp_mod
Ntrim1   trim1   newton_clamp_mod
Ntrim2   trim2   newton_clamp_mod
Ntrim3   trim3   newton_clamp_mod
Nt0b     t0b     newton_clamp_mod
Nt1b     t1b     newton_clamp_mod
Nt2b     t2b     newton_clamp_mod
Nt3b     t3b     newton_clamp_mod
Ndisable disable newton_clamp_mod
Nready   ready   newton_clamp_mod
Nreadyb  ready_b newton_clamp_mod
Narmed   armed   newton_clamp_mod
Nhold    hold    newton_clamp_mod
Nstack   stack   newton_clamp_mod
Nstack2  stack2  newton_clamp_mod
Nibias   ibias   newton_clamp_mod
Nout     out     newton_clamp_mod
.ends newton_cmp
