// The model stays continuous in time, because OpenVAF compiles cross, timer, transition,
// idtmod and absdelay wrongly.

`include "constants.vams"
`include "disciplines.vams"

module hurdlefree_gm(VDD, VSS, INP, INN, OUT, IBIAS, D0, D1, D2, D3, D4, D5, PD);
    inout VDD, VSS, INP, INN, OUT, IBIAS, D0, D1, D2, D3, D4, D5, PD;
    electrical VDD, VSS, INP, INN, OUT, IBIAS, D0, D1, D2, D3, D4, D5, PD;
    electrical pole;

    // tails, mirrors and switches
    parameter real i_b0 = 2.4e-6 from (0:inf);
    parameter real leak_units = 0.0 from (-32:inf);
    parameter real tail_ratio = 1.05 from (0:inf);
    parameter real lambda_n = 0.1;
    parameter real lambda_p = 0.05;
    parameter real k = 2.0 from [0:inf);
    parameter real clamp_n = 1.25 from (0:inf);
    parameter real clamp_p = 1.125 from (0:inf);
    parameter real v_swn = 0.7;
    parameter real dv_swn = 0.0;
    parameter real dvi_swn = 0.0;
    parameter real v_swp = 0.55;
    parameter real dv_swp = 0.0;
    parameter real dvi_swp = 0.0;
    parameter real w_n = 0.045 from (0:inf);
    parameter real dw_n = 0.2;
    parameter real w_p = 0.05 from (0:inf);
    parameter real dw_p = 0.2;

    // pairs
    parameter real n_n = 1.4 from [1:inf);
    parameter real n_p = 1.8 from [1:inf);
    parameter real i_spec_n = 4.0e-6 from (0:inf);
    parameter real i_spec_p = 2.0e-5 from (0:inf);
    parameter real ns_n = 1.4 from (0:inf);
    parameter real ns_p = 1.6 from (0:inf);
    parameter real r_n = 6.4e3 from [0:inf);
    parameter real r_p = 6.4e3 from [0:inf);
    parameter real v_hn = -0.1;
    parameter real dv_hn = 0.0;
    parameter real w_hn = 0.02 from (0:inf);
    parameter real v_hp = -0.1;
    parameter real dv_hp = 0.0;
    parameter real w_hp = 0.02 from (0:inf);

    // summing stage and output
    parameter real top_ratio = 1.0 from (0:inf);
    parameter real top_offset = 0.5e-6 from (0:inf);
    parameter real g_out0 = 1.0e-9;
    parameter real g_out1 = 1.0e-9;
    parameter real f_p2 = 30e6 from (0:inf);
    parameter real c_in = 0.3e-12 from [0:inf);

    // pins: IBIAS is a resistor to VSS, and the tails follow its current over i_ref
    parameter real i_ref = 10e-6 from (0:inf);
    parameter real r_ibias = 65e3 from (0:inf);
    parameter real v_logic = 0.02 from (0:inf);

    // the pole node carries the core current as a voltage, 1 V for 1 uA
    localparam real g_pole = 1.0e-6;
    localparam real clamp_softness = 0.02;
    localparam real least_current = 1.0e-18;
    localparam real least_share = 1.0e-3;

    real vdd, vcm, vid, ut, ratio, code, i_b, relative, level, awake;
    real v_sw_n, v_sw_p, bias_p, limit_n, limit_p, total_n, total_p, width_n, width_p;
    real vcm_n, vcm_p, s_n, s_p, tail_n, tail_p, demand, switch_n, switch_p, i_n, i_p;
    real h_n, h_p, gm_n, gm_p, i_top, fold, steered_n, excess, core;
    integer pass;

    analog function real logistic;
        input x;
        real x;
        logistic = 0.5 * (1.0 + tanh(0.5 * x));
    endfunction

    // written for negative x in a form that does not cancel to zero
    analog function real floor_at;
        input x, least;
        real x, least;
        if (x > 0.0)
            floor_at = 0.5 * (x + sqrt(x * x + 4.0 * least * least));
        else
            floor_at = 2.0 * least * least / (sqrt(x * x + 4.0 * least * least) - x);
    endfunction

    analog function real smooth_max;
        input x, y, softness;
        real x, y, softness;
        smooth_max = 0.5 * (x + y + sqrt((x - y) * (x - y) + softness * softness));
    endfunction

    analog function real log_cosh;
        input x;
        real x;
        log_cosh = abs(x) + ln(1.0 + exp(-2.0 * abs(x))) - ln(2.0);
    endfunction

    analog function real ekv_gm;
        input current, slope, specific, ut;
        real current, slope, specific, ut;
        ekv_gm = current / (slope * ut) * 2.0 / (1.0 + sqrt(1.0 + 4.0 * current / specific));
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        vcm = 0.5 * (V(INP, VSS) + V(INN, VSS));
        vid = V(INP, INN);
        ut = `P_K * $temperature / `P_Q;

        // inputs
        I(INP, VSS) <+ ddt(c_in * V(INP, VSS));
        I(INN, VSS) <+ ddt(c_in * V(INN, VSS));

        // bias current and code
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / r_ibias;
        ratio = floor_at(V(IBIAS, VSS) / r_ibias / i_ref, 1.0e-6);
        code = logistic((V(D0, VSS) - 0.5 * vdd) / v_logic)
             + 2.0 * logistic((V(D1, VSS) - 0.5 * vdd) / v_logic)
             + 4.0 * logistic((V(D2, VSS) - 0.5 * vdd) / v_logic)
             + 8.0 * logistic((V(D3, VSS) - 0.5 * vdd) / v_logic)
             + 16.0 * logistic((V(D4, VSS) - 0.5 * vdd) / v_logic)
             + 32.0 * logistic((V(D5, VSS) - 0.5 * vdd) / v_logic);
        awake = 1.0 - logistic((V(PD, VSS) - 0.5 * vdd) / v_logic);
        i_b = i_b0 * ratio * (32.0 + code + leak_units) / (56.0 + leak_units);
        relative = i_b / i_b0;
        level = ln(relative);

        // switch thresholds and clamps
        v_sw_n = v_swn + dv_swn * level + dvi_swn * (relative - 1.0);
        v_sw_p = vdd - (v_swp + dv_swp * level + dvi_swp * (relative - 1.0));
        bias_p = tail_ratio * i_b;
        limit_n = clamp_n * i_b;
        limit_p = clamp_p * bias_p;

        // switch loop; the shares' widths follow the current on their side, which the loop
        // sets, so the loop is closed twice, first with the tails' currents
        total_n = i_b;
        total_p = bias_p;
        for (pass = 0; pass < 2; pass = pass + 1) begin
            width_n = w_n * pow(floor_at(total_n / i_b0, least_share), dw_n);
            width_p = w_p * pow(floor_at(total_p / i_b0, least_share), dw_p);
            if (pass == 0) begin
                vcm_n = vcm + width_n * log_cosh(vid / (2.0 * width_n));
                vcm_p = vcm - width_p * log_cosh(vid / (2.0 * width_p));
            end
            s_n = logistic((v_sw_n - vcm_n) / width_n);
            s_p = logistic((vcm_p - v_sw_p) / width_p);
            tail_n = i_b * (1.0 + lambda_n * (vcm_n - v_sw_n) * (1.0 - s_n));
            tail_p = bias_p * (1.0 + lambda_p * (v_sw_p - vcm_p) * (1.0 - s_p));
            demand = s_n * (tail_n + k * s_p * tail_p);
            switch_n = demand / smooth_max(1.0 - k * k * s_n * s_p, demand / limit_p, clamp_softness);
            demand = s_p * (tail_p + k * switch_n);
            switch_p = demand / smooth_max(1.0, demand / limit_n, clamp_softness);
            demand = s_n * (tail_n + k * switch_p);
            switch_n = demand / smooth_max(1.0, demand / limit_p, clamp_softness);
            total_n = tail_n + k * switch_p;
            total_p = tail_p + k * switch_n;
        end
        i_n = max(total_n - switch_n, least_current);
        i_p = max(total_p - switch_p, least_current);

        // pair transconductance, each device at half of its tail, degenerated through its
        // source transconductance
        h_n = logistic((vdd - v_hn - dv_hn * level - vcm) / w_hn);
        h_p = logistic((vcm - v_hp - dv_hp * level) / w_hp);
        gm_n = ekv_gm(0.5 * i_n, n_n, i_spec_n, ut);
        gm_p = ekv_gm(0.5 * i_p, n_p, i_spec_p, ut);
        gm_n = h_n * gm_n / (1.0 + ns_n * gm_n * r_n);
        gm_p = h_p * gm_p / (1.0 + ns_p * gm_p * r_p);

        // large signal: each pair steers its own current, and the N pair's share stops where
        // its folding node collapses, through a smooth minimum of sixth order
        i_top = top_ratio * 2.0 * i_b + top_offset;
        fold = floor_at(2.0 * i_top - i_n, 1.0e-3 * i_top);
        steered_n = i_n * tanh(gm_n * vid / i_n);
        excess = (steered_n / fold) * (steered_n / fold);
        steered_n = steered_n * pow(1.0 + excess * excess * excess, -1.0 / 6.0);
        // power-down opens the output
        core = awake * (steered_n + i_p * tanh(gm_p * vid / i_p));

        // non-dominant pole, then the output with its resistance about VDD/2
        I(pole, VSS) <+ g_pole * V(pole, VSS) - core;
        I(pole, VSS) <+ ddt(g_pole / (2.0 * `M_PI * f_p2) * V(pole, VSS));
        I(OUT, VSS) <+ -g_pole * V(pole, VSS);
        I(OUT, VSS) <+ awake * (g_out0 + g_out1 * i_b / i_b0) * (V(OUT, VSS) - 0.5 * vdd);
    end
endmodule
