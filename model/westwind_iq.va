`include "constants.vams"
`include "disciplines.vams"

module westwind_iq(outi, outq, vtune, clamp);
    inout outi, outq;
    input vtune, clamp;
    electrical outi, outq, vtune, clamp;
    electrical lagi, lagq, vint, vagc;

    // integrator gm against vtune: pedestal, converter turn-on, full-scale bound
    parameter real gm_pedestal = 24.6e-6 from (0:inf);
    parameter real gm_slope = 5.4e-4 from (0:inf);
    parameter real v_on = 0.378;
    parameter real v_soft = 0.029 from (0:inf);
    parameter real v_top = 0.30 from (0:inf);
    parameter real bound_order = 4.1 from (0:inf);
    parameter real gm_ratio = 1.0 from (0:inf);

    // output-referred linear range of an integrator at six vtune knots, linear between them
    parameter real lin_vtune_1 = 0.2;
    parameter real lin_vtune_2 = 0.35;
    parameter real lin_vtune_3 = 0.45;
    parameter real lin_vtune_4 = 0.55;
    parameter real lin_vtune_5 = 0.7;
    parameter real lin_vtune_6 = 0.9;
    parameter real lin_range_1 = 0.3 from (0:inf);
    parameter real lin_range_2 = 0.35 from (0:inf);
    parameter real lin_range_3 = 0.45 from (0:inf);
    parameter real lin_range_4 = 0.55 from (0:inf);
    parameter real lin_range_5 = 0.65 from (0:inf);
    parameter real lin_range_6 = 0.75 from (0:inf);
    parameter real gm_fit = 87e-6 from (0:inf);

    // node capacitance and the excess phase of each integrator as a first-order lag
    parameter real c_i = 6.2e-12 from (0:inf);
    parameter real c_q = 6.2e-12 from (0:inf);
    parameter real tau_i = 3.8e-10 from [0:inf);
    parameter real tau_q = 2.9e-10 from [0:inf);

    // net node conductance against vagc above its reference, scaled with gm
    parameter real g_mid = 6.3e-6;
    parameter real g_half = 1.5e-5 from [0:inf);
    parameter real v_centre = 0.02;
    parameter real v_width = 0.05 from (0:inf);

    // detector and agc integrator
    parameter real vcm = 0.55;
    parameter real amp_ref = 0.2 from (0:inf);
    parameter real det_gain = 2.0 from (0:inf);
    parameter real agc_gm = 1e-6 from [0:inf);
    parameter real r_zero = 5e5 from [0:inf);
    parameter real c_agc = 15e-12 from (0:inf);

    // wake state while clamped
    parameter real amp_clamp = 0.2;
    parameter real vagc_preset = 0.018;
    parameter real g_clamp = 1e-3 from (0:inf);
    parameter real v_logic = 0.6 from (0:inf);

    real x, soft, bounded, gm, gm_i, gm_q, v_lin, xi, xq, g_net, envelope, error, held;

    analog begin
        soft = v_soft * ln(1 + exp((V(vtune) - v_on) / v_soft));
        bounded = soft / pow(1 + pow(soft / v_top, bound_order), 1 / bound_order);
        gm = gm_pedestal + gm_slope * bounded;
        gm_i = gm * sqrt(gm_ratio);
        gm_q = gm / sqrt(gm_ratio);
        x = V(vtune);
        if (x < lin_vtune_2)
            v_lin = lin_range_1 + (lin_range_2 - lin_range_1) * (max(x, lin_vtune_1) - lin_vtune_1) / (lin_vtune_2 - lin_vtune_1);
        else if (x < lin_vtune_3)
            v_lin = lin_range_2 + (lin_range_3 - lin_range_2) * (x - lin_vtune_2) / (lin_vtune_3 - lin_vtune_2);
        else if (x < lin_vtune_4)
            v_lin = lin_range_3 + (lin_range_4 - lin_range_3) * (x - lin_vtune_3) / (lin_vtune_4 - lin_vtune_3);
        else if (x < lin_vtune_5)
            v_lin = lin_range_4 + (lin_range_5 - lin_range_4) * (x - lin_vtune_4) / (lin_vtune_5 - lin_vtune_4);
        else
            v_lin = lin_range_5 + (lin_range_6 - lin_range_5) * (min(x, lin_vtune_6) - lin_vtune_5) / (lin_vtune_6 - lin_vtune_5);

        xi = V(outi) - vcm;
        xq = V(outq) - vcm;
        held = 0.5 * (1 + tanh((V(clamp) - v_logic) / 0.02));

        // lagged integrator inputs
        I(lagq) <+ V(lagq) - xq + ddt(tau_i * V(lagq));
        I(lagi) <+ V(lagi) - xi + ddt(tau_q * V(lagi));

        // quadrature loop: q drives i, i drives -q
        g_net = gm / gm_fit * (g_mid - g_half * tanh((V(vagc) - v_centre) / v_width));
        I(outi) <+ ddt(c_i * V(outi)) + g_net * xi - gm_i * v_lin * tanh(V(lagq) / v_lin);
        I(outq) <+ ddt(c_q * V(outq)) + g_net * xq + gm_q * v_lin * tanh(V(lagi) / v_lin);

        // clamps at release levels
        I(outi) <+ held * g_clamp * (xi - amp_clamp);
        I(outq) <+ held * g_clamp * xq;

        // full-wave detector against its reference, pi integrator
        envelope = sqrt(xi * xi + xq * xq + 1e-12);
        error = agc_gm * det_gain * (amp_ref - envelope) * (1 - held);
        I(vint) <+ ddt(c_agc * V(vint)) - error + held * g_clamp * (V(vint) - vagc_preset);
        V(vagc) <+ V(vint) + r_zero * error;
    end
endmodule
