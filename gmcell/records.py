"""Long records run on the fitted model: HD3 against amplitude, the code map, the low-pass over the code."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from gmcell import bench, measure, model, model_bench, trim
from gmcell.ngspice import SimulationError

HD3_CODE = 24
HD3_FREQUENCY = 10e3
HD3_AMPLITUDES_MVPP = (20, 50, 100, 150, 200, 300, 400)
HD3_REFERENCE_MVPP = 100
MAP_STEP = 0.02
STEP_MV = 20.0
STEP_AT = 1e-6


class RecordError(RuntimeError):
    pass


class Run:
    """Fitted parameters and the corner of one model bench run."""

    def __init__(self, folder):
        self.folder = Path(folder)
        path = self.folder / "params.json"
        try:
            saved = json.loads(path.read_text())
            self.parameters = model.complete(saved["parameters"])
            self.vdd = float(saved["vdd"])
            self.temperature = float(saved["temperature"])
            self.trim_code = int(saved["trim_code"])
            self.corner = saved.get("corner", "")
        except (OSError, ValueError, KeyError) as error:
            raise RecordError(f"no usable params.json in {self.folder} ({error})") from None
        self.header = self.folder / "header.spice"


def write_csv(path, header, rows):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def write_summary(path, title, lines):
    path.write_text(title + "\n\n" + "\n".join(lines) + "\n")
    print(path.read_text(), end="")


# hd3 against amplitude

def hd3_record(run, library, out):
    vdd = run.vdd
    body = model_bench.model_circuit(run.parameters, model_bench.held_circuit())
    body = [line for line in body if not line.startswith("vdm ")]
    rows = []
    for amplitude in HD3_AMPLITUDES_MVPP:
        peak = amplitude * 0.5e-3
        lines = body + [f"vdm dm 0 dc 0 sin(0 {peak} {HD3_FREQUENCY:g})"]
        session = library.session(f"model hd3 at {amplitude} mVpp", lines, run.temperature, vdd,
                                  out / "ngspice_hd3.log", "reltol=1e-6")
        bench.set_code(session, HD3_CODE, vdd)
        session.command("tran 0.2u 500u 0 0.2u")
        time = np.real(session.vector("time"))
        current = np.real(session.vector("vout#branch"))
        rows.append((amplitude, measure.harmonic_dbc(time, current, HD3_FREQUENCY),
                     measure.harmonic_dbc(time, current, HD3_FREQUENCY, order=2)))
        session.save_log()
    write_csv(out / "model_hd3.csv", "amplitude_mvpp,hd3_dbc,hd2_dbc", rows)
    reference = dict((row[0], row[1]) for row in rows)[HD3_REFERENCE_MVPP]
    lines = [f"Corner {run.corner}, code {HD3_CODE}, {HD3_FREQUENCY / 1e3:g} kHz, output held at VDD/2.", ""]
    lines += [f"{amplitude:5g} mVpp  HD3 {hd3:7.2f} dBc  HD2 {hd2:7.2f} dBc" for amplitude, hd3, hd2 in rows]
    lines += ["", f"hd3_100mvpp_dbc = {reference:.2f}"]
    write_summary(out / "model_hd3.txt", "Model HD3 against amplitude", lines)


# gm over code and common mode

def map_record(run, library, out):
    vdd = run.vdd
    session = library.session("model code map", model_bench.model_circuit(run.parameters, model_bench.held_circuit()),
                              run.temperature, vdd, out / "ngspice_map.log", "reltol=1e-6")
    rows, summary = [], []
    for code in range(trim.LAST_CODE + 1):
        bench.set_code(session, code, vdd)
        vcm, gm = model_bench.gm_sweep(session, vdd, MAP_STEP)
        rows += [(code, v, 1e6 * g) for v, g in zip(vcm, gm)]
        middle = 1e6 * float(np.interp(vdd / 2, vcm, gm))
        summary.append((code, middle, 1e6 * gm.min(), 1e6 * gm.max(), measure.max_min_ratio(gm)))
    session.save_log()
    write_csv(out / "model_map.csv", "code,vcm,gm_us", rows)
    write_csv(out / "model_map_codes.csv", "code,gm_mid_us,gm_min_us,gm_max_us,gm_ratio", summary)
    worst = max(summary, key=lambda row: row[4])
    trimmed = summary[run.trim_code]
    lines = [f"Corner {run.corner}, 0.1 V to VDD-0.1 V in {1e3 * MAP_STEP:g} mV steps, every code.", "",
             f"gm_code0_mid_us = {summary[0][1]:.2f}",
             f"gm_code63_mid_us = {summary[-1][1]:.2f}",
             f"trimmed code {run.trim_code}: gm_mid_us = {trimmed[1]:.2f}, gm_ratio = {trimmed[4]:.4f}",
             f"worst gm_ratio = {worst[4]:.4f} at code {worst[0]}"]
    write_summary(out / "model_map.txt", "Model Gm over code and common mode", lines)


# gm-C low-pass over the code

def lowpass_lines(run):
    lines = model_bench.model_circuit(run.parameters, bench.lowpass_circuit(STEP_MV, STEP_AT))
    lines = [line for line in lines if not line.startswith("vinp ")]
    return [f".include {run.header}"] + lines + [
        f"vinp inps 0 dc {{vdd/2}} ac 1 pwl(0 {{vdd/2}} {STEP_AT} {{vdd/2}} {STEP_AT + 1e-9} {{vdd/2+{STEP_MV * 1e-3}}})"]


def lowpass_record(run, library, out):
    if not run.header.exists():
        raise RecordError(f"{run.header} is missing; the capacitor's model comes from the run's kit header")
    vdd = run.vdd
    session = library.session("model gm-C low-pass", lowpass_lines(run), run.temperature, vdd, out / "ngspice_lowpass.log")
    rows = []
    for code in range(trim.LAST_CODE + 1):
        bench.set_code(session, code, vdd)
        session.command("ac dec 50 10k 100meg")
        frequency = np.real(session.vector("frequency"))
        gain = np.abs(session.vector("out"))
        below = np.nonzero(gain <= gain[0] / math.sqrt(2))[0]
        if below.size == 0:
            raise RecordError(f"code {code}: the low-pass does not fall 3 dB below 100 MHz")
        index = below[0]
        f3db = float(np.exp(np.interp(-math.log(gain[0] / math.sqrt(2)), -np.log(gain[index - 1:index + 1]),
                                      np.log(frequency[index - 1:index + 1]))))
        rows.append((code, 1e-6 * f3db, 20 * math.log10(gain[0])))
    bench.set_code(session, run.trim_code, vdd)
    session.command("tran 2n 5u")
    step_f3db = measure.f3db_from_step(np.real(session.vector("time")), np.real(session.vector("out")), STEP_AT + 0.5e-9)
    session.save_log()
    write_csv(out / "model_lowpass.csv", "code,f3db_mhz,dc_gain_db", rows)
    lines = [f"Corner {run.corner}, INN on OUT, cap_mim_m3_1 49.85 um x 49.85 um, small-signal f_3dB at every code.", "",
             f"f3db_code0_mhz = {rows[0][1]:.4f}",
             f"f3db_code63_mhz = {rows[-1][1]:.4f}",
             f"trimmed code {run.trim_code}: f3db_mhz = {rows[run.trim_code][1]:.4f} (ac), "
             f"{1e-6 * step_f3db:.4f} ({STEP_MV:g} mV step)"]
    write_summary(out / "model_lowpass.txt", "Model gm-C low-pass over the code", lines)


def main(argv=None):
    records = {"hd3": hd3_record, "map": map_record, "lowpass": lowpass_record}
    parser = argparse.ArgumentParser(description="long records on the fitted model")
    parser.add_argument("record", choices=sorted(records))
    parser.add_argument("run", help="folder of a model bench run, holding params.json")
    parser.add_argument("out", help="folder for the CSV and the summary")
    parser.add_argument("--osdi", default="build/model/hurdlefree_gm.osdi", help="compiled model")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        osdi = Path(args.osdi)
        if not osdi.exists():
            raise RecordError(f"{osdi} is missing (make model)")
        library = model_bench.ModelLibrary(osdi, out)
        records[args.record](Run(args.run), library, out)
    except (RecordError, SimulationError, measure.MeasurementError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
