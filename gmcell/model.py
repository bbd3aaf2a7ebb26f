"""The cell's behavioural equations, as model/hurdlefree_gm.va states them, in numpy."""

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
NOMINAL_CODE = 24
CODE_OFFSET = 32
CLAMP_SOFTNESS = 0.02
FOLD_SHARPNESS = 6.0
LEAST_CURRENT = 1e-18
LEAST_SHARE = 1e-3

# the testbenches feed IBIAS 10 uA with 10 MOhm to VSS beside it
BENCH_IBIAS = 10e-6
BENCH_SHUNT = 10e6

# name: (default, unit, meaning); the .va declares the same names with the same defaults
PARAMETERS = {
    "i_b0": (2.4e-6, "A", "N tail current at code 24 with IBIAS at i_ref"),
    "leak_units": (0.0, "", "DAC units' worth of tail current that does not follow the code"),
    "tail_ratio": (1.05, "", "P tail current over the N tail's"),
    "lambda_n": (0.1, "1/V", "rise of the N tail per volt of common mode above the N hand-over"),
    "lambda_p": (0.05, "1/V", "rise of the P tail per volt of common mode below the P hand-over"),
    "k": (2.0, "", "ratio of the switch mirrors"),
    "clamp_n": (1.25, "", "largest P switch current that the NMOS mirror's clamp passes, over the N tail"),
    "clamp_p": (1.125, "", "largest N switch current that the PMOS mirror's clamp passes, over the P tail"),
    "v_swn": (0.7, "V", "N switch threshold above VSS at code 24"),
    "dv_swn": (0.0, "V", "change of v_swn per unit of ln(I_B/i_b0)"),
    "dvi_swn": (0.0, "V", "change of v_swn per unit of I_B/i_b0, beside the logarithmic part"),
    "v_swp": (0.55, "V", "P switch threshold below VDD at code 24"),
    "dv_swp": (0.0, "V", "change of v_swp per unit of ln(I_B/i_b0)"),
    "dvi_swp": (0.0, "V", "change of v_swp per unit of I_B/i_b0, beside the logarithmic part"),
    "w_n": (0.045, "V", "width of the N switch's share where the N side carries i_b0"),
    "dw_n": (0.2, "", "exponent of w_n's growth with the N side's current"),
    "w_p": (0.05, "V", "width of the P switch's share where the P side carries i_b0"),
    "dw_p": (0.2, "", "exponent of w_p's growth with the P side's current"),
    "n_n": (1.4, "", "slope factor of the N pair's devices"),
    "n_p": (1.8, "", "slope factor of the P pair's devices"),
    "i_spec_n": (4.0e-6, "A", "specific current of each N pair device"),
    "i_spec_p": (2.0e-5, "A", "specific current of each P pair device"),
    "ns_n": (1.4, "", "source-side slope factor of the N pair, which multiplies the degeneration by r_n"),
    "ns_p": (1.6, "", "source-side slope factor of the P pair, which multiplies the degeneration by r_p"),
    "r_n": (6.4e3, "Ohm", "source resistance of each N pair device"),
    "r_p": (6.4e3, "Ohm", "source resistance of each P pair device"),
    "v_hn": (-0.1, "V", "common mode below VDD where the N pair's headroom halves its gm, at code 24"),
    "dv_hn": (0.0, "V", "change of v_hn per unit of ln(I_B/i_b0)"),
    "w_hn": (0.02, "V", "width of the N pair's headroom roll-off"),
    "v_hp": (-0.1, "V", "common mode above VSS where the P pair's headroom halves its gm, at code 24"),
    "dv_hp": (0.0, "V", "change of v_hp per unit of ln(I_B/i_b0)"),
    "w_hp": (0.02, "V", "width of the P pair's headroom roll-off"),
    "top_ratio": (1.0, "", "top-source current of the summing stage per unit of the DAC current 2 I_B"),
    "top_offset": (0.5e-6, "A", "top-source current of the summing stage at zero DAC current"),
    "g_out0": (1.0e-9, "S", "output conductance at zero tail current"),
    "g_out1": (1.0e-9, "S", "output conductance per unit of I_B/i_b0"),
    "f_p2": (30e6, "Hz", "non-dominant pole"),
    "c_in": (0.3e-12, "F", "capacitance of each input to VSS"),
    "i_ref": (10e-6, "A", "IBIAS current at which the tails carry i_b0"),
    "r_ibias": (65e3, "Ohm", "load that IBIAS presents to VSS"),
    "v_logic": (0.02, "V", "width of the logic threshold of the code pins and PD at VDD/2"),
}

# scaling these together leaves the small-signal Gm unchanged, so only the large-signal current fixes them
SCALED = ("i_b0", "n_n", "n_p", "i_spec_n", "i_spec_p")


def defaults():
    return {name: value for name, (value, _, _) in PARAMETERS.items()}


def complete(parameters):
    """Every parameter, the given ones over the defaults; an unknown name is an error."""
    unknown = set(parameters) - set(PARAMETERS)
    if unknown:
        raise KeyError(f"unknown model parameters: {', '.join(sorted(unknown))}")
    values = defaults()
    values.update(parameters)
    return values


def thermal_voltage(temperature):
    """kT/q in V at a temperature in degrees C."""
    return BOLTZMANN * (temperature + KELVIN) / CHARGE


def logistic(x):
    return 0.5 * (1.0 + np.tanh(0.5 * x))


def floor(x, least):
    """x where x is well above least, and never below zero.

    0.5 (x + sqrt(x^2 + 4 least^2)), written for negative x in a form that does not cancel to zero.
    """
    x = np.asarray(x, dtype=float)
    root = np.sqrt(x * x + 4 * least * least)
    return np.where(x > 0, 0.5 * (x + root), 2 * least * least / (root + np.abs(x)))


def smooth_max(x, y, softness=CLAMP_SOFTNESS):
    return 0.5 * (x + y + np.sqrt((x - y) ** 2 + softness * softness))


def log_cosh(x):
    """ln(cosh(x)), written so that it cannot overflow."""
    x = np.abs(x)
    return x + np.log1p(np.exp(-2.0 * x)) - np.log(2.0)


# tails and switches

def tail_current(p, code, ratio=1.0):
    """N tail current: the DAC's always-on and coded units, and the units' worth that leaks."""
    units = CODE_OFFSET + np.asarray(code, dtype=float) + p["leak_units"]
    return p["i_b0"] * ratio * units / (CODE_OFFSET + NOMINAL_CODE + p["leak_units"])


def thresholds(p, relative, vdd):
    """V_swN and V_swP above VSS, where the N tail carries relative times i_b0."""
    level = np.log(relative)
    v_swn = p["v_swn"] + p["dv_swn"] * level + p["dvi_swn"] * (relative - 1.0)
    v_swp = vdd - (p["v_swp"] + p["dv_swp"] * level + p["dvi_swp"] * (relative - 1.0))
    return v_swn, v_swp


def widths(p, total_n, total_p):
    """Widths of the switches' shares, which spread with the current through the degenerated devices."""
    return (p["w_n"] * floor(total_n / p["i_b0"], LEAST_SHARE) ** p["dw_n"],
            p["w_p"] * floor(total_p / p["i_b0"], LEAST_SHARE) ** p["dw_p"])


def pair_common_modes(vcm, vid, w_n, w_p):
    """Input levels that the N and P pairs' common sources follow: the higher input and the lower one."""
    return (vcm + w_n * log_cosh(vid / (2.0 * w_n)),
            vcm - w_p * log_cosh(vid / (2.0 * w_p)))


def switch_loop(k, s_n, s_p, tail_n, tail_p, clamp_n, clamp_p):
    """Currents of the N and P switches with both mirrors closed.

    Each mirror passes k times its switch's current, and its input clamp holds that current below
    clamp_p (PMOS mirror, fed by the N switch) or clamp_n (NMOS mirror, fed by the P switch). The
    loop is first solved without the clamps, in a form that stays finite where its gain
    k^2 s_n s_p passes 1, and then each switch current is set again from the other's.
    """
    demand = s_n * (tail_n + k * s_p * tail_p)
    switch_n = demand / smooth_max(1.0 - k * k * s_n * s_p, demand / clamp_p)
    demand = s_p * (tail_p + k * switch_n)
    switch_p = demand / smooth_max(1.0, demand / clamp_n)
    demand = s_n * (tail_n + k * switch_p)
    switch_n = demand / smooth_max(1.0, demand / clamp_p)
    return switch_n, switch_p


def pair_currents(p, vcm, vdd, code, ratio=1.0, vid=0.0):
    """Currents of the N and P pairs.

    The shares' widths follow the current on their side, which the loop sets, so the loop is
    closed twice: first with the tails' currents, then with the totals that the first pass gave.
    """
    vcm = np.asarray(vcm, dtype=float)
    vid = np.asarray(vid, dtype=float)
    i_b = tail_current(p, code, ratio)
    v_swn, v_swp = thresholds(p, i_b / p["i_b0"], vdd)
    bias_p = p["tail_ratio"] * i_b
    clamp_n, clamp_p = p["clamp_n"] * i_b, p["clamp_p"] * bias_p
    k = p["k"]

    total_n, total_p = i_b, bias_p
    for index in range(2):
        w_n, w_p = widths(p, total_n, total_p)
        if index == 0:
            vcm_n, vcm_p = pair_common_modes(vcm, vid, w_n, w_p)
        s_n = logistic((v_swn - vcm_n) / w_n)
        s_p = logistic((vcm_p - v_swp) / w_p)
        tail_n = i_b * (1.0 + p["lambda_n"] * (vcm_n - v_swn) * (1.0 - s_n))
        tail_p = bias_p * (1.0 + p["lambda_p"] * (v_swp - vcm_p) * (1.0 - s_p))
        switch_n, switch_p = switch_loop(k, s_n, s_p, tail_n, tail_p, clamp_n, clamp_p)
        total_n = tail_n + k * switch_p
        total_p = tail_p + k * switch_n
    return total_n - switch_n, total_p - switch_p


# pairs

def ekv_gm(current, slope, specific, ut):
    """Transconductance of one device from the EKV interpolation."""
    current = np.maximum(current, 0.0)
    return current / (slope * ut) * 2.0 / (1.0 + np.sqrt(1.0 + 4.0 * current / specific))


def pair_transconductance(current, slope, specific, ut, resistance, source_slope):
    """Differential transconductance of a pair whose tail carries current: one device at half, degenerated.

    The resistor in the source feeds back through the device's source transconductance, which is
    source_slope times its gate transconductance.
    """
    gm = ekv_gm(0.5 * current, slope, specific, ut)
    return gm / (1.0 + source_slope * gm * resistance)


def headroom(p, vcm, vdd, relative):
    """Factors of the N pair near VDD and the P pair near VSS, whose edges move with the tail current."""
    level = np.log(relative)
    return (logistic((vdd - p["v_hn"] - p["dv_hn"] * level - vcm) / p["w_hn"]),
            logistic((vcm - p["v_hp"] - p["dv_hp"] * level) / p["w_hp"]))


def pair_state(p, vcm, vdd, code, temperature, ratio=1.0, vid=0.0):
    """Currents and transconductances of the N and P pairs."""
    ut = thermal_voltage(temperature)
    i_n, i_p = pair_currents(p, vcm, vdd, code, ratio, vid)
    h_n, h_p = headroom(p, vcm, vdd, tail_current(p, code, ratio) / p["i_b0"])
    gm_n = h_n * pair_transconductance(i_n, p["n_n"], p["i_spec_n"], ut, p["r_n"], p["ns_n"])
    gm_p = h_p * pair_transconductance(i_p, p["n_p"], p["i_spec_p"], ut, p["r_p"], p["ns_p"])
    return i_n, i_p, gm_n, gm_p


def pair_gm(p, vcm, vdd, code, temperature, ratio=1.0):
    _, _, gm_n, gm_p = pair_state(p, vcm, vdd, code, temperature, ratio)
    return gm_n, gm_p


def transconductance(p, vcm, vdd, code, temperature, ratio=1.0):
    """Small-signal Gm in S at a common mode, the output held."""
    gm_n, gm_p = pair_gm(p, vcm, vdd, code, temperature, ratio)
    return gm_n + gm_p


# summing stage and output

def top_current(p, code, ratio=1.0):
    """Top-source current, which follows the DAC current I_DAC = 2 I_B."""
    return p["top_ratio"] * 2.0 * tail_current(p, code, ratio) + p["top_offset"]


def fold_limit(i_n, i_top):
    """Largest share of the output that the N pair can steer.

    Once one N device takes more than its top source gives, that folding node collapses and the
    rest of the pair's current flows in the other device, so the N pair's share stops at
    2 I_top - I_N.
    """
    return floor(2.0 * i_top - i_n, 1e-3 * i_top)


def output_current(p, vinp, vinn, vdd, code, temperature, ratio=1.0):
    """Current sourced into OUT at DC with OUT at VDD/2: each pair steers its own current."""
    vinp = np.asarray(vinp, dtype=float)
    vinn = np.asarray(vinn, dtype=float)
    vid = vinp - vinn
    i_n, i_p, gm_n, gm_p = pair_state(p, 0.5 * (vinp + vinn), vdd, code, temperature, ratio, vid)
    i_n = np.maximum(i_n, LEAST_CURRENT)
    i_p = np.maximum(i_p, LEAST_CURRENT)
    steered_n = i_n * np.tanh(gm_n * vid / i_n)
    steered_n = steered_n * (1.0 + (steered_n / fold_limit(i_n, top_current(p, code, ratio))) ** FOLD_SHARPNESS) ** (
        -1.0 / FOLD_SHARPNESS)
    return steered_n + i_p * np.tanh(gm_p * vid / i_p)


def output_conductance(p, code, ratio=1.0):
    return p["g_out0"] + p["g_out1"] * tail_current(p, code, ratio) / p["i_b0"]


def code_from_pins(p, levels, vdd):
    """Code from the pin voltages D0..D5, read smoothly against VDD/2."""
    return sum((1 << bit) * logistic((level - vdd / 2) / p["v_logic"]) for bit, level in enumerate(levels))


def awake(p, v_pd, vdd):
    """1 while PD is low and 0 while it is high, read smoothly against VDD/2; it scales Gm and the output conductance."""
    return 1.0 - logistic((np.asarray(v_pd, dtype=float) - vdd / 2) / p["v_logic"])


def ibias_ratio(p, v_ibias):
    """IBIAS current into the model's load, over i_ref, never below zero."""
    return floor(v_ibias / p["r_ibias"] / p["i_ref"], 1e-6)


def bench_ratio(p):
    """ibias_ratio in the testbenches, where the shunt takes its share of the 10 uA."""
    load = p["r_ibias"] * BENCH_SHUNT / (p["r_ibias"] + BENCH_SHUNT)
    return ibias_ratio(p, BENCH_IBIAS * load)
