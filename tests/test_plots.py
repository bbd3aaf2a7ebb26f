import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from gmcell import plots
from gmcell.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
GAIN_BENCH = Path(__file__).resolve().parent.parent / "benches" / "curves" / "gain_out.py"


def _gain_bench():
    spec = importlib.util.spec_from_file_location("gain_out", GAIN_BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_gm_sweep_known():
    table = plots.gm_sweep(CASES / "plots_gm_sweep.csv")
    assert list(table) == ["vcm", "gm_up_us", "gm_down_us"]
    assert table["vcm"].tolist() == [0.1, 0.9, 1.7]
    assert table["gm_up_us"].tolist() == [40.5, 41.2, 39.8]
    assert table["gm_down_us"].tolist() == [40.6, 41.2, 39.7]


@pytest.mark.parametrize("name, message", [
    ("plots_gm_sweep_garbled.csv", "line 3: not numbers"),
    ("plots_gm_sweep_columns.csv", "no column gm_up_us, gm_down_us"),
    ("plots_gm_sweep_short.csv", "line 3: 5 fields, expected 6"),
    ("plots_gm_sweep_absent.csv", "was not written"),
])
def test_gm_sweep_bad(name, message):
    with pytest.raises(MeasurementError, match=message):
        plots.gm_sweep(CASES / name)


def test_table_needs_two_rows(tmp_path):
    path = tmp_path / "one.csv"
    path.write_text("vcm,gm_up_us,gm_down_us\n0.1,40,40\n")
    with pytest.raises(MeasurementError, match="fewer than two rows"):
        plots.gm_sweep(path)
    path.write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        plots.gm_sweep(path)


def test_gm_code_known_and_order():
    table = plots.gm_code(CASES / "plots_gm_code.csv")
    assert table["code"].tolist() == [0, 1, 2, 3]
    assert table["gm_us"][3] == pytest.approx(27.70)
    with pytest.raises(MeasurementError, match="code does not rise"):
        plots.gm_code(CASES / "plots_gm_code_order.csv")


def test_gain_out_grouped_by_code():
    curves = plots.gain_out(CASES / "plots_gain_out.csv")
    assert sorted(curves) == [22, 32]
    levels, gains = curves[32]
    assert levels.tolist() == [0.8, 0.9, 1.0]
    assert gains.tolist() == [70.40, 70.46, 70.18]
    assert curves[22][1].tolist() == [70.14, 70.45]


def test_step_known_and_garbled():
    table = plots.step(CASES / "plots_step.csv")
    assert table["time_s"][2] == pytest.approx(1.5e-6)
    assert table["out_v"][-1] - table["out_v"][0] == pytest.approx(0.02)
    with pytest.raises(MeasurementError, match="line 4: a value is not finite"):
        plots.step(CASES / "plots_step_garbled.csv")


def test_printed_code(tmp_path):
    shutil.copy(CASES / "plots_command.log", tmp_path / "command.log")
    assert plots.printed_code(tmp_path) == 22
    shutil.copy(CASES / "plots_command_no_code.log", tmp_path / "command.log")
    with pytest.raises(MeasurementError, match="no valid trim code"):
        plots.printed_code(tmp_path)
    (tmp_path / "command.log").unlink()
    with pytest.raises(MeasurementError, match="not written"):
        plots.printed_code(tmp_path)


def test_corner_runs_order(tmp_path):
    for corner in ("zz_extra", "ff_hot", "tt", "ss_cold"):
        (tmp_path / "spec" / "gm_code" / corner).mkdir(parents=True)
    assert list(plots.corner_runs(tmp_path, "gm_code")) == ["tt", "ss_cold", "ff_hot", "zz_extra"]
    with pytest.raises(MeasurementError, match="was not run"):
        plots.corner_runs(tmp_path, "trim")


def _write_follower(folder, g=40e-6, c_out=5e-12):
    frequency = np.logspace(2, 8, 121)
    s = 2j * np.pi * frequency
    y_driver, y_load = 1e-8 + s * c_out, s * 1e-15
    v_load = y_driver / (y_driver + g + y_load)
    v_driver = v_load - 1
    i_probe = -y_load / (g + y_driver + y_load)
    for code in plots.FOLLOWER_CODES:
        rows = np.column_stack([frequency, v_driver.real, v_driver.imag, frequency, v_load.real, v_load.imag])
        np.savetxt(folder / f"loop_voltage_code{code}.txt", rows)
        np.savetxt(folder / f"loop_current_code{code}.txt", np.column_stack([frequency, i_probe.real, i_probe.imag]))


def test_loop_response_integrator(tmp_path):
    _write_follower(tmp_path)
    frequency, gain = plots.loop_response(tmp_path, 32)
    unity = 40e-6 / (2 * np.pi * 5e-12)
    at = np.argmin(np.abs(frequency - 1e6))
    assert abs(gain[at]) == pytest.approx(unity / frequency[at], rel=0.01)
    assert np.degrees(np.angle(gain[at])) == pytest.approx(-90, abs=1)
    (tmp_path / "loop_current_code63.txt").unlink()
    with pytest.raises(MeasurementError, match="loop_current_code63.txt was not written"):
        plots.loop_response(tmp_path, 63)


def test_gm_code_plot(tmp_path):
    curves = tmp_path / "curves"
    for corner in ("tt", "ss_cold"):
        folder = curves / "spec" / "gm_code" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "plots_gm_code.csv", folder / "gm_code.csv")
    path = plots.plot_gm_code(curves, tmp_path / "out")
    assert path == tmp_path / "out" / "gm_code.png"
    assert 5_000 < path.stat().st_size < 100_000
    with Image.open(path) as image:
        assert image.size == (640, 400)
        assert "generated by gmcell/plots.py" in image.text["Description"]
        assert str(curves / "spec" / "gm_code") in image.text["Source"]


def test_garbled_input_writes_no_plot(tmp_path):
    folder = tmp_path / "run" / "spec" / "lpf" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "plots_step_garbled.csv", folder / "step.csv")
    with pytest.raises(MeasurementError):
        plots.plot_lpf_step(tmp_path / "run", tmp_path / "out")
    assert not (tmp_path / "out" / "lpf_step.png").exists()


def test_main_fails_on_missing_run(tmp_path, capsys):
    folder = tmp_path / "curves" / "spec" / "gm_code" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "plots_gm_code.csv", folder / "gm_code.csv")
    status = plots.main([str(tmp_path / "run"), str(tmp_path / "curves"), str(tmp_path / "out"),
                         "--only", "gm_code,lpf_step"])
    assert status == 1
    assert (tmp_path / "out" / "gm_code.png").exists()
    assert "not written: lpf_step" in capsys.readouterr().err


def test_gain_swing_contiguous():
    swing = _gain_bench().swing
    levels = np.array([0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3])
    # a dip below the floor ends the run, even where the gain recovers further out
    gains = np.array([55.0, 40.0, 60.0, 70.0, 65.0, 52.0, 30.0])
    assert swing(levels, gains, 50.0, 3) == (0.5, 1.1)
    assert swing(levels, gains[::-1], 50.0, 3) == (0.3, 0.9)
    with pytest.raises(MeasurementError, match="below 50"):
        swing(levels, gains, 50.0, 1)
