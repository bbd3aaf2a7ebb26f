"""Datasheet plots from a signoff run folder and the curve runs, as small PNG files."""

import argparse
import itertools
import math
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

matplotlib.rcParams.update({"axes.titlesize": 10, "axes.labelsize": 9, "xtick.labelsize": 8, "ytick.labelsize": 8})

from gmcell import measure, post  # noqa: E402
from gmcell.measure import MeasurementError  # noqa: E402

CORNER_ORDER = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:green",
                  "ff_hot": "tab:red"}
SPARE_COLOURS = ("tab:orange", "tab:brown", "tab:pink", "tab:olive", "tab:cyan", "tab:gray")
TARGET_US = 40.0
TARGET_TOLERANCE = 0.03
GAIN_LIMIT_DB = 50.0
FOLLOWER_CODES = post.CODES
SIZE_INCHES = (6.4, 4.0)
DPI = 100
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def read_table(path, columns):
    """Named columns of a CSV file with a header line. Every field must be a finite number."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")
    header = [field.strip() for field in lines[0][1].split(",")]
    missing = [column for column in columns if column not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} in the header")
    rows = []
    for number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(header):
            raise MeasurementError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path} line {number}: not numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path} line {number}: a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    return {column: data[:, header.index(column)] for column in columns}


def rising(values, name, path):
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{path}: {name} does not rise")


def printed_figures(path):
    """The `name = number` lines of a bench's log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    values = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def printed_code(folder):
    """The trim code that a command bench printed."""
    figures = printed_figures(Path(folder) / "command.log")
    code = figures.get("code")
    if code is None or not math.isfinite(code) or code != int(code) or not 0 <= code <= 63:
        raise MeasurementError(f"{folder}: no valid trim code printed in command.log")
    return int(code)


def corner_runs(folder, bench):
    """{corner: run folder} of one bench under FOLDER/spec/BENCH, the main corners first."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise MeasurementError(f"{base} does not exist: the {bench} bench was not run there")
    found = {path.name: path for path in base.iterdir() if path.is_dir()}
    if not found:
        raise MeasurementError(f"{base} holds no corner")
    order = [name for name in CORNER_ORDER if name in found] + sorted(set(found) - set(CORNER_ORDER))
    return {name: found[name] for name in order}


def gm_sweep(path):
    table = read_table(path, ("vcm", "gm_up_us", "gm_down_us"))
    rising(table["vcm"], "vcm", path)
    if np.any(table["gm_up_us"] <= 0) or np.any(table["gm_down_us"] <= 0):
        raise MeasurementError(f"{path}: Gm is zero or negative")
    return table


def gm_code(path):
    table = read_table(path, ("code", "gm_us"))
    codes = table["code"]
    if np.any(codes != np.round(codes)) or codes[0] < 0 or codes[-1] > 63:
        raise MeasurementError(f"{path}: codes must be whole numbers from 0 to 63")
    rising(codes, "code", path)
    if np.any(table["gm_us"] <= 0):
        raise MeasurementError(f"{path}: Gm is zero or negative")
    return table


def gain_out(path):
    table = read_table(path, ("code", "vout_v", "gain_db"))
    curves = {}
    for code in np.unique(table["code"]):
        pick = table["code"] == code
        levels = table["vout_v"][pick]
        rising(levels, f"vout_v of code {code:g}", path)
        curves[int(code)] = (levels, table["gain_db"][pick])
    return curves


def cin_cm(path):
    table = read_table(path, ("vcm_v", "cin_ff"))
    rising(table["vcm_v"], "vcm_v", path)
    return table


def drift_temp(path):
    table = read_table(path, ("temp_c", "gm_us"))
    rising(table["temp_c"], "temp_c", path)
    if np.any(table["gm_us"] <= 0):
        raise MeasurementError(f"{path}: Gm is zero or negative")
    return table


def step(path):
    table = read_table(path, ("time_s", "out_v"))
    if np.any(np.diff(table["time_s"]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return table


def loop_response(folder, code):
    """Frequency and complex loop gain of the follower at one code, from its two injection runs."""
    folder = Path(folder)
    try:
        voltage = post.read_columns(folder / f"loop_voltage_code{code}.txt", 6)
        current = post.read_columns(folder / f"loop_current_code{code}.txt", 3)
    except MeasurementError as error:
        raise MeasurementError(f"{folder}: {error}") from None
    if voltage.shape[0] != current.shape[0] or not np.allclose(voltage[:, 0], current[:, 0]):
        raise MeasurementError(f"{folder}, code {code}: injection runs have different frequencies")
    gain = measure.loop_gain(voltage[:, 1] + 1j * voltage[:, 2], voltage[:, 4] + 1j * voltage[:, 5],
                             current[:, 1] + 1j * current[:, 2])
    return voltage[:, 0], gain


def colours(corners):
    """A fixed colour for each main corner, and the spare ones in turn for the others."""
    spare = itertools.cycle(SPARE_COLOURS)
    return {corner: CORNER_COLOURS.get(corner) or next(spare) for corner in corners}


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True, squeeze=False)
    return figure, [axis for axis in axes[:, 0]]


def save(figure, path, title, sources):
    """Write the PNG with its generator and input folders in the metadata."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    for axis in figure.axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    described = ", ".join(str(source) for source in sources)
    metadata = {"Title": title, "Description": f"generated by gmcell/plots.py from {described}",
                "Source": described, "Software": f"gmcell/plots.py, matplotlib {matplotlib.__version__}"}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)
    return path


def plot_gm_cm(run_folder, out_folder):
    run_folder, out_folder = Path(run_folder), Path(out_folder)
    runs = corner_runs(run_folder, "trim")
    data = {corner: (gm_sweep(folder / "gm_sweep.csv"), printed_code(folder)) for corner, folder in runs.items()}
    figure, (axis,) = new_figure()
    shade = colours(data)
    for corner, (table, code) in data.items():
        axis.plot(table["vcm"], table["gm_up_us"], color=shade[corner], label=f"{corner}, code {code}")
        axis.plot(table["vcm"], table["gm_down_us"], color=shade[corner], linestyle=":")
    axis.axhline(TARGET_US, color="grey", linewidth=0.8)
    axis.set_xlabel("input common mode (V)")
    axis.set_ylabel("Gm (uS)")
    axis.set_title("Gm at the trimmed code, OUT at VDD/2 (dotted: down sweep)")
    axis.legend(fontsize=8)
    return save(figure, out_folder / "gm_cm.png", "Gm against common mode", [run_folder / "spec" / "trim"])


def plot_gm_code(curves_folder, out_folder):
    curves_folder, out_folder = Path(curves_folder), Path(out_folder)
    runs = corner_runs(curves_folder, "gm_code")
    data = {corner: gm_code(folder / "gm_code.csv") for corner, folder in runs.items()}
    figure, (axis,) = new_figure()
    shade = colours(data)
    axis.axhspan(TARGET_US * (1 - TARGET_TOLERANCE), TARGET_US * (1 + TARGET_TOLERANCE), color="grey", alpha=0.2)
    for corner, table in data.items():
        axis.plot(table["code"], table["gm_us"], color=shade[corner], label=corner)
    axis.set_xlabel("trim code")
    axis.set_ylabel("Gm (uS)")
    axis.set_xlim(0, 63)
    axis.set_title("Gm at VDD/2 against trim code (band: 40 uS within 3%)")
    axis.legend(fontsize=8)
    return save(figure, out_folder / "gm_code.png", "Gm against trim code", [curves_folder / "spec" / "gm_code"])


def plot_loop_gain(run_folder, out_folder, corner="tt"):
    out_folder = Path(out_folder)
    folder = Path(run_folder) / "spec" / "follower" / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder} does not exist: the follower bench was not run at {corner}")
    data = {code: loop_response(folder, code) for code in FOLLOWER_CODES}
    figure, (magnitude, phase) = new_figure(rows=2)
    for code, (frequency, gain) in data.items():
        margin, crossing = measure.phase_margin(frequency, gain)
        label = f"code {code}, {crossing * 1e-6:.2f} MHz, PM {margin:.1f} deg"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_title(f"Follower loop gain on 5 pF at {corner}, input at VDD/2")
    magnitude.legend(fontsize=8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    return save(figure, out_folder / "loop_gain.png", "Follower loop gain", [folder])


def plot_lpf_step(run_folder, out_folder):
    run_folder, out_folder = Path(run_folder), Path(out_folder)
    runs = corner_runs(run_folder, "lpf")
    data = {corner: step(folder / "step.csv") for corner, folder in runs.items()}
    figure, (axis,) = new_figure()
    shade = colours(data)
    for corner, table in data.items():
        axis.plot(table["time_s"] * 1e6, table["out_v"], color=shade[corner], label=corner)
    axis.ticklabel_format(axis="y", useOffset=False)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUT (V)")
    axis.set_title("Trimmed gm-C low-pass on 5 pF, 20 mV input step")
    axis.legend(fontsize=8)
    return save(figure, out_folder / "lpf_step.png", "Low-pass step response", [run_folder / "spec" / "lpf"])


def plot_gain_out(curves_folder, out_folder):
    curves_folder, out_folder = Path(curves_folder), Path(out_folder)
    runs = corner_runs(curves_folder, "gain_out")
    data = {corner: (gain_out(folder / "gain_out.csv"), printed_code(folder)) for corner, folder in runs.items()}
    figure, (axis,) = new_figure()
    shade = colours(data)
    for corner, (curves, trimmed) in data.items():
        for code, (levels, gains) in curves.items():
            style = "--" if code == trimmed and code != 32 else "-"
            note = ", trimmed" if code == trimmed else ""
            axis.plot(levels, gains, color=shade[corner], linestyle=style, label=f"{corner}, code {code}{note}")
    axis.axhline(GAIN_LIMIT_DB, color="grey", linewidth=0.8)
    axis.set_xlabel("output voltage (V)")
    axis.set_ylabel("open-loop DC gain (dB)")
    axis.set_title("Open-loop DC gain against output voltage, input at VDD/2")
    axis.legend(fontsize=7)
    return save(figure, out_folder / "gain_out.png", "Open-loop gain against output voltage",
                [curves_folder / "spec" / "gain_out"])


def plot_cin_cm(curves_folder, out_folder):
    curves_folder, out_folder = Path(curves_folder), Path(out_folder)
    runs = corner_runs(curves_folder, "cin_cm")
    data = {corner: cin_cm(folder / "cin_cm.csv") for corner, folder in runs.items()}
    figure, (axis,) = new_figure()
    shade = colours(data)
    for corner, table in data.items():
        axis.plot(table["vcm_v"], table["cin_ff"], color=shade[corner], label=corner)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("input common mode (V)")
    axis.set_ylabel("input capacitance (fF)")
    axis.set_title("Capacitance into INP at 1 kHz, INN at AC ground, code 32")
    axis.legend(fontsize=8)
    return save(figure, out_folder / "cin_cm.png", "Input capacitance against common mode",
                [curves_folder / "spec" / "cin_cm"])


def plot_drift_temp(curves_folder, out_folder):
    curves_folder, out_folder = Path(curves_folder), Path(out_folder)
    runs = corner_runs(curves_folder, "drift_temp")
    data = {corner: drift_temp(folder / "drift_temp.csv") for corner, folder in runs.items()}
    figure, (axis,) = new_figure()
    shade = colours(data)
    for corner, table in data.items():
        axis.plot(table["temp_c"], table["gm_us"], color=shade[corner], marker="o", markersize=3, label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("Gm (uS)")
    axis.set_title("Gm at VDD/2 against temperature at code 32, IBIAS fixed at 10 uA")
    axis.legend(fontsize=8)
    return save(figure, out_folder / "drift_temp.png", "Gm drift over temperature",
                [curves_folder / "spec" / "drift_temp"])


RUN_PLOTS = {"gm_cm": plot_gm_cm, "loop_gain": plot_loop_gain, "lpf_step": plot_lpf_step}
CURVE_PLOTS = {"gm_code": plot_gm_code, "gain_out": plot_gain_out, "cin_cm": plot_cin_cm,
               "drift_temp": plot_drift_temp}


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a signoff run folder and the curve runs")
    parser.add_argument("run_folder", type=Path, help="signoff run or sim --out folder, holding spec/BENCH/CORNER")
    parser.add_argument("curves_folder", type=Path, help="sim --out folder of benches/curves/curves.toml")
    parser.add_argument("out_folder", type=Path)
    parser.add_argument("--only", help="comma-separated plot names: " + ", ".join([*RUN_PLOTS, *CURVE_PLOTS]))
    args = parser.parse_args(argv)

    names = [*RUN_PLOTS, *CURVE_PLOTS]
    if args.only:
        names = [name.strip() for name in args.only.split(",")]
        unknown = [name for name in names if name not in RUN_PLOTS and name not in CURVE_PLOTS]
        if unknown:
            parser.error(f"unknown plot {', '.join(unknown)}")

    # every plot is tried, so that one missing run does not hide the state of the others
    failed = []
    for name in names:
        try:
            if name in RUN_PLOTS:
                path = RUN_PLOTS[name](args.run_folder, args.out_folder)
            else:
                path = CURVE_PLOTS[name](args.curves_folder, args.out_folder)
        except MeasurementError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"{path} ({path.stat().st_size // 1024} kB)")
    if failed:
        print(f"plots: not written: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
