// The model stays continuous in time, because OpenVAF compiles cross, timer, transition,
// idtmod and absdelay wrongly.

`include "constants.vams"
`include "disciplines.vams"

module hurdlefree_gm(VDD, VSS, INP, INN, OUT, IBIAS, D0, D1, D2, D3, D4, D5, PD);
    inout VDD, VSS, INP, INN, OUT, IBIAS, D0, D1, D2, D3, D4, D5, PD;
    electrical VDD, VSS, INP, INN, OUT, IBIAS, D0, D1, D2, D3, D4, D5, PD;
    electrical pole;

    // tails and switches
    parameter real i_b0 = 2.0e-6 from (0:inf);
    parameter real k = 1.25 from [0:inf);
    parameter real v_swn = 0.65;
    parameter real dv_swn = 0.05;
    parameter real v_swp = 0.55;
    parameter real dv_swp = 0.05;
    parameter real w_n = 0.04 from (0:inf);
    parameter real w_p = 0.04 from (0:inf);

    // pairs
    parameter real n_n = 1.35 from [1:inf);
    parameter real n_p = 1.6 from [1:inf);
    parameter real dn_n = 0.0;
    parameter real dn_p = 0.0;
    parameter real i_spec_n = 3.0e-6 from (0:inf);
    parameter real i_spec_p = 5.0e-6 from (0:inf);
    parameter real r_n = 8.0e3 from [0:inf);
    parameter real r_p = 8.0e3 from [0:inf);
    parameter real v_hn = -0.1;
    parameter real v_hp = -0.1;
    parameter real w_h = 0.02 from (0:inf);

    // summing stage and output
    parameter real top_ratio = 0.8 from (0:inf);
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
    localparam real loop_floor = 0.01;
    localparam real top_sharpness = 6.0;

    real vdd, vcm, vid, ut, ratio, code, level, i_b, awake;
    real v_sw_n, v_sw_p, s_n, s_p, loop, denominator, total_n, total_p, i_n, i_p;
    real slope_n, slope_p, h_n, h_p, gm_n, gm_p, gm;
    real steered, i_top, source, sink, limit, core;

    analog function real logistic;
        input x;
        real x;
        logistic = 0.5 * (1.0 + tanh(0.5 * x));
    endfunction

    analog function real floor_at;
        input x, least;
        real x, least;
        floor_at = 0.5 * (x + sqrt(x * x + 4.0 * least * least));
    endfunction

    analog function real ekv_gm;
        input current, slope, specific, ut;
        real current, slope, specific, ut;
        ekv_gm = current / (slope * ut) * 2.0 / (1.0 + sqrt(1.0 + 4.0 * current / specific));
    endfunction

    analog function real smooth_min;
        input a, b, sharpness;
        real a, b, sharpness;
        smooth_min = pow(pow(a, -sharpness) + pow(b, -sharpness), -1.0 / sharpness);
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
        level = ln((32.0 + code) / 56.0);
        i_b = i_b0 * ratio * (32.0 + code) / 56.0;

        // switch shares and the closed switch loop
        v_sw_n = v_swn + dv_swn * level;
        v_sw_p = vdd - (v_swp + dv_swp * level);
        s_n = logistic((v_sw_n - vcm) / w_n);
        s_p = logistic((vcm - v_sw_p) / w_p);
        loop = k * k * s_n * s_p;
        denominator = floor_at(1.0 - loop, loop_floor);
        total_n = i_b * (1.0 + k * s_p) / denominator;
        total_p = i_b * (1.0 + k * s_n) / denominator;
        i_n = (1.0 - s_n) * total_n;
        i_p = (1.0 - s_p) * total_p;

        // pair transconductance, each device at half of its tail and degenerated
        slope_n = n_n + dn_n * (vcm - 0.5 * vdd);
        slope_p = n_p + dn_p * (vcm - 0.5 * vdd);
        h_n = logistic((vdd - v_hn - vcm) / w_h);
        h_p = logistic((vcm - v_hp) / w_h);
        gm_n = ekv_gm(0.5 * i_n, slope_n, i_spec_n, ut);
        gm_p = ekv_gm(0.5 * i_p, slope_p, i_spec_p, ut);
        gm_n = h_n * gm_n / (1.0 + gm_n * r_n);
        gm_p = h_p * gm_p / (1.0 + gm_p * r_p);
        gm = gm_n + gm_p;

        // large-signal limit, sourcing bound by the top source, sinking by it and the P pair
        steered = max(i_n + i_p, 1.0e-18);
        i_top = top_ratio * 2.0 * i_b + top_offset;
        source = smooth_min(steered, i_top, top_sharpness);
        sink = smooth_min(steered, i_top + i_p, top_sharpness);
        if (vid >= 0.0)
            limit = source;
        else
            limit = sink;
        // power-down opens the output
        core = awake * limit * tanh(gm * vid / limit);

        // non-dominant pole, then the output with its resistance about VDD/2
        I(pole, VSS) <+ g_pole * V(pole, VSS) - core;
        I(pole, VSS) <+ ddt(g_pole / (2.0 * `M_PI * f_p2) * V(pole, VSS));
        I(OUT, VSS) <+ -g_pole * V(pole, VSS);
        I(OUT, VSS) <+ awake * (g_out0 + g_out1 * i_b / i_b0) * (V(OUT, VSS) - 0.5 * vdd);
    end
endmodule
