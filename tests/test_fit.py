import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from gmcell import fit, model

CASES = Path(__file__).resolve().parent / "cases"

# every fitted parameter must come back within this share of its true value; the priors that hold
# the sweeps' weakly determined combinations bias a few of them by up to about 2% here
RECOVERY = 0.03
LOAD = 4.7e-12


def truth():
    case = json.loads((CASES / "model_truth.json").read_text())
    return model.complete(case["parameters"]), case["vdd"], case["temperature"]


def synthetic(parameters, vdd, temperature):
    """The model bench's fit inputs, made from the model's own equations."""
    ratio = model.bench_ratio(parameters)
    data = {"vdd": vdd, "temperature": temperature, "sweeps": {}, "differences": {}, "top_differences": {},
            "conductance": {}, "loop": {}, "load": LOAD,
            "source_resistance": {"n": parameters["r_n"], "p": parameters["r_p"]}}
    vcm = np.linspace(0.1, vdd - 0.1, int(round((vdd - 0.2) / 0.02)) + 1)
    vid = np.linspace(-0.4, 0.4, 81)
    for code in fit.CODES:
        data["sweeps"][code] = (vcm, model.transconductance(parameters, vcm, vdd, code, temperature, ratio))
        current = model.output_current(parameters, vdd / 2 + vid / 2, vdd / 2 - vid / 2, vdd, code, temperature, ratio)
        data["differences"][code] = (vid, current)
        data["conductance"][code] = float(model.output_conductance(parameters, code, ratio))
        gm = model.transconductance(parameters, vdd / 2, vdd, code, temperature, ratio)
        crossing = gm / (2 * math.pi * (LOAD + parameters["c_in"]))
        for _ in range(50):
            crossing = gm / (2 * math.pi * (LOAD + parameters["c_in"])) / math.hypot(1, crossing / parameters["f_p2"])
        data["loop"][code] = (crossing, math.degrees(math.atan(crossing / parameters["f_p2"])))
    top = vdd - fit.TOP_BELOW_VDD
    for code in fit.TOP_CODES:
        current = model.output_current(parameters, top + vid / 2, top - vid / 2, vdd, code, temperature, ratio)
        data["top_differences"][code] = (vid, current)
    return data


@pytest.fixture(scope="module")
def recovered():
    parameters, vdd, temperature = truth()
    fitted, errors = fit.fit(synthetic(parameters, vdd, temperature))
    return parameters, fitted, errors


def test_synthetic_set_comes_back(recovered):
    parameters, fitted, errors = recovered
    for name in fit.FITTED + fit.DIRECT:
        assert fitted[name] == pytest.approx(parameters[name], rel=RECOVERY), name
    assert errors["fit_gm_max_pct"] < 0.05


def test_current_scale_comes_back(recovered):
    parameters, fitted, _ = recovered
    assert fitted["i_b0"] == pytest.approx(parameters["i_b0"], rel=1e-3)
    assert fitted["top_ratio"] == pytest.approx(parameters["top_ratio"], rel=1e-3)
    assert fitted["top_offset"] == pytest.approx(parameters["top_offset"], rel=1e-2)


def test_fit_is_deterministic(recovered):
    parameters, fitted, _ = recovered
    again, _ = fit.fit(synthetic(*truth()))
    assert again == fitted


def test_scaled_start_still_finds_the_scale():
    parameters, vdd, temperature = truth()
    scaled = dict(parameters, **{name: 1.3 * parameters[name] for name in model.SCALED})
    fitted, _ = fit.fit(synthetic(scaled, vdd, temperature))
    assert fitted["i_b0"] == pytest.approx(scaled["i_b0"], rel=RECOVERY)
    assert fitted["n_p"] == pytest.approx(scaled["n_p"], rel=RECOVERY)


def test_overlapping_hand_overs_come_back():
    parameters, vdd, temperature = truth()
    overlapping = dict(parameters, v_swn=0.84, v_swp=0.9)
    vcm = np.linspace(0.7, 1.0, 31)
    i_n, i_p = model.pair_currents(overlapping, vcm, vdd, 63, model.bench_ratio(overlapping))
    i_b = model.tail_current(overlapping, 63)
    assert np.max(np.minimum(i_n, i_p)) > 1.3 * i_b
    fitted, errors = fit.fit(synthetic(overlapping, vdd, temperature))
    for name in ("k", "tail_ratio", "v_swn", "v_swp", "w_n", "w_p", "i_b0"):
        assert fitted[name] == pytest.approx(overlapping[name], rel=RECOVERY), name
    assert errors["fit_gm_max_pct"] < 0.1


# garbled and missing inputs

def garbled(change):
    data = synthetic(*truth())
    change(data)
    return data


def replace_sweep(table, code, transform):
    x, y = table[code]
    table[code] = transform(np.array(x, dtype=float), np.array(y, dtype=float))


@pytest.mark.parametrize("change, message", [
    (lambda d: replace_sweep(d["sweeps"], 32, lambda x, y: (x, np.where(np.arange(y.size) == 7, np.nan, y))),
     "not finite"),
    (lambda d: replace_sweep(d["sweeps"], 0, lambda x, y: (x, y[:-1])), "differ in shape"),
    (lambda d: replace_sweep(d["sweeps"], 63, lambda x, y: (x[:0], y[:0])), "points"),
    (lambda d: replace_sweep(d["sweeps"], 0, lambda x, y: (x[[0, 2, 1, *range(3, x.size)]], y)), "does not rise"),
    (lambda d: replace_sweep(d["sweeps"], 32, lambda x, y: (x[:40], y[:40])), "not 0.1"),
    (lambda d: replace_sweep(d["sweeps"], 32, lambda x, y: (x, -y)), "zero or negative"),
    (lambda d: d["sweeps"].pop(63), "no data at code 63"),
    (lambda d: d.pop("differences"), "lack differences"),
    (lambda d: replace_sweep(d["differences"], 0, lambda x, y: (x, -y)), "sign"),
    (lambda d: replace_sweep(d["differences"], 0, lambda x, y: (x[x > -0.1], y[x > -0.1])), "both ways"),
    (lambda d: d.pop("top_differences"), "lack top_differences"),
    (lambda d: d["top_differences"].pop(63), "near VDD: no data at code 63"),
    (lambda d: replace_sweep(d["top_differences"], 0, lambda x, y: (x, -y)), "near VDD at code 0: the current"),
    (lambda d: d["conductance"].update({32: float("nan")}), "output conductance at code 32"),
    (lambda d: d["loop"].update({0: (1e6,)}), "crossing Hz"),
    (lambda d: d["loop"].update({63: (1e6, 95.0)}), "excess phase"),
    (lambda d: d.update(vdd="1.8 V"), "vdd"),
    (lambda d: d.update(load=0.0), "load capacitance"),
    (lambda d: d.update(load=8e-12), "less than nothing"),
    (lambda d: d.pop("source_resistance"), "lack source_resistance"),
    (lambda d: d["source_resistance"].pop("p"), "one value for the N pair"),
    (lambda d: d["source_resistance"].update(n=-8e3), "source resistance of the n pair"),
])
def test_garbled_or_missing_input_raises(change, message):
    with pytest.raises(fit.FitError, match=message):
        fit.fit(garbled(change))


def test_unfitted_data_are_not_changed_by_the_check():
    data = synthetic(*truth())
    before = copy.deepcopy(data)
    fit.check(data)
    for code in fit.CODES:
        np.testing.assert_array_equal(data["sweeps"][code][1], before["sweeps"][code][1])


# closed-form parts

def test_output_conductance_line():
    parameters, _, _ = truth()
    ratio = model.bench_ratio(parameters)
    table = {code: float(model.output_conductance(parameters, code, ratio)) for code in fit.CODES}
    line = fit.fit_output_conductance(table, parameters)
    assert line["g_out0"] == pytest.approx(parameters["g_out0"], rel=1e-9)
    assert line["g_out1"] == pytest.approx(parameters["g_out1"], rel=1e-6)


def test_input_capacitance_from_the_crossings():
    parameters, vdd, temperature = truth()
    data = fit.check(synthetic(parameters, vdd, temperature))
    found = fit.fit_input_capacitance(data["sweeps"], data["loop"], LOAD, vdd, parameters["f_p2"])
    assert found["c_in"] == pytest.approx(parameters["c_in"], rel=1e-3)


def test_pole_from_excess_phase():
    loop = {code: (crossing, math.degrees(math.atan(crossing / 25e6)))
            for code, crossing in zip(fit.CODES, (0.7e6, 1.3e6, 1.9e6))}
    assert fit.fit_pole(loop)["f_p2"] == pytest.approx(25e6, rel=1e-6)


def test_overflowing_trial_is_a_failed_step():
    parameters, vdd, temperature = truth()
    problem = fit.DifferenceProblem(synthetic(parameters, vdd, temperature), parameters)
    start = np.zeros(1 + len(fit.LARGE))
    assert problem.residuals(start, start) is not None
    huge = start.copy()
    huge[0] = 1e4
    assert problem.residuals(huge, start) is None
