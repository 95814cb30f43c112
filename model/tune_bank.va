// ----------------------------------------------------------------------------
// tune_bank.va  behavioural mirror bank with measured leg weights
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module tune_bank_va(iref, f0, f1, f2, f3, f4, f5, q0, q1, q2, q3, q4, q5,
                    ib1, ib2, ib3, iset1, iset2, iset3, ibias, vdd, vss);
    inout iref, f0, f1, f2, f3, f4, f5, q0, q1, q2, q3, q4, q5;
    inout ib1, ib2, ib3, iset1, iset2, iset3, ibias, vdd, vss;
    electrical iref, f0, f1, f2, f3, f4, f5, q0, q1, q2, q3, q4, q5;
    electrical ib1, ib2, ib3, iset1, iset2, iset3, ibias, vdd, vss;

    // Weights of iset1 against iref: the unit that is always on and each leg.
    parameter real f_on = 0.0526;
    parameter real f_w0 = 0.0526;
    parameter real f_w1 = 0.1053;
    parameter real f_w2 = 0.2105;
    parameter real f_w3 = 0.4211;
    parameter real f_w4 = 0.8421;
    parameter real f_w5 = 1.6842;
    parameter real iset2_ratio = 1.0;
    // Weights of iset3 against iset1.
    parameter real q_on = 0.04167;
    parameter real q_w0 = 0.04167;
    parameter real q_w1 = 0.08333;
    parameter real q_w2 = 0.16667;
    parameter real q_w3 = 0.33333;
    parameter real q_w4 = 0.66667;
    parameter real q_w5 = 1.33333;
    parameter real ib_ratio    = 10.6;
    parameter real ibias_ratio = 4.0;
    parameter real r_ref       = 1e6  from (0:inf);
    parameter real v_edge      = 0.05 from (0:inf);

    real i_ref, half, f_units, q_units, i_f;

    analog function real level;
        input v, half, width;
        real v, half, width;
        level = 0.5 * (1.0 + tanh((v - half) / width));
    endfunction

    analog begin
        I(iref, vss) <+ V(iref, vss) / r_ref;
        i_ref = V(iref, vss) / r_ref;
        half  = V(vdd, vss) / 2.0;

        f_units = f_on + f_w0 * level(V(f0, vss), half, v_edge)
                       + f_w1 * level(V(f1, vss), half, v_edge)
                       + f_w2 * level(V(f2, vss), half, v_edge)
                       + f_w3 * level(V(f3, vss), half, v_edge)
                       + f_w4 * level(V(f4, vss), half, v_edge)
                       + f_w5 * level(V(f5, vss), half, v_edge);
        q_units = q_on + q_w0 * level(V(q0, vss), half, v_edge)
                       + q_w1 * level(V(q1, vss), half, v_edge)
                       + q_w2 * level(V(q2, vss), half, v_edge)
                       + q_w3 * level(V(q3, vss), half, v_edge)
                       + q_w4 * level(V(q4, vss), half, v_edge)
                       + q_w5 * level(V(q5, vss), half, v_edge);
        i_f = i_ref * f_units;

        I(iset1, vss) <+ i_f;
        I(iset2, vss) <+ i_f * iset2_ratio;
        I(iset3, vss) <+ i_f * q_units;
        I(ib1, vss)   <+ i_ref * ib_ratio;
        I(ib2, vss)   <+ i_ref * ib_ratio;
        I(ib3, vss)   <+ i_ref * ib_ratio;
        I(ibias, vss) <+ i_ref * ibias_ratio;

        // code pins draw no current but need a path at DC
        I(f0, vss) <+ V(f0, vss) * 1e-12;
        I(f1, vss) <+ V(f1, vss) * 1e-12;
        I(f2, vss) <+ V(f2, vss) * 1e-12;
        I(f3, vss) <+ V(f3, vss) * 1e-12;
        I(f4, vss) <+ V(f4, vss) * 1e-12;
        I(f5, vss) <+ V(f5, vss) * 1e-12;
        I(q0, vss) <+ V(q0, vss) * 1e-12;
        I(q1, vss) <+ V(q1, vss) * 1e-12;
        I(q2, vss) <+ V(q2, vss) * 1e-12;
        I(q3, vss) <+ V(q3, vss) * 1e-12;
        I(q4, vss) <+ V(q4, vss) * 1e-12;
        I(q5, vss) <+ V(q5, vss) * 1e-12;
    end
endmodule

module bias_va(ibias, vcm, vbg, vdd, vss);
    inout ibias, vcm, vbg, vdd, vss;
    electrical ibias, vcm, vbg, vdd, vss;

    parameter real vcm_ratio = 0.5;
    parameter real r_vcm     = 10e3 from (0:inf);
    parameter real v_bg      = 0.36;
    parameter real r_bg      = 10e3 from (0:inf);
    parameter real r_ibias   = 1e6  from (0:inf);

    analog begin
        I(vcm, vss)   <+ (V(vcm, vss) - vcm_ratio * V(vdd, vss)) / r_vcm;
        I(vbg, vss)   <+ (V(vbg, vss) - v_bg) / r_bg;
        I(vdd, ibias) <+ V(vdd, ibias) / r_ibias;
    end
endmodule
