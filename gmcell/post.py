"""Figures from the files that the decks write, printed as `name = value` for signoff."""

import os
import sys
from pathlib import Path

import numpy as np

from gmcell import measure
from gmcell.measure import MeasurementError

CODES = (0, 32, 63)
F_UNITY = 1.273e6
NOISE_RANKED = 3
WAKE_TAIL = 1e-6
WAKE_IDD_SHARE = 0.01
WAKE_VOLTAGE_BAND = 5e-3
WAKE_LPF_BAND = 1e-3


def read_columns(path, columns):
    """Numeric columns of an ngspice wrdata file; every line must hold exactly `columns` numbers."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise MeasurementError(f"{path.name} line {number}: not numbers") from None
        if len(row) != columns:
            raise MeasurementError(f"{path.name} line {number}: {len(row)} columns, expected {columns}")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path.name} is empty")
    return np.array(rows)


def read_pairs(path, separator=None):
    """Lines of a name and a number, with the separator word between them where one is given."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path.name} was not written")
    shape = f"name {separator} value" if separator else "name value"
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if separator:
            if len(fields) != 3 or fields[1] != separator:
                raise MeasurementError(f"{path.name} line {number}: not '{shape}'")
            fields = [fields[0], fields[2]]
        try:
            if len(fields) != 2:
                raise ValueError
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path.name} line {number}: not '{shape}'") from None
    return values


def read_named(path, names):
    """`name value` lines, every name present once."""
    values = read_pairs(path)
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{Path(path).name}: no {', '.join(missing)}")
    return values


def follower(folder):
    for code in CODES:
        voltage = read_columns(folder / f"loop_voltage_code{code}.txt", 6)
        current = read_columns(folder / f"loop_current_code{code}.txt", 3)
        if not np.allclose(voltage[:, 0], current[:, 0]):
            raise MeasurementError(f"code {code}: injection runs have different frequencies")
        gain = measure.loop_gain(voltage[:, 1] + 1j * voltage[:, 2], voltage[:, 4] + 1j * voltage[:, 5],
                                 current[:, 1] + 1j * current[:, 2])
        margin, crossing = measure.phase_margin(voltage[:, 0], gain)
        print(f"unity_code{code}_mhz = {crossing * 1e-6:.6g}")
        print(f"pm_deg = {margin:.6g}")
        print(f"excess_code{code}_deg = {measure.excess_phase(voltage[:, 0], gain, F_UNITY):.6g}")


def offset(folder):
    values = read_named(folder / "offset_currents.txt", ("i_zero", "i_high", "i_low", "chord"))
    gm = measure.gm_chord(values["i_high"], values["i_low"], values["chord"])[0]
    print(f"gm_us = {gm * 1e6:.6g}")
    print(f"vos_mv = {measure.offset_mv(values['i_zero'], gm):.6g}")


def noise(folder):
    """Shares of the largest contributors to the output noise power at 100 kHz, by model and subcircuit."""
    entries = read_pairs(folder / "noise_contributors.txt", "=")
    ranked = measure.noise_groups(measure.noise_shares(entries))
    if len(ranked) < NOISE_RANKED:
        raise MeasurementError(f"only {len(ranked)} noise sources")
    for place, (source, share, flicker) in enumerate(ranked[:NOISE_RANKED], 1):
        print(f"contributor {place}: {source}")
        print(f"noise_share{place}_pct = {100 * share:.4g}")
        print(f"noise_flicker{place}_pct = {100 * flicker:.4g}")


def hd3(folder):
    record = read_columns(folder / "output_current.txt", 2)
    print(f"hd3_dbc = {measure.harmonic_dbc(record[:, 0], record[:, 1], 10e3):.6g}")


def wake(folder):
    """Wake time: the supply current within 1 % and VREFP, VREFN, SN and SP within 5 mV of their final values."""
    start = read_named(folder / "wake_window.txt", ("fall",))["fall"]
    record = read_columns(folder / "wake.txt", 6)
    time = record[:, 0]
    times = {}
    final_idd = float(np.mean(record[time >= time[-1] - WAKE_TAIL, 1]))
    times["idd"], _ = measure.settling_time(time, record[:, 1], start, WAKE_IDD_SHARE * abs(final_idd), WAKE_TAIL)
    for column, name in enumerate(("vrefp", "vrefn", "sn", "sp"), 2):
        times[name], _ = measure.settling_time(time, record[:, column], start, WAKE_VOLTAGE_BAND, WAKE_TAIL)
    print(f"idd_final_ua = {-1e6 * final_idd:.6g}")
    for name, value in times.items():
        print(f"wake_{name}_us = {1e6 * value:.6g}")
    print(f"wake_us = {1e6 * max(times.values()):.6g}")


def wake_lpf(folder):
    """Wake time of the first-order low-pass: OUT within 1 mV of its final value."""
    start = read_named(folder / "wake_window.txt", ("fall",))["fall"]
    record = read_columns(folder / "wake_lpf.txt", 2)
    settle, final = measure.settling_time(record[:, 0], record[:, 1], start, WAKE_LPF_BAND, WAKE_TAIL)
    print(f"out_final_v = {final:.6g}")
    print(f"wake_lpf_us = {1e6 * settle:.6g}")


def wake_charge(folder):
    """Charge into the held OUT after PD falls, less the settled output current, in pC and as a step on 5 pF."""
    start = read_named(folder / "wake_window.txt", ("fall",))["fall"]
    record = read_columns(folder / "wake_charge.txt", 2)
    time, current = record[:, 0], record[:, 1]
    after = time >= start
    if np.count_nonzero(after) < 4 or time[-1] - start < 2 * WAKE_TAIL:
        raise MeasurementError("the record ends too soon after PD falls")
    settled = float(np.mean(current[time >= time[-1] - WAKE_TAIL]))
    excess = current[after] - settled
    steps = np.diff(time[after]) * 0.5 * (excess[1:] + excess[:-1])
    charge = np.concatenate([[0.0], np.cumsum(steps)])
    peak = charge[np.argmax(np.abs(charge))]
    print(f"settled_out_na = {1e9 * settled:.6g}")
    print(f"current_max_ua = {1e6 * float(np.max(excess)):.6g}")
    print(f"current_min_ua = {1e6 * float(np.min(excess)):.6g}")
    print(f"charge_pc = {1e12 * charge[-1]:.6g}")
    print(f"charge_peak_pc = {1e12 * peak:.6g}")
    print(f"step_on_5pf_mv = {1e3 * peak / 5e-12:.6g}")


def main(argv):
    steps = {"follower": follower, "offset": offset, "hd3": hd3, "noise": noise, "wake": wake,
             "wake_lpf": wake_lpf, "wake_charge": wake_charge}
    if len(argv) != 2 or argv[1] not in steps:
        print(f"usage: python3 -m gmcell.post {'|'.join(steps)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        steps[argv[1]](folder)
    except MeasurementError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
