// ==========================================================================================
// daub.va  behavioural model of the DAUB compliance monitor
// ==========================================================================================
`include "disciplines.vams"
`include "constants.vams"

// Every state is an internal node whose voltage is the state itself, on a capacitance of
// state_cap, so that state_cap dV/dt = state_cap (target - V) / tau.
`define STATE(node, tau, target) \
    I(node) <+ state_cap * (V(node) - (target)) / (tau); \
    I(node) <+ ddt(state_cap * V(node));

module daub(vrail, vdd, vdd_por, vss, vref, vbn, vfb, atest, en, test,
            code0, code1, code2, code3, flag, por_n);
    inout electrical vrail, vdd, vdd_por, vss, vref, vbn, vfb, atest, en, test;
    inout electrical code0, code1, code2, code3, flag, por_n;
    electrical por, rail, ready, blank, wind, integ, ok, armed, decide, flagged;

    // ---- trip point ----
    (* type="instance" *) parameter real lad_offset   = 0.0     from [-0.2:0.2];   // V
    (* type="instance" *) parameter real lad_gain     = 1.0     from [0.2:5];
    (* type="instance" *) parameter real cmp_offset   = 0.0     from [-0.2:0.2];   // V
    (* type="instance" *) parameter real vref_nom     = 0.6     from (0:inf);      // V
    (* type="instance" *) parameter real vrail_good   = 1.70    from [0:inf);      // V, rising
    (* type="instance" *) parameter real vrail_bad    = 1.53    from [0:inf);      // V, falling

    // ---- comparator delay against overdrive: t0 + k / |overdrive| ----
    (* type="instance" *) parameter real t0_fall      = 100e-9  from (0:inf);      // s, ok falls
    (* type="instance" *) parameter real k_fall       = 2e-9    from (0:inf);      // s V
    (* type="instance" *) parameter real t0_rise      = 500e-9  from (0:inf);      // s, ok rises
    (* type="instance" *) parameter real k_rise       = 0.2e-9  from (0:inf);      // s V
    (* type="instance" *) parameter real t0_rise_rail = 0.0     from (-inf:inf);   // s/V, t0_rise's slope
    (* type="instance" *) parameter real vrail_fit    = 3.3     from (0:inf);      // V, t0_rise's rail
    (* type="instance" *) parameter real v_sat        = 0.5     from (0:inf);      // V
    (* type="instance" *) parameter real windup       = 0.0     from [0:10];
    (* type="instance" *) parameter real tau_windup   = 100e-9  from (0:inf);      // s

    // ---- enable, ready and start-up blank ----
    (* type="instance" *) parameter real t_ready      = 400e-9  from (0:inf);      // s
    (* type="instance" *) parameter real t_blank      = 3.5e-6  from (0:inf);      // s

    // ---- deglitcher ----
    (* type="instance" *) parameter real dg_delay     = 10e-9   from (0:inf);      // s
    (* type="instance" *) parameter real tau_charge   = 50e-9   from (0:inf);      // s
    (* type="instance" *) parameter real tau_clear    = 2e-9    from (0:inf);      // s
    (* type="instance" *) parameter real th_high      = 0.73    from (0:1);        // of vdd
    (* type="instance" *) parameter real th_low       = 0.45    from (0:1);        // of vdd

    // ---- flag output stage ----
    (* type="instance" *) parameter real r_up         = 10e3    from (0:inf);      // Ohm
    (* type="instance" *) parameter real r_down       = 5e3     from (0:inf);      // Ohm

    // ---- V_fb current and vref load ----
    (* type="instance" *) parameter real ifb_ok       = 20e-9   from [0:inf);      // A
    (* type="instance" *) parameter real ifb_fail     = 110e-9  from [0:inf);      // A
    (* type="instance" *) parameter real ifb_off      = 0.01e-9 from [0:inf);      // A
    (* type="instance" *) parameter real ifb_width    = 0.02    from (0:inf);      // V
    (* type="instance" *) parameter real r_ladder     = 136e3   from (0:inf);      // Ohm

    // ---- test switch ----
    (* type="instance" *) parameter real r_switch     = 1e3     from (0:inf);      // Ohm
    (* type="instance" *) parameter real g_switch_off = 1e-12   from [0:inf);      // S

    // ---- power-on reset ----
    (* type="instance" *) parameter real v_release    = 0.91    from (0:inf);      // V
    (* type="instance" *) parameter real v_reassert   = 0.85    from (0:inf);      // V
    (* type="instance" *) parameter real tau_por      = 100e-9  from (0:inf);      // s
    (* type="instance" *) parameter real r_por        = 10e3    from (0:inf);      // Ohm

    // The integrator is held within +-1 and the timers below 1.2 by a soft limit, within
    // clamp_width of the bound, that is clamp_margin times stronger than their largest rate.
    localparam real w_logic      = 0.01;
    localparam real w_sense      = 1e-3;
    localparam real w_trip       = 1e-4;
    localparam real w_state      = 0.005;
    localparam real w_schmitt    = 0.001;
    localparam real clamp_width  = 0.002;
    localparam real clamp_margin = 200;
    localparam real tau_fast     = 1e-9;
    localparam real state_cap    = 1e-12;

    real supply, half, b0, b1, b2, b3, code, en_i, rail_good, en_cmp;
    real vtap, vtrip, overdrive, toward_ok, rate, decision, clamp, recovery, pull_ok, tau_ok;
    real ready_now, rdy, blank_now, ok_now, fail, tau_rc, set_rate, reset_rate, flag_on;
    real ifb, test_on, por_on, clamp_rate, bound;

    analog function real step;
        input x, w;
        real x, w;
        begin
            step = 0.5 * (1.0 + tanh(x / w));
        end
    endfunction

    analog function real softplus;
        input z;
        real z;
        begin
            if (z > 0.0)
                softplus = z + ln(1.0 + exp(-z));
            else
                softplus = ln(1.0 + exp(z));
        end
    endfunction

    analog begin
        supply     = V(vdd, vss);
        half       = 0.5 * supply;
        clamp_rate = clamp_margin * max(v_sat / min(k_fall, k_rise), 1.0 / min(t_ready, t_blank));

        // ---- power-on reset with release and re-assert thresholds ----
        por_on = V(por);
        `STATE(por, tau_por, step(V(vdd_por, vss) - (v_release - (v_release - v_reassert) * por_on), w_sense))
        I(vdd_por, por_n) <+ por_on * V(vdd_por, por_n) / r_por;
        I(por_n, vss)     <+ (1.0 - por_on) * V(por_n, vss) / r_por;

        // ---- enable gated by the POR and the rail ----
        en_i      = step(V(en, vss) - half, w_logic) * por_on;
        rail_good = V(rail);
        `STATE(rail, tau_fast, step(V(vrail, vss) - (vrail_good - (vrail_good - vrail_bad) * rail_good), w_sense))
        en_cmp    = en_i * rail_good;

        // ---- code ----
        b0   = step(V(code0, vss) - half, w_logic);
        b1   = step(V(code1, vss) - half, w_logic);
        b2   = step(V(code2, vss) - half, w_logic);
        b3   = step(V(code3, vss) - half, w_logic);
        code = b0 + 2.0 * b1 + 4.0 * b2 + 8.0 * b3;

        // ---- trip point ----
        vtap      = lad_offset + lad_gain * (0.150 + 0.020 * code) * V(vref, vss) / vref_nom;
        vtrip     = vtap + cmp_offset;
        overdrive = V(vfb, vss) - vtrip;

        // ---- comparator integrator ----
        // It rests at -1 (fail) or at bound (ok) and decides at 0, so a step from rest takes
        // bound k / |od|. Far above the trip the ok side winds up: bound grows to 1 + windup, and
        // follows V_fb back down within tau_windup, as the comparator's inner nodes do. The edges'
        // k are blended, not their rates, so that the fast edge does not leak into the slow one.
        toward_ok = step(overdrive, w_trip);
        rate      = v_sat * tanh(overdrive / v_sat) / (toward_ok * k_rise + (1.0 - toward_ok) * k_fall);
        decision  = V(integ);
        `STATE(wind, tau_windup, toward_ok * tanh(overdrive / v_sat))
        bound     = 1.0 + windup * V(wind);
        // Each bound holds only while the overdrive drives toward it, so a wound-up integrator keeps
        // its lead when the overdrive turns.
        clamp     = clamp_rate * clamp_width * (toward_ok * softplus((decision - bound) / clamp_width)
                                               - (1.0 - toward_ok) * softplus((-decision - 1.0) / clamp_width));
        I(integ) <+ state_cap * (-en_cmp * rate + clamp + (1.0 - en_cmp) * (decision - 1.0) / tau_fast);
        I(integ) <+ ddt(state_cap * V(integ));

        // ---- comparator output: first-order lag read at half, t0 = tau ln 2 ----
        // The rise is a recovery from the fail state that lasts longer on a higher rail.
        recovery = max(t0_rise + t0_rise_rail * (V(vrail, vss) - vrail_fit), 0.2 * t0_rise);
        pull_ok  = en_cmp * step(decision, w_state) + (1.0 - en_cmp);
        tau_ok   = (step(pull_ok - V(ok), 0.05) * recovery + step(V(ok) - pull_ok, 0.05) * t0_fall) / ln(2.0);
        `STATE(ok, tau_ok, pull_ok)
        ok_now = step(V(ok) - 0.5, w_state);

        // ---- ready timer ----
        ready_now = V(ready);
        I(ready) <+ state_cap * (-en_cmp / t_ready
                                 + clamp_rate * clamp_width * softplus((ready_now - 1.2) / clamp_width)
                                 + (1.0 - en_cmp) * ready_now / tau_fast);
        I(ready) <+ ddt(state_cap * V(ready));
        rdy = step(ready_now - 1.0, w_state);

        // ---- start-up blank: ends at ready, or after t_blank without it ----
        blank_now = V(blank);
        I(blank) <+ state_cap * (-en_i * (1.0 / t_blank + rdy / tau_fast)
                                 + clamp_rate * clamp_width * softplus((blank_now - 1.2) / clamp_width)
                                 + (1.0 - en_i) * blank_now / tau_fast);
        I(blank) <+ ddt(state_cap * V(blank));

        // ---- deglitcher: input gates, then the asymmetric RC ----
        `STATE(armed, dg_delay / ln(2.0), en_i * step(blank_now - 1.0, w_state) * (1.0 - ok_now * rdy))
        fail   = step(V(armed) - 0.5, w_state);
        tau_rc = step(fail - V(decide), 0.05) * tau_charge + step(V(decide) - fail, 0.05) * tau_clear;
        `STATE(decide, tau_rc, fail)

        // ---- deglitcher: Schmitt with hysteresis ----
        // A set-reset state: set above th_high, reset below th_low, held between, where the latch's
        // positive feedback holds it. Thresholds that move with the state itself were dropped:
        // with long time steps ngspice's Newton jumped to the other branch up to 9 ns early.
        set_rate   = step(V(decide) - th_high, w_schmitt) * (1.0 - V(flagged));
        reset_rate = step(th_low - V(decide), w_schmitt) * V(flagged);
        I(flagged) <+ state_cap * (reset_rate - set_rate) / tau_fast;
        I(flagged) <+ ddt(state_cap * V(flagged));

        // ---- flag output stage ----
        flag_on = V(flagged) * en_i;
        I(vdd, flag) <+ flag_on * V(vdd, flag) / r_up;
        I(flag, vss) <+ (1.0 - flag_on) * V(flag, vss) / r_down;

        // ---- V_fb current, fed from the rail by the sense branch ----
        // It follows V_fb, not the decision, so a decision does not kick V_fb through the sink.
        ifb = en_cmp * (ifb_ok + (ifb_fail - ifb_ok) * step(-overdrive, ifb_width)) + (1.0 - en_cmp) * ifb_off;
        I(vrail, vfb) <+ ifb * tanh(V(vrail, vfb) / 0.05);

        // ---- ladder load on vref ----
        I(vref, vss) <+ en_i * V(vref, vss) / r_ladder;

        // ---- test switch ----
        test_on = step(V(test, vss) - half, w_logic) * por_on;
        I(atest, vfb) <+ (test_on / r_switch + g_switch_off) * V(atest, vfb);
    end
endmodule
