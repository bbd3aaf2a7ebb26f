"""The cell's behavioural equations, as model/hurdlefree_gm.va states them, in numpy."""

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
NOMINAL_CODE = 24
CODE_OFFSET = 32
LOOP_FLOOR = 0.01
TOP_SHARPNESS = 6.0

# the testbenches feed IBIAS 10 uA with 10 MOhm to VSS beside it
BENCH_IBIAS = 10e-6
BENCH_SHUNT = 10e6

# name: (default, unit, meaning); the .va declares the same names with the same defaults
PARAMETERS = {
    "i_b0": (2.0e-6, "A", "tail current of each pair at code 24 with IBIAS at i_ref"),
    "k": (1.25, "", "ratio of the switch mirrors"),
    "n_n": (1.35, "", "slope factor of the N pair's devices at VDD/2"),
    "n_p": (1.6, "", "slope factor of the P pair's devices at VDD/2"),
    "dn_n": (0.0, "1/V", "change of n_n per volt of common mode"),
    "dn_p": (0.0, "1/V", "change of n_p per volt of common mode"),
    "i_spec_n": (3.0e-6, "A", "specific current of each N pair device"),
    "i_spec_p": (5.0e-6, "A", "specific current of each P pair device"),
    "r_n": (8.0e3, "Ohm", "source resistance of each N pair device"),
    "r_p": (8.0e3, "Ohm", "source resistance of each P pair device"),
    "v_swn": (0.65, "V", "N switch threshold above VSS at code 24"),
    "dv_swn": (0.05, "V", "change of v_swn per unit of ln((32 + code)/56)"),
    "v_swp": (0.55, "V", "P switch threshold below VDD at code 24"),
    "dv_swp": (0.05, "V", "change of v_swp per unit of ln((32 + code)/56)"),
    "w_n": (0.04, "V", "width of the N switch's share"),
    "w_p": (0.04, "V", "width of the P switch's share"),
    "v_hn": (-0.1, "V", "common mode below VDD where the N pair's headroom halves its gm"),
    "v_hp": (-0.1, "V", "common mode above VSS where the P pair's headroom halves its gm"),
    "w_h": (0.02, "V", "width of the headroom roll-off"),
    "top_ratio": (0.8, "", "top-source current of the summing stage per unit of the DAC current 2 I_B"),
    "top_offset": (0.5e-6, "A", "top-source current of the summing stage at zero DAC current"),
    "g_out0": (1.0e-9, "S", "output conductance at zero tail current"),
    "g_out1": (1.0e-9, "S", "output conductance per unit of I_B/i_b0"),
    "f_p2": (30e6, "Hz", "non-dominant pole"),
    "c_in": (0.3e-12, "F", "capacitance of each input to VSS"),
    "i_ref": (10e-6, "A", "IBIAS current at which the tails carry i_b0"),
    "r_ibias": (65e3, "Ohm", "load that IBIAS presents to VSS"),
    "v_logic": (0.02, "V", "width of the logic threshold of the code pins and PD at VDD/2"),
}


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


def code_level(code):
    """ln((32 + code)/56), zero at the nominal code."""
    return np.log((CODE_OFFSET + np.asarray(code, dtype=float)) / (CODE_OFFSET + NOMINAL_CODE))


def tail_current(p, code, ratio=1.0):
    return p["i_b0"] * ratio * (CODE_OFFSET + np.asarray(code, dtype=float)) / (CODE_OFFSET + NOMINAL_CODE)


def thresholds(p, code, vdd):
    """V_swN and V_swP above VSS."""
    level = code_level(code)
    return p["v_swn"] + p["dv_swn"] * level, vdd - (p["v_swp"] + p["dv_swp"] * level)


def shares(p, vcm, vdd, code):
    """Share of its tail that each switch takes, open loop."""
    v_swn, v_swp = thresholds(p, code, vdd)
    return logistic((v_swn - vcm) / p["w_n"]), logistic((vcm - v_swp) / p["w_p"])


def floor(x, least=LOOP_FLOOR):
    """x where x is well above least, and never below zero."""
    return 0.5 * (x + np.sqrt(x * x + 4 * least * least))


def pair_currents(p, vcm, vdd, code, ratio=1.0):
    """Currents of the N and P pairs with the switch loop closed."""
    i_b = tail_current(p, code, ratio)
    s_n, s_p = shares(p, vcm, vdd, code)
    k = p["k"]
    denominator = floor(1.0 - k * k * s_n * s_p)
    total_n = i_b * (1.0 + k * s_p) / denominator
    total_p = i_b * (1.0 + k * s_n) / denominator
    return (1.0 - s_n) * total_n, (1.0 - s_p) * total_p


def ekv_gm(current, slope, specific, ut):
    """Transconductance of one device from the EKV interpolation."""
    current = np.maximum(current, 0.0)
    return current / (slope * ut) * 2.0 / (1.0 + np.sqrt(1.0 + 4.0 * current / specific))


def pair_transconductance(current, slope, specific, ut, resistance):
    """Differential transconductance of a pair whose tail carries current: one device at half, degenerated."""
    gm = ekv_gm(0.5 * current, slope, specific, ut)
    return gm / (1.0 + gm * resistance)


def slope_factors(p, vcm, vdd):
    shift = vcm - vdd / 2
    return p["n_n"] + p["dn_n"] * shift, p["n_p"] + p["dn_p"] * shift


def headroom(p, vcm, vdd):
    """Factors of the N pair near VDD and the P pair near VSS."""
    return logistic((vdd - p["v_hn"] - vcm) / p["w_h"]), logistic((vcm - p["v_hp"]) / p["w_h"])


def pair_gm(p, vcm, vdd, code, temperature, ratio=1.0):
    ut = thermal_voltage(temperature)
    i_n, i_p = pair_currents(p, vcm, vdd, code, ratio)
    n_n, n_p = slope_factors(p, vcm, vdd)
    h_n, h_p = headroom(p, vcm, vdd)
    return (h_n * pair_transconductance(i_n, n_n, p["i_spec_n"], ut, p["r_n"]),
            h_p * pair_transconductance(i_p, n_p, p["i_spec_p"], ut, p["r_p"]))


def transconductance(p, vcm, vdd, code, temperature, ratio=1.0):
    """Small-signal Gm in S at a common mode, the output held."""
    gm_n, gm_p = pair_gm(p, vcm, vdd, code, temperature, ratio)
    return gm_n + gm_p


def smooth_min(a, b, sharpness=TOP_SHARPNESS):
    return (a ** -sharpness + b ** -sharpness) ** (-1.0 / sharpness)


def top_current(p, code, ratio=1.0):
    """Top-source current, which follows the DAC current I_DAC = 2 I_B."""
    return p["top_ratio"] * 2.0 * tail_current(p, code, ratio) + p["top_offset"]


def current_limits(p, vcm, vdd, code, ratio=1.0):
    """Largest output current sourced and sunk.

    Sourcing stops at the output side's top-source current. Sinking stops only where the N pair
    empties that top source, so its limit is the top-source current plus the P pair's current.
    """
    i_n, i_p = pair_currents(p, vcm, vdd, code, ratio)
    steered = np.maximum(i_n + i_p, 1e-18)
    i_top = top_current(p, code, ratio)
    return smooth_min(steered, i_top), smooth_min(steered, i_top + i_p)


def output_current(p, vinp, vinn, vdd, code, temperature, ratio=1.0):
    """Current sourced into OUT at DC with OUT at VDD/2."""
    vid = np.asarray(vinp, dtype=float) - np.asarray(vinn, dtype=float)
    vcm = 0.5 * (np.asarray(vinp, dtype=float) + np.asarray(vinn, dtype=float))
    gm = transconductance(p, vcm, vdd, code, temperature, ratio)
    source, sink = current_limits(p, vcm, vdd, code, ratio)
    limit = np.where(vid >= 0, source, sink)
    return limit * np.tanh(gm * vid / limit)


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
