// ----------------------------------------------------------------
// saddle_watch.va  behavioural model of the detection channel
// ----------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module saddle_watch(VDD, VSS, EN, SETTLE, VIN, CSET, AOUT, CIN, VCTR,
                    TH3, TH2, TH1, TH0, TL3, TL2, TL1, TL0, OUTH, OUTL);

    inout VDD, VSS, EN, SETTLE, VIN, CSET, AOUT, CIN, VCTR;
    inout TH3, TH2, TH1, TH0, TL3, TL2, TL1, TL0, OUTH, OUTL;
    electrical VDD, VSS, EN, SETTLE, VIN, CSET, AOUT, CIN, VCTR;
    electrical TH3, TH2, TH1, TH0, TL3, TL2, TL1, TL0, OUTH, OUTL;

    // Internal state nodes. Except FB, each holds a plain number, not a
    // potential: STAGE1 and STAGE2 are output levels above VSS in volts,
    // LATCH_H and LATCH_L run from -1 (output low) to +1 (output high).
    electrical FB, STAGE1, STAGE2, LATCH_H, LATCH_L;

    // ------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------
    // amplifier
    parameter real dc_gain      = 7.0e4   from (1:inf);    // V/V
    parameter real gbw          = 104e3   from (0:inf);    // Hz
    parameter real second_pole  = 19e3    from (0:inf);    // Hz
    parameter real slew_rate    = 40e3    from (0:inf);    // V/s
    parameter real r1           = 100e3   from (0:inf);    // Ohm, FB to CSET
    parameter real r2           = 14.4e6  from (0:inf);    // Ohm, AOUT to FB
    parameter real c_in         = 0.2e-12 from [0:inf);    // F
    parameter real r_out        = 10e3    from (0:inf);    // Ohm
    parameter real out_low      = 0.05    from [0:inf);    // V above VSS
    parameter real out_headroom = 0.05    from [0:inf);    // V below VDD
    parameter real limit_knee   = 0.01    from (0:inf);    // V

    // window
    parameter real i_string     = 100e-9  from [0:inf);    // A
    parameter real r_unit       = 104e3   from [0:inf);    // Ohm
    parameter real string_units = 3       from [0:inf);
    parameter real v_centre     = 0.485   from [0:inf);    // V above VSS
    parameter real r_centre     = 0.36e6  from (0:inf);    // Ohm

    // comparators, input-referred at CIN
    parameter real offset_h     = 0.5e-3;                  // V
    parameter real offset_l     = 0.5e-3;                  // V
    parameter real hyst_h       = 9.8e-3  from (0:inf);    // V, full width
    parameter real hyst_l       = 9.8e-3  from (0:inf);    // V, full width
    parameter real lsb_h        = 1.6e-3;                  // V, nUT / trim_units, the step at code 0
    parameter real lsb_l        = 1.6e-3;                  // V, nUT / trim_units, the step at code 0
    parameter real trim_units   = 20      from (0:inf);    // pair width over one trim unit
    parameter real tau_latch    = 60e-6   from (0:inf);    // s
    parameter real latch_gain   = 20      from (1:inf);
    parameter real r_drive      = 10e3    from (0:inf);    // Ohm

    // enable, trim pins and supply
    parameter real v_logic      = 0.1     from (0:inf);    // V, width of the pin thresholds
    parameter real v_supply_on  = 1.5     from [0:inf);    // V
    parameter real r_off        = 1e12    from (0:inf);    // Ohm, AOUT and VCTR while disabled
    parameter real i_quiescent  = 0.82e-6 from [0:inf);    // A

    // warm-up switches
    parameter real r_settle_amp = 100e3   from (0:inf);    // Ohm, AOUT to CSET
    parameter real r_settle_win = 20e3    from (0:inf);    // Ohm, CIN to VCTR

    // EN low divides the amplifier's state rates by a million, so C1, C2
    // and the loop keep their charge without a singular operating point.
    localparam real hold_floor = 1e-6;

    real vdd, mid, enable, hold, settle;
    real tau1, tau2, v_slew, clamp_gain, v_diff, v_high, drive, clamp;
    real step, units_h, units_l, trim_h, trim_l, x_h, x_l;
    real fold, feedback_h, feedback_l, gain_h, gain_l;

    // Smooth max(x, 0) of width w, written so that exp() never overflows
    analog function real softplus;
        input x, w;
        real x, w;
        begin
            if (x > 0)
                softplus = x + w * ln(1 + exp(-x / w));
            else
                softplus = w * ln(1 + exp(x / w));
        end
    endfunction

    // Smooth step from 0 to 1 as v passes level
    analog function real is_high;
        input v, level, width;
        real v, level, width;
        begin
            is_high = 0.5 * (1 + tanh((v - level) / width));
        end
    endfunction

    analog begin

        // ------------------------------------------------------------
        // Supply and enable
        // ------------------------------------------------------------
        // EN driven from its own source stays high through a supply dip, so
        // the channel also needs VDD above v_supply_on. Without this the model
        // pulled AOUT to VSS during a brown-out and OUTL fired on the return.
        vdd    = V(VDD, VSS);
        mid    = 0.5 * vdd;
        enable = is_high(V(EN, VSS), mid, v_logic) * is_high(vdd, v_supply_on, v_logic);
        hold   = enable + hold_floor * (1 - enable);
        settle = enable * is_high(V(SETTLE, VSS), mid, v_logic);

        I(VDD, VSS) <+ enable * i_quiescent;

        // ------------------------------------------------------------
        // Amplifier
        // ------------------------------------------------------------
        // input and feedback divider
        I(VIN, VSS) <+ ddt(c_in * V(VIN, VSS));
        // EN low opens R2 at AOUT, so C1, R1 and R2 float
        I(AOUT, FB) <+ hold * V(AOUT, FB) / r2;
        I(FB, CSET) <+ V(FB, CSET) / r1;

        // first stage: dominant pole at gbw / dc_gain, slew limit
        // The input stage saturates as a tanh at v_slew, so its largest
        // drive divided by tau1 is exactly the slew rate.
        tau1   = dc_gain / (`M_TWO_PI * gbw);
        v_slew = slew_rate / (`M_TWO_PI * gbw);
        v_diff = V(VIN, FB);
        drive  = dc_gain * v_slew * tanh(v_diff / v_slew);

        // soft output limits on the first stage
        // The clamp is applied to the dominant-pole state, not only to the
        // output, so the stage cannot wind up while the output is limited.
        // One knee past a limit the clamp matches the largest drive.
        v_high     = vdd - out_headroom;
        clamp_gain = dc_gain * v_slew / limit_knee;
        clamp      = clamp_gain * (softplus(V(STAGE1) - v_high, limit_knee)
                                   - softplus(out_low - V(STAGE1), limit_knee));

        I(STAGE1) <+ ddt(tau1 * V(STAGE1));
        I(STAGE1) <+ hold * (V(STAGE1) - drive + clamp);

        // second pole
        tau2 = 1 / (`M_TWO_PI * second_pole);

        I(STAGE2) <+ ddt(tau2 * V(STAGE2));
        I(STAGE2) <+ hold * (V(STAGE2) - V(STAGE1));

        // output, open while disabled
        I(AOUT, VSS) <+ enable * (V(AOUT, VSS) - V(STAGE2)) / r_out;
        I(AOUT, VSS) <+ V(AOUT, VSS) / r_off;

        // warm-up: AOUT tied to CSET
        I(AOUT, CSET) <+ settle * V(AOUT, CSET) / r_settle_amp;

        // ------------------------------------------------------------
        // Window
        // ------------------------------------------------------------
        // VH = VCTR + step and VL = VCTR - step
        step = string_units * i_string * r_unit;

        I(VCTR, VSS) <+ enable * (V(VCTR, VSS) - v_centre) / r_centre;
        I(VCTR, VSS) <+ V(VCTR, VSS) / r_off;

        // warm-up: CIN tied to VCTR
        I(CIN, VCTR) <+ settle * V(CIN, VCTR) / r_settle_win;

        // ------------------------------------------------------------
        // Trim
        // ------------------------------------------------------------
        // two's complement, -8 to +7: bits 0 to 2 add units beside the INP
        // device, bit 3 adds eight beside the INN device, each 1/trim_units of it
        units_h = 4 * is_high(V(TH2, VSS), mid, v_logic) + 2 * is_high(V(TH1, VSS), mid, v_logic)
                +     is_high(V(TH0, VSS), mid, v_logic);
        units_l = 4 * is_high(V(TL2, VSS), mid, v_logic) + 2 * is_high(V(TL1, VSS), mid, v_logic)
                +     is_high(V(TL0, VSS), mid, v_logic);
        trim_h = trim_units * lsb_h * ln((trim_units + units_h) / (trim_units + 8 * is_high(V(TH3, VSS), mid, v_logic)));
        trim_l = trim_units * lsb_l * ln((trim_units + units_l) / (trim_units + 8 * is_high(V(TL3, VSS), mid, v_logic)));

        // ------------------------------------------------------------
        // Comparators
        // ------------------------------------------------------------
        // tau_latch * ds/dt = tanh(g * (x + k * s)) - s
        // Rest points x = atanh(s) / g - k * s fold where g * k * (1 - s^2) = 1.
        // With m = g * k = latch_gain and f = sqrt(1 - 1/m), the state flips
        // at x = +-k * (f - atanh(f) / m), so k = hyst / (2 * (f - atanh(f) / m)).
        fold       = sqrt(1 - 1 / latch_gain);
        feedback_h = hyst_h / (2 * (fold - atanh(fold) / latch_gain));
        feedback_l = hyst_l / (2 * (fold - atanh(fold) / latch_gain));
        gain_h     = latch_gain / feedback_h;
        gain_l     = latch_gain / feedback_l;

        // x > 0 past the centre of each hysteresis loop
        // A positive code moves both thresholds away from VCTR.
        x_h =  V(CIN, VCTR) - step - offset_h - trim_h;
        x_l = -V(CIN, VCTR) - step - offset_l - trim_l;

        I(LATCH_H) <+ ddt(tau_latch * V(LATCH_H));
        I(LATCH_H) <+ V(LATCH_H) - tanh(gain_h * (x_h + feedback_h * V(LATCH_H)));
        I(LATCH_L) <+ ddt(tau_latch * V(LATCH_L));
        I(LATCH_L) <+ V(LATCH_L) - tanh(gain_l * (x_l + feedback_l * V(LATCH_L)));

        // outputs, low while disabled or in the warm-up
        I(OUTH, VSS) <+ (V(OUTH, VSS) - (enable - settle) * 0.5 * (1 + V(LATCH_H)) * vdd) / r_drive;
        I(OUTL, VSS) <+ (V(OUTL, VSS) - (enable - settle) * 0.5 * (1 + V(LATCH_L)) * vdd) / r_drive;
    end

endmodule
