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
    assert model.pair_transconductance(2e-9, 1.5, 1e-5, UT27, 0.0, 1.5) == pytest.approx(2e-9 / (2 * 1.5 * UT27), rel=1e-3)


def test_source_resistance_degenerates_the_pair():
    gm = model.pair_transconductance(2e-6, 1.4, 3e-6, UT27, 0.0, 1.5)
    degenerated = model.pair_transconductance(2e-6, 1.4, 3e-6, UT27, 8e3, 1.5)
    assert degenerated == pytest.approx(gm / (1 + 1.5 * 8e3 * gm), rel=1e-9)
    assert model.pair_transconductance(2e-6, 1.4, 3e-6, UT27, 1e12, 1.5) == pytest.approx(1 / 1.5e12, rel=1e-3)


def test_log_cosh():
    assert model.log_cosh(0.0) == pytest.approx(0.0, abs=1e-15)
    assert model.log_cosh(1.0) == pytest.approx(math.log(math.cosh(1.0)), rel=1e-12)
    assert model.log_cosh(-800.0) == pytest.approx(800.0 - math.log(2.0), rel=1e-12)


def test_tail_current_follows_the_code_and_the_leak():
    p = dict(truth(), leak_units=4.0)
    assert model.tail_current(p, 24) == pytest.approx(p["i_b0"])
    assert model.tail_current(p, 0) == pytest.approx(p["i_b0"] * 36 / 60)
    assert model.tail_current(p, 63) == pytest.approx(p["i_b0"] * 99 / 60)
    assert model.tail_current(p, 63, 0.5) == pytest.approx(p["i_b0"] * 99 / 120)


def test_thresholds_move_with_the_tail_current():
    p = dict(truth(), dv_swn=0.05, dvi_swn=0.0, dv_swp=0.02, dvi_swp=0.03)
    v_swn, v_swp = model.thresholds(p, 1.0, 1.8)
    assert v_swn == pytest.approx(p["v_swn"]) and v_swp == pytest.approx(1.8 - p["v_swp"])
    high_n, high_p = model.thresholds(p, 2.0, 1.8)
    assert high_n - v_swn == pytest.approx(0.05 * math.log(2.0))
    assert v_swp - high_p == pytest.approx(0.02 * math.log(2.0) + 0.03)


def test_widths_spread_with_the_current():
    p = dict(truth(), dw_n=0.5, dw_p=0.25)
    w_n, w_p = model.widths(p, 4 * p["i_b0"], 16 * p["i_b0"])
    assert w_n == pytest.approx(2 * p["w_n"], rel=1e-6) and w_p == pytest.approx(2 * p["w_p"], rel=1e-6)


def test_pair_common_modes_follow_the_higher_and_the_lower_input():
    vcm_n, vcm_p = model.pair_common_modes(0.9, 0.0, 0.04, 0.05)
    assert vcm_n == pytest.approx(0.9) and vcm_p == pytest.approx(0.9)
    for vid in (0.6, -0.6):
        vcm_n, vcm_p = model.pair_common_modes(0.9, vid, 0.04, 0.05)
        assert vcm_n == pytest.approx(1.2 - 0.04 * math.log(2), abs=1e-6)
        assert vcm_p == pytest.approx(0.6 + 0.05 * math.log(2), abs=1e-6)


def flat(p):
    """Tails without output conductance and widths that do not spread, so that a share is fixed by V_cm."""
    return dict(p, lambda_n=0.0, lambda_p=0.0, dw_n=0.0, dw_p=0.0, w_n=0.02, w_p=0.02)


def test_pair_currents_at_both_rails_and_in_the_middle():
    p = flat(truth())
    i_b = model.tail_current(p, 24)
    tail_p = p["tail_ratio"] * i_b
    v_swn, v_swp = model.thresholds(p, 1.0, 1.8)
    i_n, i_p = model.pair_currents(p, np.array([0.1, (v_swn + v_swp) / 2, 1.7]), 1.8, 24)
    assert i_n[0] == pytest.approx(0, abs=1e-3 * i_b) and i_p[0] == pytest.approx(tail_p + p["k"] * i_b, rel=2e-3)
    assert i_n[1] == pytest.approx(i_b, rel=1e-3) and i_p[1] == pytest.approx(tail_p, rel=1e-3)
    assert i_n[2] == pytest.approx(i_b + p["k"] * tail_p, rel=2e-3) and i_p[2] == pytest.approx(0, abs=1e-3 * i_b)


def test_tails_rise_away_from_their_hand_over():
    p = dict(flat(truth()), lambda_n=0.2, lambda_p=0.1)
    i_b = model.tail_current(p, 24)
    v_swn, v_swp = model.thresholds(p, 1.0, 1.8)
    i_n, i_p = model.pair_currents(p, np.array([v_swp + 0.4, v_swn - 0.4]), 1.8, 24)
    assert i_n[0] == pytest.approx(i_b * (1 + 0.2 * (v_swp + 0.4 - v_swn)) + p["k"] * p["tail_ratio"] * i_b, rel=2e-3)
    assert i_p[1] == pytest.approx(p["tail_ratio"] * i_b * (1 + 0.1 * (v_swp - v_swn + 0.4)) + p["k"] * i_b, rel=2e-3)


def test_mirror_passes_k_times_the_switch_current():
    switch_n, switch_p = model.switch_loop(2.0, 0.3, 0.0, 2e-6, 2.1e-6, 1e-3, 1e-3)
    assert switch_n == pytest.approx(0.6e-6, rel=1e-3) and switch_p == pytest.approx(0.0, abs=1e-18)
    switch_n, switch_p = model.switch_loop(2.0, 0.0, 0.4, 2e-6, 2.1e-6, 1e-3, 1e-3)
    assert switch_p == pytest.approx(0.84e-6, rel=1e-3) and switch_n == pytest.approx(0.0, abs=1e-18)


def test_closed_switch_loop_matches_its_fixed_point():
    tail_n, tail_p, k, s_n, s_p = 2e-6, 2.1e-6, 2.0, 0.3, 0.35
    switch_n, switch_p = model.switch_loop(k, s_n, s_p, tail_n, tail_p, 1.0, 1.0)
    a = b = 0.0
    for _ in range(2000):
        a, b = s_n * (tail_n + k * b), s_p * (tail_p + k * a)
    assert k * k * s_n * s_p > 0.4
    assert switch_n == pytest.approx(a, rel=1e-3) and switch_p == pytest.approx(b, rel=1e-3)


def hard_clamped_loop(k, s_n, s_p, tail_n, tail_p, clamp_n, clamp_p):
    a = b = 0.0
    for _ in range(2000):
        a, b = min(s_n * (tail_n + k * b), clamp_p), min(s_p * (tail_p + k * a), clamp_n)
    return a, b


@pytest.mark.parametrize("s_n, s_p", [(0.9, 0.9), (0.5, 0.6), (0.95, 0.3), (0.3, 0.95)])
def test_clamps_bound_a_loop_that_would_run_away(s_n, s_p):
    tail_n, tail_p, k = 2e-6, 2.1e-6, 2.0
    clamp_n, clamp_p = 1.25 * tail_n, 1.125 * tail_p
    switch_n, switch_p = model.switch_loop(k, s_n, s_p, tail_n, tail_p, clamp_n, clamp_p)
    expected_n, expected_p = hard_clamped_loop(k, s_n, s_p, tail_n, tail_p, clamp_n, clamp_p)
    assert k * k * s_n * s_p >= 0.99
    assert switch_n == pytest.approx(expected_n, rel=0.03) and switch_p == pytest.approx(expected_p, rel=0.03)
    assert switch_n <= clamp_p and switch_p <= clamp_n


def test_small_signal_gm_leaves_the_current_scale_free():
    p = truth()
    scaled = dict(p, top_offset=1.3 * p["top_offset"], **{name: 1.3 * p[name] for name in model.SCALED})
    vcm = np.linspace(0.1, 1.7, 33)
    np.testing.assert_allclose(model.transconductance(scaled, vcm, 1.8, 40, 27),
                               model.transconductance(p, vcm, 1.8, 40, 27), rtol=1e-12)
    assert model.output_current(scaled, 1.3, 0.5, 1.8, 0, 27) == pytest.approx(
        1.3 * model.output_current(p, 1.3, 0.5, 1.8, 0, 27), rel=0.01)


def test_output_current_sign_slope_and_limit_at_mid_supply():
    p = truth()
    gm = model.transconductance(p, 0.9, 1.8, 63, 27)
    assert model.output_current(p, 0.9 + 5e-5, 0.9 - 5e-5, 1.8, 63, 27) == pytest.approx(gm * 1e-4, rel=1e-4)
    assert model.output_current(p, 0.9 - 5e-5, 0.9 + 5e-5, 1.8, 63, 27) == pytest.approx(-gm * 1e-4, rel=1e-4)
    i_n, i_p = model.pair_currents(p, 0.9, 1.8, 63, vid=1.0)
    assert model.output_current(p, 1.4, 0.4, 1.8, 63, 27) == pytest.approx(i_n + i_p, rel=1e-3)
    assert model.output_current(p, 0.4, 1.4, 1.8, 63, 27) == pytest.approx(-(i_n + i_p), rel=1e-3)


def test_folding_node_limits_the_n_pair_near_vdd():
    p = dict(flat(truth()), top_ratio=1.1, top_offset=0.2e-6)
    i_top = model.top_current(p, 63)
    i_n, i_p = model.pair_currents(p, 1.7, 1.8, 63, vid=0.4)
    assert i_top < i_n < 2 * i_top and i_p < 1e-3 * i_n
    limit = 2 * i_top - i_n
    assert model.output_current(p, 1.9, 1.5, 1.8, 63, 27) == pytest.approx(limit, rel=0.02)
    assert model.output_current(p, 1.5, 1.9, 1.8, 63, 27) == pytest.approx(-limit, rel=0.02)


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


# the second set overlaps the hand-overs, so that the loop and its clamps shape the Gm
@pytest.mark.parametrize("change, vdd", [({}, 1.98), ({"v_swn": 0.84, "v_swp": 0.9, "k": 2.3}, 1.8)])
def test_compiled_gm_matches_the_equations(library, change, vdd):
    p = dict(truth(), **change)
    temperature = -40.0
    for code in (5, 47):
        vcm, gm = model_bench.model_sweep(library, p, code, vdd, temperature, 0.02)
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
    np.testing.assert_allclose(current, expected, rtol=1e-3, atol=1e-12)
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


def test_floor_stays_positive_and_follows_large_values():
    assert model.floor(1.0, 1e-3) == pytest.approx(1.0, rel=1e-5)
    assert model.floor(0.0, 1e-3) == pytest.approx(1e-3, rel=1e-12)
    assert model.floor(-1.0, 1e-3) == pytest.approx(1e-6, rel=1e-5)
    assert model.floor(-1e-5, 1e-15) > 0


def test_chord_gm_of_the_equations_is_their_slope():
    p = truth()
    vcm = np.linspace(0.1, 1.7, 17)
    ratio = model.bench_ratio(p)
    np.testing.assert_allclose(model_bench.equations_gm(p, vcm, 1.8, 24, 27),
                               model.transconductance(p, vcm, 1.8, 24, 27, ratio), rtol=1e-4)
