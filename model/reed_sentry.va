// reed-sentry behavioural model: the macro's pins and threshold behaviour as equations.
// Each comparator holds its state on a node of its own, so its hysteresis and the
// deglitch are continuous (no cross, timer or transition, which OpenVAF gets wrong).
// The trim search is logic (rtl/trim_sar.sv) and is not modelled: TRIM always sets
// the code, TCLK is ignored and TCODE reads 00000.

`include "constants.vams"
`include "disciplines.vams"

module reed_sentry(AVDD33, DVDD12, VSS, PD, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, TM, TCLK,
                   TCODE4, TCODE3, TCODE2, TCODE1, TCODE0, RSTN, BOD33, BOD12);
    inout AVDD33, DVDD12, VSS, PD, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, TM, TCLK;
    inout TCODE4, TCODE3, TCODE2, TCODE1, TCODE0, RSTN, BOD33, BOD12;
    electrical AVDD33, DVDD12, VSS, PD, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, TM, TCLK;
    electrical TCODE4, TCODE3, TCODE2, TCODE1, TCODE0, RSTN, BOD33, BOD12;

    // state nodes: comparator integrators and decisions, deglitch integrators and their triggers, start-up hold
    electrical decide33, decide12, good33, good12, count33, count12, flag33, flag12, hold_timer;

    // bandgap, VBG = vbg27 + tc1 dT + tc2 dT^2 with dT from 27 C
    parameter real vbg27 = 1.06;
    parameter real vbg_tc1 = 0.0;
    parameter real vbg_tc2 = 0.0;

    // trim ladder, VREF/VBG = ladder_mid + ladder_slope (code - 15.5)
    parameter real ladder_mid = 0.5;
    parameter real ladder_slope = 0.00167;

    // divider tap ratios (tap/rail) on the falling and rising taps
    parameter real tap33_fall = 0.1828;
    parameter real tap33_rise = 0.1791;
    parameter real tap12_fall = 0.507;
    parameter real tap12_rise = 0.503;

    // comparator: input offset, and the integration rate of its decision per volt of overdrive
    parameter real cmp_offset = 0.0;
    parameter real cmp_gain = 1.7e8 from (0:inf);
    parameter real cmp_width = 1e-6 from (0:inf);

    // deglitch: time to report a rail good and time to report it bad
    parameter real deglitch_rise = 4e-6 from (0:inf);
    parameter real deglitch_fall = 3e-6 from (0:inf);

    // start-up: clamp release level and hold time after release or PD falling
    parameter real clamp_release = 1.4;
    parameter real hold_time = 10e-6 from (0:inf);

    // supply currents
    parameter real iq33_active = 10e-6;
    parameter real iq12_active = 1e-6;
    parameter real iq33_down = 2e-9;
    parameter real iq12_down = 1e-9;

    // outputs
    parameter real out_resistance = 1e3 from (0:inf);

    // smoothing widths of the logic decisions
    parameter real logic_width = 0.02;
    parameter real state_width = 0.01;
    parameter real trigger_tau = 20e-9 from (0:inf);

    real dvdd, half, dvdd_up, pd, tm, code, enabled, ready;
    real vbg, vref, dtemp;
    real tap33, tap12, drive33, drive12;
    real up33, up12, rate_up, rate_down;
    real good33_out, good12_out, rstn, bod33, bod12;

    analog function real step_of;
        input x, width;
        real x, width;
        step_of = 0.5 * (1 + tanh(x / width));
    endfunction

    analog begin
        // DVDD12-side inputs
        dvdd = V(DVDD12, VSS);
        half = 0.5 * dvdd;
        dvdd_up = step_of(dvdd - 0.5, 0.05);
        pd = 1 - (1 - step_of(V(PD, VSS) - half, logic_width)) * dvdd_up;
        tm = step_of(V(TM, VSS) - half, logic_width) * dvdd_up;
        code = 16 * step_of(V(TRIM4, VSS) - half, logic_width)
             + 8 * step_of(V(TRIM3, VSS) - half, logic_width)
             + 4 * step_of(V(TRIM2, VSS) - half, logic_width)
             + 2 * step_of(V(TRIM1, VSS) - half, logic_width)
             + step_of(V(TRIM0, VSS) - half, logic_width);

        // clamp and power-down
        enabled = step_of(V(AVDD33, VSS) - clamp_release, logic_width) * (1 - pd);

        // reference
        dtemp = $temperature - 300.15;
        vbg = vbg27 + vbg_tc1 * dtemp + vbg_tc2 * dtemp * dtemp;
        vref = vbg * (ladder_mid + ladder_slope * (code - 15.5));

        // start-up hold: a timer that runs once the clamp lets go with PD low, and empties at once otherwise
        I(hold_timer, VSS) <+ ddt(V(hold_timer, VSS));
        I(hold_timer, VSS) <+ -enabled * step_of(0.98 - V(hold_timer, VSS), state_width) * 0.68 / hold_time;
        I(hold_timer, VSS) <+ (1 - enabled) * V(hold_timer, VSS) / 100e-9;
        ready = step_of(V(hold_timer, VSS) - 0.7, state_width);

        // comparators: the tap follows the decision, except that TM holds the falling tap
        tap33 = V(AVDD33, VSS) * (tap33_rise + (tap33_fall - tap33_rise) * (1 - (1 - tm) * (1 - V(good33, VSS))));
        tap12 = V(DVDD12, VSS) * (tap12_rise + (tap12_fall - tap12_rise) * (1 - (1 - tm) * (1 - V(good12, VSS))));
        // Each decision integrates its overdrive between soft stops at -1 and +1, so a
        // ramp through the threshold is answered after sqrt(2 / (cmp_gain * slope)).
        // Until the hold lets go the decision is driven to "bad".
        drive33 = cmp_gain * (tap33 - vref - cmp_offset);
        drive12 = cmp_gain * (tap12 - vref - cmp_offset);
        I(decide33, VSS) <+ ddt(V(decide33, VSS));
        I(decide33, VSS) <+ -ready * drive33 * (step_of(drive33, cmp_width) * step_of(0.98 - V(decide33, VSS), state_width)
                                             + (1 - step_of(drive33, cmp_width)) * step_of(V(decide33, VSS) + 0.98, state_width));
        I(decide33, VSS) <+ (1 - ready) * (V(decide33, VSS) + 1) / 100e-9;
        I(decide12, VSS) <+ ddt(V(decide12, VSS));
        I(decide12, VSS) <+ -ready * drive12 * (step_of(drive12, cmp_width) * step_of(0.98 - V(decide12, VSS), state_width)
                                             + (1 - step_of(drive12, cmp_width)) * step_of(V(decide12, VSS) + 0.98, state_width));
        I(decide12, VSS) <+ (1 - ready) * (V(decide12, VSS) + 1) / 100e-9;
        I(good33, VSS) <+ trigger_tau * ddt(V(good33, VSS)) + V(good33, VSS) - step_of(V(decide33, VSS), state_width);
        I(good12, VSS) <+ trigger_tau * ddt(V(good12, VSS)) + V(good12, VSS) - step_of(V(decide12, VSS), state_width);

        // deglitch: integrate up while good and down while bad, between soft stops at 0.02 and 0.98
        rate_up = 0.68 / deglitch_rise;
        rate_down = 0.68 / deglitch_fall;
        up33 = step_of(V(good33, VSS) - 0.5, state_width);
        up12 = step_of(V(good12, VSS) - 0.5, state_width);
        I(count33, VSS) <+ ddt(V(count33, VSS));
        I(count33, VSS) <+ -up33 * rate_up * step_of(0.98 - V(count33, VSS), state_width);
        I(count33, VSS) <+ (1 - up33) * rate_down * step_of(V(count33, VSS) - 0.02, state_width);
        I(count12, VSS) <+ ddt(V(count12, VSS));
        I(count12, VSS) <+ -up12 * rate_up * step_of(0.98 - V(count12, VSS), state_width);
        I(count12, VSS) <+ (1 - up12) * rate_down * step_of(V(count12, VSS) - 0.02, state_width);

        // Schmitt triggers after the integrators, trip points 0.7 up and 0.3 down
        I(flag33, VSS) <+ trigger_tau * ddt(V(flag33, VSS)) + V(flag33, VSS)
                          - step_of(V(count33, VSS) - 0.7 + 0.4 * V(flag33, VSS), state_width);
        I(flag12, VSS) <+ trigger_tau * ddt(V(flag12, VSS)) + V(flag12, VSS)
                          - step_of(V(count12, VSS) - 0.7 + 0.4 * V(flag12, VSS), state_width);

        // outputs in the DVDD12 domain, asserted unless the macro runs and reports the rail good
        good33_out = V(flag33, VSS) * ready * (1 - pd);
        good12_out = V(flag12, VSS) * ready * (1 - pd);
        rstn = dvdd * good33_out * good12_out;
        bod33 = dvdd * (1 - good33_out);
        bod12 = dvdd * (1 - good12_out);
        I(RSTN, VSS) <+ (V(RSTN, VSS) - rstn) / out_resistance;
        I(BOD33, VSS) <+ (V(BOD33, VSS) - bod33) / out_resistance;
        I(BOD12, VSS) <+ (V(BOD12, VSS) - bod12) / out_resistance;
        I(TCODE4, VSS) <+ V(TCODE4, VSS) / out_resistance;
        I(TCODE3, VSS) <+ V(TCODE3, VSS) / out_resistance;
        I(TCODE2, VSS) <+ V(TCODE2, VSS) / out_resistance;
        I(TCODE1, VSS) <+ V(TCODE1, VSS) / out_resistance;
        I(TCODE0, VSS) <+ V(TCODE0, VSS) / out_resistance;

        // supplies, active or power-down, falling to zero with the rail
        I(AVDD33, VSS) <+ tanh(V(AVDD33, VSS) / 0.1) * (iq33_down + (iq33_active - iq33_down) * enabled);
        I(DVDD12, VSS) <+ tanh(dvdd / 0.1) * (iq12_down + (iq12_active - iq12_down) * enabled);
    end
endmodule
