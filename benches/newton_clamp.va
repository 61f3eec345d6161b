// ----------------------------------------------------------------
// newton_clamp.va  bounds Newton's iterates on high-impedance nodes
// ----------------------------------------------------------------
// Simulation aid, not a device of the channel. The kit's PSP models,
// loaded through OSDI, have no voltage limiting, so a Newton step across a
// comparator's latch flip throws its tail and second-stage nodes to
// hundreds of volts, the iterate turns to NaN, and ngspice retries every
// shorter step from that iterate. The clamp carries no current between
// vlo and vhi, which hold every node of a solution: the wells' and
// substrate's junctions keep a node within about 0.7 V of the rails. Outside
// it, it is a conductance g toward the band. It acts only in the transient's
// time steps ($abstime above 0), not in an operating point: there its kink
// from no conductance to 1 kS made gmin and source stepping fail at fast_hot.
`include "disciplines.vams"

module newton_clamp(a);
    inout a;
    electrical a;
    parameter real vhi = 4.6 from (-inf:inf);    // above the highest supply, 3.6 V, by 1 V
    parameter real vlo = -1.0 from (-inf:vhi);   // below VSS by 1 V
    parameter real g = 1e3 from (0:inf);         // outweighs every device at a node thrown far out
    analog begin
        if ($abstime > 0.0 && V(a) > vhi)
            I(a) <+ g * (V(a) - vhi);
        else if ($abstime > 0.0 && V(a) < vlo)
            I(a) <+ g * (V(a) - vlo);
        else
            I(a) <+ 0.0;
    end
endmodule
