import math

import numpy as np
import pytest

from gmcell import post
from gmcell.measure import MeasurementError


def test_offset_file(tmp_path, capsys):
    (tmp_path / "offset_currents.txt").write_text("i_zero 4e-08\ni_high 2e-08\ni_low -2e-08\nchord 1e-3\n")
    post.offset(tmp_path)
    out = capsys.readouterr().out
    assert "gm_us = 40" in out and "vos_mv = -1\n" in out


@pytest.mark.parametrize("text", ["i_zero 4e-08\ni_high 2e-08\nchord 1e-3\n", "i_zero 4e-08 x\ni_high 1\ni_low 0\nchord 1e-3\n",
                                  "i_zero four\ni_high 2e-08\ni_low -2e-08\nchord 1e-3\n"])
def test_offset_file_bad(tmp_path, text):
    (tmp_path / "offset_currents.txt").write_text(text)
    with pytest.raises(MeasurementError):
        post.offset(tmp_path)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="not written"):
        post.hd3(tmp_path)


def test_columns_garbled(tmp_path):
    (tmp_path / "a.txt").write_text("1 2\n3 x\n")
    with pytest.raises(MeasurementError, match="line 2"):
        post.read_columns(tmp_path / "a.txt", 2)
    (tmp_path / "b.txt").write_text("1 2\n3 4 5\n")
    with pytest.raises(MeasurementError, match="columns"):
        post.read_columns(tmp_path / "b.txt", 2)


def test_follower_files(tmp_path, capsys, write_follower):
    write_follower(tmp_path)
    post.follower(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    margins = [float(line.split("=")[1]) for line in lines if line.startswith("pm_deg")]
    unity = [float(line.split("=")[1]) for line in lines if line.startswith("unity_code0")]
    assert margins == pytest.approx([90.0] * 3, abs=0.5)
    assert unity[0] == pytest.approx(40e-6 / (2 * np.pi * 5e-12) * 1e-6, rel=0.01)


def test_follower_missing_code(tmp_path, write_follower):
    write_follower(tmp_path)
    (tmp_path / "loop_current_code63.txt").unlink()
    with pytest.raises(MeasurementError, match="code63"):
        post.follower(tmp_path)


def _write_noise(folder, text):
    (folder / "noise_contributors.txt").write_text(text)


def test_noise_file(tmp_path, capsys):
    _write_noise(tmp_path, "frequency = 1.0e+05\ninoise_spectrum = 7e-08\n"
                 "onoise.m.x1.xsum.xa.msky130_fd_pr__nfet_01v8 = 3e-08\n"
                 "onoise.m.x1.xsum.xa.msky130_fd_pr__nfet_01v8.1overf = 3e-08\n"
                 "onoise.m.x1.xin.xb.msky130_fd_pr__pfet_01v8 = 4e-08\nonoise.r.x1.r1 = 1e-09\n")
    post.noise(tmp_path)
    out = capsys.readouterr().out
    assert "contributor 1: x1.xin sky130_fd_pr__pfet_01v8" in out
    assert "noise_share1_pct = 63.97" in out
    assert "noise_share2_pct = 35.99" in out
    assert "noise_flicker2_pct = 100" in out


def test_noise_file_counts_poly_resistors(tmp_path, capsys):
    _write_noise(tmp_path, "inoise_spectrum = 7e-08\n"
                 "onoise.m.x1.xsum.xa.msky130_fd_pr__nfet_01v8 = 2e-08\n"
                 "onoise.m.x1.xin.xb.msky130_fd_pr__pfet_01v8 = 1e-08\n"
                 "onoise_r.x1.xsum.xr1.x0.rbody = 3e-08\n"
                 "onoise_r.x1.xsum.xr1.x0.rbody_1overf = 0\n"
                 "onoise_r.x1.xsum.xr1.x0.rbody_thermal = 3e-08\n"
                 "onoise_r.x1.xsum.xr2.x0.rhead = 1e-08\n"
                 "onoise_r.x1.xsum.xr2.x0.rhead_thermal = 1e-08\n")
    post.noise(tmp_path)
    out = capsys.readouterr().out
    assert "contributor 1: x1.xsum poly resistors" in out
    assert "noise_share1_pct = 66.67" in out
    assert "noise_flicker1_pct = 0" in out
    assert "contributor 3: x1.xin sky130_fd_pr__pfet_01v8" in out


def test_noise_file_resistor_without_block(tmp_path):
    _write_noise(tmp_path, "onoise.m.x1.a.msky = 3e-08\nonoise.m.x1.b.msky = 4e-08\nonoise_r.r1.rbody = 1e-9\n")
    with pytest.raises(MeasurementError, match="no block path"):
        post.noise(tmp_path)


@pytest.mark.parametrize("text", ["onoise.m.x1.a.msky = 3e-08\nonoise.m.x1.b.msky 4e-08\nonoise.r.r1 = 1e-9\n",
                                  "onoise.m.x1.a.msky = 3e-08\nonoise.m.x1.b.msky = four\nonoise.r.r1 = 1e-9\n",
                                  "onoise.m.x1.a.msky = 3e-08\nonoise.m.x1.b.msky = 4e-08\n"])
def test_noise_file_bad(tmp_path, text):
    _write_noise(tmp_path, text)
    with pytest.raises(MeasurementError):
        post.noise(tmp_path)


def test_noise_file_missing(tmp_path):
    with pytest.raises(MeasurementError, match="not written"):
        post.noise(tmp_path)


def test_follower_excess_phase(tmp_path, capsys, write_follower):
    write_follower(tmp_path)
    post.follower(tmp_path)
    excess = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines() if line.startswith("excess")]
    assert len(excess) == 3
    assert excess == pytest.approx([0.0] * 3, abs=0.5)


def _write_wake(folder, delay=3e-6):
    time = np.linspace(0, 21e-6, 4201)
    rising = np.where(time < 1e-6 + delay, 0.0, 1.0)
    columns = [time, -30e-6 * rising, 1.8 - 0.2 * rising, 0.8 * rising, 0.4 * rising, 1.2 * rising]
    np.savetxt(folder / "wake.txt", np.column_stack(columns))
    (folder / "wake_window.txt").write_text("fall 1e-06\n")


def test_wake_files(tmp_path, capsys):
    _write_wake(tmp_path)
    post.wake(tmp_path)
    out = capsys.readouterr().out
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}
    assert values["wake_us"] == pytest.approx(3.0, abs=0.01)
    assert values["idd_final_ua"] == pytest.approx(30.0)


def test_wake_without_window(tmp_path):
    _write_wake(tmp_path)
    (tmp_path / "wake_window.txt").unlink()
    with pytest.raises(MeasurementError, match="not written"):
        post.wake(tmp_path)


def test_wake_lpf_file(tmp_path, capsys):
    time = np.linspace(0, 21e-6, 4201)
    out = np.where(time < 2e-6, 0.6, 0.9 - 0.3 * np.exp(-(time - 2e-6) / 125e-9))
    np.savetxt(tmp_path / "wake_lpf.txt", np.column_stack([time, out]))
    (tmp_path / "wake_window.txt").write_text("fall 1e-06\n")
    post.wake_lpf(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    settle = float(lines[-1].split(" = ")[1])
    assert settle == pytest.approx(1.0 + 0.125 * math.log(300), abs=0.01)


def _write_charge(folder, sign):
    # a 2 uA pulse for 1 us after PD falls at 1 us, on a settled current of 10 nA
    time = np.linspace(0, 10e-6, 10001)
    current = 10e-9 + sign * np.where((time >= 2e-6) & (time < 3e-6), 2e-6, 0.0)
    np.savetxt(folder / "wake_charge.txt", np.column_stack([time, current]))
    (folder / "wake_window.txt").write_text("fall 1e-06\n")


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_wake_charge_of_a_pulse_both_signs(tmp_path, capsys, sign):
    _write_charge(tmp_path, sign)
    post.wake_charge(tmp_path)
    out = capsys.readouterr().out
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}
    assert values["charge_peak_pc"] == pytest.approx(sign * 2.0, abs=0.01)
    assert values["step_on_5pf_mv"] == pytest.approx(sign * 400.0, abs=2)
    assert values["settled_out_na"] == pytest.approx(10.0, abs=0.01)


def test_wake_charge_without_window_or_record(tmp_path):
    _write_charge(tmp_path, 1.0)
    (tmp_path / "wake_window.txt").unlink()
    with pytest.raises(MeasurementError):
        post.wake_charge(tmp_path)
    (tmp_path / "wake_window.txt").write_text("fall 9.5e-06\n")
    with pytest.raises(MeasurementError, match="too soon"):
        post.wake_charge(tmp_path)
