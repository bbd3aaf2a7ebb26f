import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from gmcell import bench, model, model_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
UT27 = 0.0258649


def truth():
    case = json.loads((CASES / "model_truth.json").read_text())
    return model.complete(case["parameters"])


# known answers of the equations

def test_thermal_voltage():
    assert model.thermal_voltage(27) == pytest.approx(UT27, rel=1e-4)
    assert model.thermal_voltage(-40) / model.thermal_voltage(85) == pytest.approx(233.15 / 358.15)


def test_ekv_weak_inversion_limit():
    assert model.ekv_gm(1e-9, 1.5, 1e-5, UT27) == pytest.approx(1e-9 / (1.5 * UT27), rel=1e-3)


def test_ekv_strong_inversion_limit():
    current, specific = 1e-3, 1e-7
    expected = math.sqrt(current * specific) / (1.5 * UT27)
    assert model.ekv_gm(current, 1.5, specific, UT27) == pytest.approx(expected, rel=0.01)


def test_pair_in_weak_inversion_gives_i_over_2nut():
    assert model.pair_transconductance(2e-9, 1.5, 1e-5, UT27, 0.0) == pytest.approx(2e-9 / (2 * 1.5 * UT27), rel=1e-3)


def test_source_resistance_degenerates_the_pair():
    gm = model.pair_transconductance(2e-6, 1.4, 3e-6, UT27, 0.0)
    assert model.pair_transconductance(2e-6, 1.4, 3e-6, UT27, 8e3) == pytest.approx(gm / (1 + 8e3 * gm), rel=1e-9)
    assert model.pair_transconductance(2e-6, 1.4, 3e-6, UT27, 1e12) == pytest.approx(1e-12, rel=1e-3)


def test_tail_current_follows_the_code():
    p = truth()
    assert model.tail_current(p, 24) == pytest.approx(p["i_b0"])
    assert model.tail_current(p, 0) == pytest.approx(p["i_b0"] * 32 / 56)
    assert model.tail_current(p, 63) == pytest.approx(p["i_b0"] * 95 / 56)


def test_switch_shares_point_the_right_way():
    p = truth()
    vdd = 1.8
    v_swn, v_swp = model.thresholds(p, 24, vdd)
    assert v_swn == pytest.approx(p["v_swn"]) and v_swp == pytest.approx(vdd - p["v_swp"])
    s_n, s_p = model.shares(p, np.array([v_swn, 0.1, vdd - 0.1]), vdd, 24)
    assert s_n[0] == pytest.approx(0.5) and s_n[1] > 0.99 and s_n[2] < 1e-3
    s_n, s_p = model.shares(p, np.array([v_swp, 0.1, vdd - 0.1]), vdd, 24)
    assert s_p[0] == pytest.approx(0.5) and s_p[1] < 1e-3 and s_p[2] > 0.99


def test_thresholds_move_with_the_code():
    p = dict(truth(), dv_swn=0.05, dv_swp=0.02)
    low_n, low_p = model.thresholds(p, 0, 1.8)
    high_n, high_p = model.thresholds(p, 63, 1.8)
    assert high_n - low_n == pytest.approx(0.05 * math.log(95 / 32))
    assert low_p - high_p == pytest.approx(0.02 * math.log(95 / 32))


def test_pair_currents_at_both_rails_and_in_the_middle():
    p = dict(truth(), w_n=0.02, w_p=0.02)
    i_b = model.tail_current(p, 24)
    v_swn, v_swp = model.thresholds(p, 24, 1.8)
    i_n, i_p = model.pair_currents(p, np.array([0.1, (v_swn + v_swp) / 2, 1.7]), 1.8, 24)
    assert i_n[0] == pytest.approx(0, abs=1e-3 * i_b) and i_p[0] == pytest.approx((1 + p["k"]) * i_b, rel=1e-3)
    assert i_n[1] == pytest.approx(i_b, rel=1e-3) and i_p[1] == pytest.approx(i_b, rel=1e-3)
    assert i_n[2] == pytest.approx((1 + p["k"]) * i_b, rel=1e-3) and i_p[2] == pytest.approx(0, abs=1e-3 * i_b)


def test_closed_switch_loop_matches_its_fixed_point():
    p = dict(truth(), k=1.4, v_swn=0.85, v_swp=0.85, w_n=0.08, w_p=0.08)
    vcm = 0.92
    s_n, s_p = model.shares(p, vcm, 1.8, 24)
    i_b = model.tail_current(p, 24)
    total_n = total_p = i_b
    for _ in range(2000):
        total_n, total_p = i_b + p["k"] * s_p * total_p, i_b + p["k"] * s_n * total_n
    i_n, i_p = model.pair_currents(p, vcm, 1.8, 24)
    assert s_n * s_p * p["k"] ** 2 > 0.2
    assert i_n == pytest.approx((1 - s_n) * total_n, rel=1e-3)
    assert i_p == pytest.approx((1 - s_p) * total_p, rel=1e-3)


def test_small_signal_gm_leaves_the_current_scale_free():
    p = truth()
    scaled = dict(p, i_b0=1.3 * p["i_b0"], n_n=1.3 * p["n_n"], n_p=1.3 * p["n_p"], dn_n=1.3 * p["dn_n"],
                  dn_p=1.3 * p["dn_p"], i_spec_n=1.3 * p["i_spec_n"], i_spec_p=1.3 * p["i_spec_p"],
                  top_offset=1.3 * p["top_offset"])
    vcm = np.linspace(0.1, 1.7, 33)
    np.testing.assert_allclose(model.transconductance(scaled, vcm, 1.8, 40, 27),
                               model.transconductance(p, vcm, 1.8, 40, 27), rtol=1e-12)
    assert model.output_current(scaled, 1.3, 0.5, 1.8, 0, 27) == pytest.approx(
        1.3 * model.output_current(p, 1.3, 0.5, 1.8, 0, 27), rel=0.01)


def test_output_current_sign_slope_and_limits():
    p = truth()
    gm = model.transconductance(p, 0.9, 1.8, 63, 27)
    assert model.output_current(p, 0.9 + 5e-5, 0.9 - 5e-5, 1.8, 63, 27) == pytest.approx(gm * 1e-4, rel=1e-4)
    source, sink = model.current_limits(p, 0.9, 1.8, 63)
    assert source < model.top_current(p, 63) < sink
    assert model.output_current(p, 1.3, 0.5, 1.8, 63, 27) == pytest.approx(source, rel=1e-3)
    assert model.output_current(p, 0.5, 1.3, 1.8, 63, 27) == pytest.approx(-sink, rel=1e-3)


def test_code_pins_read_against_half_the_supply():
    p = truth()
    levels = [1.8 if bit in (0, 3, 5) else 0.0 for bit in range(6)]
    assert model.code_from_pins(p, levels, 1.8) == pytest.approx(41, abs=1e-9)


def test_va_declares_the_same_parameters():
    text = (ROOT / "model" / "hurdlefree_gm.va").read_text()
    declared = {name: float(value) for name, value in
                re.findall(r"^\s*parameter real (\w+) = ([-+0-9.eE]+)", text, flags=re.MULTILINE)}
    assert declared == model.defaults()


# the compiled model in ngspice against the equations; needs openvaf and libngspice

@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return model_bench.ModelLibrary(model_bench.compile_model(tmp_path_factory.mktemp("osdi")))


def test_compiled_gm_matches_the_equations(library):
    p = truth()
    vdd, temperature = 1.98, -40.0
    for code in (5, 47):
        vcm, gm = model_bench.model_sweep(library, p, code, vdd, temperature, 0.1)
        expected = model.transconductance(p, vcm, vdd, code, temperature, model.bench_ratio(p))
        np.testing.assert_allclose(gm, expected, rtol=2e-4)


def test_compiled_large_signal_and_output_conductance_match(library):
    p = truth()
    vdd, temperature, code = 1.8, 85.0, 58
    session = library.session("model check", model_bench.model_circuit(p, model_bench.held_circuit()),
                              temperature, vdd, options="reltol=1e-6")
    bench.set_code(session, code, vdd)
    vid, current = model_bench.difference_sweep(session)
    ratio = model.bench_ratio(p)
    expected = model.output_current(p, vdd / 2 + vid / 2, vdd / 2 - vid / 2, vdd, code, temperature, ratio)
    np.testing.assert_allclose(current, expected, rtol=1e-4, atol=1e-12)
    conductance = model_bench.output_conductance(session)
    assert conductance == pytest.approx(model.output_conductance(p, code, ratio), rel=1e-4)


def test_compiled_power_down_opens_the_output(library):
    p = truth()
    vdd, temperature, code = 1.8, 27.0, 40
    ratio = model.bench_ratio(p)
    session = library.session("model power-down", model_bench.model_circuit(p, model_bench.held_circuit()),
                              temperature, vdd, options="reltol=1e-6")
    bench.set_code(session, code, vdd)
    vid, awake_current = model_bench.difference_sweep(session)
    expected = model.output_current(p, vdd / 2 + vid / 2, vdd / 2 - vid / 2, vdd, code, temperature, ratio)
    np.testing.assert_allclose(awake_current, expected, rtol=1e-4, atol=1e-12)
    assert model_bench.output_conductance(session) == pytest.approx(model.output_conductance(p, code, ratio), rel=1e-4)

    session.command(f"alter vpd dc={vdd}")
    _, asleep_current = model_bench.difference_sweep(session)
    np.testing.assert_allclose(asleep_current, 0.0, atol=1e-15)
    session.command("alter @vdm[acmag]=0")
    session.command("alter @vout[acmag]=1")
    session.command("ac lin 1 1 1")
    assert abs(complex(session.vector("vout#branch")[0])) < 1e-18


def test_power_down_reads_against_half_the_supply():
    p = truth()
    assert model.awake(p, 0.0, 1.8) == pytest.approx(1.0, abs=1e-9)
    assert model.awake(p, 1.8, 1.8) == pytest.approx(0.0, abs=1e-9)
    assert model.awake(p, 0.9, 1.8) == pytest.approx(0.5)


def test_compiled_pole(library):
    p = truth()
    body = [line for line in model_bench.held_circuit()
            if line.split()[0] not in ("rinp", "cinp", "rinn", "cinn")]
    body = [line.replace("inps", "inp").replace("inns", "inn") for line in body]
    session = library.session("model pole", model_bench.model_circuit(p, body), 27, 1.8)
    session.command(f"ac lin 1 {p['f_p2']} {p['f_p2']}")
    current = complex(session.vector("vout#branch")[0])
    assert math.degrees(math.atan2(current.imag, current.real)) == pytest.approx(-45, abs=0.01)
    charge = complex(session.vector("einp#branch")[0]) / (2j * math.pi * p["f_p2"] * 0.5)
    assert -charge.real == pytest.approx(p["c_in"], rel=1e-4)
