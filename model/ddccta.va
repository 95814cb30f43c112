// ----------------------------------------------------------------------------
// ddccta.va  behavioural DDCCTA for the biquad sweeps
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module ddccta_va(yp1, yp2, yn1, yn2, x, tp, tn, op, on, ib, iset, vcm, vdd, vss);
    inout yp1, yp2, yn1, yn2, x, tp, tn, op, on, ib, iset, vcm, vdd, vss;
    electrical yp1, yp2, yn1, yn2, x, tp, tn, op, on, ib, iset, vcm, vdd, vss;
    electrical xi, gi, oi, well;

    // ------------------------------------------------------------ DDCC
    parameter real gain_yp1 = 1.0;
    parameter real gain_yp2 = 1.0;
    parameter real gain_yn1 = 1.0;
    parameter real gain_yn2 = 1.0;
    parameter real x_offset = 0.0;
    parameter real r_x      = 1e3    from (0:inf);
    parameter real f_x      = 1e6    from (0:inf);
    parameter real c_b      = 1e-12  from [0:inf);
    parameter real well_a   = 0.95   from [0:inf);
    parameter real x_swing  = 0.8    from (0:inf);

    // ------------------------------------------------------------ TA
    // The logarithms of g, of the output resistances and of the two poles,
    // and k_on itself, are quadratics in ln(Iset / i_nominal), fitted over
    // the bank's current range.
    parameter real i_nominal = 100e-9 from (0:inf);
    parameter real r_sense   = 1e6    from (0:inf);
    parameter real g_0 = -14.0;
    parameter real g_1 = 1.0;
    parameter real g_2 = 0.0;
    parameter real rop_0 = 22.0;
    parameter real rop_1 = -1.0;
    parameter real rop_2 = 0.0;
    parameter real ron_0 = 21.0;
    parameter real ron_1 = -1.0;
    parameter real ron_2 = 0.0;
    parameter real fg_0 = 13.0;
    parameter real fg_1 = 1.0;
    parameter real fg_2 = 0.0;
    parameter real fo_0 = 13.0;
    parameter real fo_1 = 1.0;
    parameter real fo_2 = 0.0;
    parameter real kon_0 = 4.0;
    parameter real kon_1 = 0.0;
    parameter real kon_2 = 0.0;
    parameter real v_linear  = 0.2    from (0:inf);
    parameter real even      = 0.0;
    parameter real c_tp      = 0.1e-12 from [0:inf);
    parameter real c_op      = 0.1e-12 from [0:inf);
    parameter real c_on      = 0.1e-12 from [0:inf);
    parameter real r_ib      = 1e6    from (0:inf);
    // op compliance: current at the rail at i_nominal and its decay length
    parameter real edge_low    = 0.0;
    parameter real v_edge_low  = 0.03  from (0:inf);
    parameter real edge_high   = 0.0;
    parameter real v_edge_high = 0.03  from (0:inf);

    real v_target, v_swing, v_ratio;
    real i_set, lg, g, k_on, r_op, r_on, f_g, f_o, v_diff, i_ta;

    analog begin
        // ------------------------------------------------------------ summing wells
        // A well follows the mean of its three inputs through equal input
        // capacitors, scaled by its capacitive divider; the x loop holds
        // well B at well A.
        // The wells are one internal node driven to that level, so each
        // input capacitor is a plain branch and its current returns to vss.
        V(well, vss) <+ V(vcm, vss) + well_a * (V(yp1, vcm) + V(yp2, vcm)) / 3.0;
        I(yp1, well) <+ c_b * ddt(V(yp1, well));
        I(yp2, well) <+ c_b * ddt(V(yp2, well));
        I(vcm, well) <+ c_b * ddt(V(vcm, well));
        I(yn1, well) <+ c_b * ddt(V(yn1, well));
        I(yn2, well) <+ c_b * ddt(V(yn2, well));
        I(x, well)   <+ c_b * ddt(V(x, well));

        // ------------------------------------------------------------ follower
        v_target = gain_yp1 * V(yp1, vcm) + gain_yp2 * V(yp2, vcm)
                 - gain_yn1 * V(yn1, vcm) - gain_yn2 * V(yn2, vcm) + x_offset;
        // x clips softly at x_swing of half the supply and is linear inside
        v_swing = max(x_swing * V(vdd, vss) / 2.0, 0.1);
        v_ratio = (v_target / v_swing) * (v_target / v_swing);
        v_ratio = v_ratio * v_ratio;
        I(xi, vss) <+ V(xi, vss) - v_target / sqrt(sqrt(sqrt(1.0 + v_ratio * v_ratio)));
        I(xi, vss) <+ ddt(V(xi, vss) / (`M_TWO_PI * f_x));
        I(x, vcm)  <+ (V(x, vcm) - V(xi, vss)) / r_x;

        // ------------------------------------------------------------ bias pins
        I(vdd, ib) <+ V(vdd, ib) / r_ib;
        I(vdd, iset) <+ V(vdd, iset) / r_sense;

        // ------------------------------------------------------------ TA
        // The fit holds from 0.1 nA to 2 uA; outside it the current is
        // clamped so that a solver guess with no bias cannot overflow.
        i_set = min(max(V(vdd, iset) / r_sense, 0.1e-9), 2e-6);
        lg    = ln(i_set / i_nominal);
        g     = exp(g_0 + g_1 * lg + g_2 * lg * lg);
        k_on  = kon_0 + kon_1 * lg + kon_2 * lg * lg;
        r_op  = exp(rop_0 + rop_1 * lg + rop_2 * lg * lg);
        r_on  = exp(ron_0 + ron_1 * lg + ron_2 * lg * lg);
        f_g   = exp(fg_0 + fg_1 * lg + fg_2 * lg * lg);
        f_o   = exp(fo_0 + fo_1 * lg + fo_2 * lg * lg);

        // Currents are carried on the internal nodes in nA per volt, so that
        // they sit well above the solver's voltage tolerance. Each pole is a
        // charge, time constant times voltage: a ddt scaled from outside
        // became an implicit equation that stopped every transient at its
        // first step.
        v_diff = V(tp, tn);
        i_ta   = g * v_linear * tanh((v_diff + even * v_diff * v_diff) / v_linear);
        I(gi, vss) <+ V(gi, vss) - 1e9 * i_ta;
        I(gi, vss) <+ ddt(V(gi, vss) / (`M_TWO_PI * f_g));
        I(oi, vss) <+ V(oi, vss) - V(gi, vss);
        I(oi, vss) <+ ddt(V(oi, vss) / (`M_TWO_PI * f_o));

        I(op, vcm) <+ -1e-9 * V(gi, vss);
        I(on, vcm) <+ 1e-9 * k_on * V(oi, vss);
        I(op, vcm) <+ V(op, vcm) / r_op;

        // op leaves its range within about 0.15 V of a rail, where the
        // output cascodes drop into triode and its quiescent current runs off
        I(op, vss) <+ (i_set / i_nominal) * (edge_high * limexp(-V(vdd, op) / v_edge_high)
                                           - edge_low * limexp(-V(op, vss) / v_edge_low));
        I(on, vcm) <+ V(on, vcm) / r_on;
        I(op, vss) <+ c_op * ddt(V(op, vss));
        I(on, vss) <+ c_on * ddt(V(on, vss));
        I(tp, vss) <+ c_tp * ddt(V(tp, vss));
        I(tn, vss) <+ c_tp * ddt(V(tn, vss));
    end
endmodule
