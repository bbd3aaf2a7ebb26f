import math

import numpy as np
import pytest

from gmcell import measure
from gmcell.measure import MeasurementError


def test_gm_chord_known_value_and_sign():
    assert measure.gm_chord(2e-8, -2e-8, 1e-3)[0] == pytest.approx(4e-5)
    assert measure.gm_chord(-2e-8, 2e-8, 1e-3)[0] == pytest.approx(-4e-5)
    assert measure.gm_chord(2e-8, -2e-8, 0.5e-3)[0] == pytest.approx(8e-5)


@pytest.mark.parametrize("high, low, step", [([1e-8], [1e-8, 2e-8], 1e-3), (None, [1e-8], 1e-3),
                                             ([1e-8], [0.0], 2e-3), ([float("nan")], [0.0], 1e-3)])
def test_gm_chord_bad_input(high, low, step):
    with pytest.raises(MeasurementError):
        measure.gm_chord(high, low, step)


def test_ratio_known_value_both_orders():
    assert measure.max_min_ratio([40e-6, 20e-6, 30e-6]) == pytest.approx(2.0)
    assert measure.max_min_ratio([20e-6, 40e-6]) == pytest.approx(2.0)
    assert measure.max_min_ratio([40e-6, 20e-6]) == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[40e-6], [40e-6, -1e-6], [40e-6, 0.0], [40e-6, float("nan")], "garbage", []])
def test_ratio_bad_input(values):
    with pytest.raises(MeasurementError):
        measure.max_min_ratio(values)


def test_worst_both_orders():
    assert measure.worst({"a": 1.0, "b": 3.0}, "max") == ("b", 3.0)
    assert measure.worst({"b": 3.0, "a": 1.0}, "max") == ("b", 3.0)
    assert measure.worst({"a": 1.0, "b": 3.0}, "min") == ("a", 1.0)
    assert measure.worst({"b": 3.0, "a": 1.0}, "min") == ("a", 1.0)


@pytest.mark.parametrize("figures, pick", [({}, "max"), ({"a": None}, "max"), ({"a": float("nan"), "b": 1.0}, "min"),
                                           ({"a": 1.0}, "mean")])
def test_worst_bad_input(figures, pick):
    with pytest.raises(MeasurementError):
        measure.worst(figures, pick)


def test_offset_known_value():
    assert measure.offset_mv(40e-9, 40e-6) == pytest.approx(-1.0)
    assert measure.offset_mv(-40e-9, 20e-6) == pytest.approx(2.0)


@pytest.mark.parametrize("current, gm", [(None, 40e-6), (1e-9, 0.0), (1e-9, -40e-6), (float("nan"), 40e-6), (1e-9, None)])
def test_offset_bad_input(current, gm):
    with pytest.raises(MeasurementError):
        measure.offset_mv(current, gm)


def _injection_runs(g, y_driver, y_load):
    v_load = y_driver / (y_driver + g + y_load)
    v_driver = v_load - 1
    i_probe = -y_load / (g + y_driver + y_load)
    return v_driver, v_load, i_probe


def test_loop_gain_matches_return_ratio():
    frequency = np.logspace(2, 8, 61)
    s = 2j * np.pi * frequency
    g, y_driver, y_load = 40e-6, 1e-8 + s * 5e-12, 1e-9 + s * 0.2e-12
    gain = measure.loop_gain(*_injection_runs(g, y_driver, y_load))
    np.testing.assert_allclose(gain, g / (y_driver + y_load), rtol=1e-9)


def test_loop_gain_bad_input():
    with pytest.raises(MeasurementError):
        measure.loop_gain([1.0, 2.0], [1.0], [1.0, 1.0])
    with pytest.raises(MeasurementError):
        measure.loop_gain([1.0], [0.0], [1.0])


def _two_pole(frequency, dc=1000.0, pole1=1e3, pole2=1e6):
    s = 1j * np.asarray(frequency)
    return dc / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_two_poles():
    frequency = np.logspace(1, 8, 701)
    margin, crossing = measure.phase_margin(frequency, _two_pole(frequency))
    assert margin == pytest.approx(51.9, abs=0.3)
    assert crossing == pytest.approx(0.786e6, rel=0.01)


def test_phase_margin_one_pole():
    frequency = np.logspace(1, 8, 701)
    margin, _ = measure.phase_margin(frequency, _two_pole(frequency, pole2=1e12))
    assert margin == pytest.approx(90.0, abs=0.3)


def test_phase_margin_bad_input():
    frequency = np.logspace(1, 8, 701)
    with pytest.raises(MeasurementError, match="sign"):
        measure.phase_margin(frequency, -_two_pole(frequency))
    with pytest.raises(MeasurementError, match="never"):
        measure.phase_margin(frequency[:100], _two_pole(frequency[:100]))
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency[::-1], _two_pole(frequency[::-1]))
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, _two_pole(frequency) / 1e4)


def _step(f3db, swing, stop_taus=12.0):
    tau = 1 / (2 * math.pi * f3db)
    time = np.linspace(0, 1e-6 + stop_taus * tau, 4001)
    value = 0.9 + swing * np.where(time > 1e-6, 1 - np.exp(-(time - 1e-6) / tau), 0.0)
    return time, value


@pytest.mark.parametrize("swing", [0.02, -0.02])
def test_f3db_known_value(swing):
    time, value = _step(1.273e6, swing)
    assert measure.f3db_from_step(time, value, 1e-6) == pytest.approx(1.273e6, rel=0.005)
    time, value = _step(2.546e6, swing)
    assert measure.f3db_from_step(time, value, 1e-6) == pytest.approx(2.546e6, rel=0.005)


def test_f3db_bad_input():
    time, value = _step(1.273e6, 0.02)
    with pytest.raises(MeasurementError, match="did not move"):
        measure.f3db_from_step(time, np.full_like(time, 0.9), 1e-6)
    with pytest.raises(MeasurementError, match="settled"):
        measure.f3db_from_step(*_step(1.273e6, 0.02, stop_taus=1.5), 1e-6)
    with pytest.raises(MeasurementError):
        measure.f3db_from_step([], [], 1e-6)
    with pytest.raises(MeasurementError):
        measure.f3db_from_step(time, value, 1.0)


@pytest.mark.parametrize("level, expect", [(0.01, -40.0), (0.02, -33.98)])
def test_harmonic_known_value(level, expect):
    time = np.linspace(0, 5e-4, 20001)
    phase = 2 * np.pi * 1e4 * time
    value = 1e-6 * (np.sin(phase) + level * np.sin(3 * phase + 0.4)) + 3e-9
    assert measure.harmonic_dbc(time, value, 1e4) == pytest.approx(expect, abs=0.05)


def test_harmonic_bad_input():
    time = np.linspace(0, 1.5e-4, 2001)
    with pytest.raises(MeasurementError, match="two periods"):
        measure.harmonic_dbc(time, np.sin(2 * np.pi * 1e4 * time), 1e4)
    with pytest.raises(MeasurementError):
        measure.harmonic_dbc(time, np.full(3, 1.0), 1e4)


def test_excess_phase_of_a_second_pole():
    frequency = np.logspace(2, 8, 241)
    s = 2j * np.pi * frequency
    gain = 1e3 / (1 + s / (2 * np.pi * 1e3)) / (1 + s / (2 * np.pi * 20e6))
    expected = math.degrees(math.atan(1.273e6 / 20e6)) - (90 - math.degrees(math.atan(1.273e6 / 1e3)))
    assert measure.excess_phase(frequency, gain, 1.273e6) == pytest.approx(expected, abs=0.05)
    assert measure.excess_phase(frequency, gain, 1.273e6) == pytest.approx(3.6, abs=0.1)
    faster = 1e3 / (1 + s / (2 * np.pi * 1e3)) / (1 + s / (2 * np.pi * 40e6))
    assert measure.excess_phase(frequency, faster, 1.273e6) < measure.excess_phase(frequency, gain, 1.273e6)


@pytest.mark.parametrize("at", [50.0, 2e8])
def test_excess_phase_outside_sweep(at):
    frequency = np.logspace(2, 8, 61)
    with pytest.raises(MeasurementError):
        measure.excess_phase(frequency, 1e3 / (1 + 2j * np.pi * frequency / 1e3), at)


def test_excess_phase_inverted_loop():
    frequency = np.logspace(2, 8, 61)
    with pytest.raises(MeasurementError, match="sign"):
        measure.excess_phase(frequency, -1e3 / (1 + 2j * np.pi * frequency / 1e3), 1e6)


def test_noise_shares_known_split_both_orders():
    entries = {
        "onoise.m.x1.a.msky": 3e-8, "onoise.m.x1.a.msky.id": math.sqrt(5e-16), "onoise.m.x1.a.msky.1overf": 2e-8,
        "onoise.m.x1.b.msky": 4e-8, "onoise.m.x1.b.msky.id": 4e-8, "onoise.m.x1.b.msky.1overf": 0.0,
        "onoise_spectrum": 5e-8,
    }
    ranked = measure.noise_shares(entries)
    assert [name for name, _, _ in ranked] == ["m.x1.b.msky", "m.x1.a.msky"]
    assert ranked[0][1] == pytest.approx(16 / 25)
    assert ranked[1][1] == pytest.approx(9 / 25)
    assert ranked[1][2] == pytest.approx(4 / 9)
    assert ranked[0][2] == pytest.approx(0.0)
    swapped = dict(entries, **{"onoise.m.x1.a.msky": 4e-8, "onoise.m.x1.b.msky": 3e-8})
    assert [name for name, _, _ in measure.noise_shares(swapped)] == ["m.x1.a.msky", "m.x1.b.msky"]


def test_noise_shares_count_kit_resistors_both_orders():
    entries = {
        "onoise.m.x1.xsum.xmb1.msky130_fd_pr__nfet_01v8_lvt": 3e-8,
        "onoise.m.x1.xsum.xmb1.msky130_fd_pr__nfet_01v8_lvt.id": 3e-8,
        "onoise_r.x1.xsum.xrb1.x0.rbody": 4e-8, "onoise_r.x1.xsum.xrb1.x0.rbody_thermal": 4e-8,
        "onoise_r.x1.xsum.xrb1.x0.rbody_1overf": 0.0,
        "onoise_rinp": 9e-8, "onoise_spectrum": 5e-8,
    }
    ranked = measure.noise_shares(entries)
    assert [name for name, _, _ in ranked] == ["res.x1.xsum.xrb1.x0.rbody", "m.x1.xsum.xmb1.msky130_fd_pr__nfet_01v8_lvt"]
    assert ranked[0][1] == pytest.approx(16 / 25)
    swapped = dict(entries, **{"onoise_r.x1.xsum.xrb1.x0.rbody": 2e-8})
    ranked = measure.noise_shares(swapped)
    assert ranked[0][0].startswith("m.") and ranked[0][1] == pytest.approx(9 / 13)
    grouped = measure.noise_groups(measure.noise_shares(entries))
    assert grouped[0][0] == "x1.xsum poly resistors"


@pytest.mark.parametrize("entries", [{}, {"onoise_spectrum": 1e-8}, {"onoise.r.r1": float("nan")},
                                     {"onoise.r.r1": -1e-9}, {"onoise.r.r1": 0.0},
                                     {"onoise_r.x1.xin.xrn1.x0.rbody": float("nan")}])
def test_noise_shares_bad_input(entries):
    with pytest.raises(MeasurementError):
        measure.noise_shares(entries)


def test_noise_groups_sum_fingers_both_orders():
    shares = [("m.x1.xsum.x0.msky130_fd_pr__nfet_01v8_lvt", 0.3, 0.1),
              ("m.x1.xsum.x9.msky130_fd_pr__nfet_01v8_lvt", 0.3, 0.3),
              ("m.x1.xin.xn1.msky130_fd_pr__nfet_01v8_lvt", 0.35, 0.0),
              ("r.x1.xdac.r1", 0.05, 0.0)]
    for order in (shares, shares[::-1]):
        ranked = measure.noise_groups(order)
        assert ranked[0][0] == "x1.xsum sky130_fd_pr__nfet_01v8_lvt"
        assert ranked[0][1] == pytest.approx(0.6)
        assert ranked[0][2] == pytest.approx(0.2)
        assert ranked[1][0] == "x1.xin sky130_fd_pr__nfet_01v8_lvt"
        assert ranked[2] == ("x1.xdac r", pytest.approx(0.05), 0.0)


@pytest.mark.parametrize("shares", [[], [("m", 1.0, 0.0)], [("m.x1", 1.0, 0.0)]])
def test_noise_groups_bad_input(shares):
    with pytest.raises(MeasurementError):
        measure.noise_groups(shares)


def test_lag_of_a_pole_both_signs():
    reference = 40e-6 + 0j
    for pole, expected in ((20e6, math.degrees(math.atan(1.273e6 / 20e6))), (10e6, 7.255)):
        value = reference / (1 + 1j * 1.273e6 / pole)
        assert measure.lag_deg(reference, value) == pytest.approx(expected, abs=0.01)
    assert measure.lag_deg(reference, reference * (1 + 0.05j)) == pytest.approx(-2.862, abs=0.01)
    assert measure.lag_deg(-reference, -reference / (1 + 0.05j)) == pytest.approx(2.862, abs=0.01)


@pytest.mark.parametrize("reference, value", [(40e-6, -40e-6), (40e-6, 0.0), (0.0, 1e-6),
                                              (float("nan"), 1e-6), ("garbled", 1e-6), (None, 1e-6)])
def test_lag_bad_input(reference, value):
    with pytest.raises(MeasurementError):
        measure.lag_deg(reference, value)


# settling after a wake

def test_settling_time_of_a_decaying_exponential():
    time = np.linspace(0, 20e-6, 20001)
    start, tau = 1e-6, 1e-6
    value = np.where(time < start, 0.0, 1.0 - np.exp(-(time - start) / tau))
    settle, final = measure.settling_time(time, value, start, 0.01, 1e-6)
    assert final == pytest.approx(1.0, abs=1e-6)
    assert settle == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settling_time_waits_for_the_last_excursion():
    time = np.linspace(0, 10e-6, 10001)
    value = np.zeros_like(time)
    value[(time > 4e-6) & (time < 4.5e-6)] = 0.1
    settle, _ = measure.settling_time(time, value, 1e-6, 0.005, 1e-6)
    assert settle == pytest.approx(3.5e-6, abs=2e-9)


def test_settling_time_already_settled_and_never_settled():
    time = np.linspace(0, 10e-6, 1001)
    assert measure.settling_time(time, np.ones_like(time), 1e-6, 1e-3, 1e-6) == (0.0, 1.0)
    ramp = time / time[-1]
    settle, _ = measure.settling_time(time, ramp, 1e-6, 1e-3, 1e-6)
    assert settle == pytest.approx(9e-6)


@pytest.mark.parametrize("start, band, tail", [(9.5e-6, 1e-3, 1e-6), (1e-6, 0.0, 1e-6), (-1.0, 1e-3, 1e-6)])
def test_settling_time_bad_window(start, band, tail):
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasurementError):
        measure.settling_time(time, np.ones_like(time), start, band, tail)
