"""Model bench: fits the Verilog-A model to the transistors and compares Gm at the trimmed code."""

import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from gmcell import bench, fit, measure, model, trim
from gmcell.ngspice import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "hurdlefree_gm.va"
FIT_CODES = (0, 32, 63)
FIT_STEP = 0.02
COMPARE_STEP = bench.CM_STEP
DIFF_SPAN = 0.4
DIFF_STEP = 0.01
LOAD_CAPACITOR = "sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85"
LOAD_FREQUENCY = 1e6
GM_RELTOL = 1e-6
DIFFERENCE_RELTOL = 1e-4
SESSION_OPTIONS = f".options reltol={GM_RELTOL}"
DEFAULT_LIMITS = "itl1=100 itl2=50"
RAISED_LIMITS = "itl1=1000 itl2=500"


class BenchError(RuntimeError):
    pass


def held_circuit():
    """The held-output circuit with both inputs driven from one differential source, vdm.

    vwalk moves both inputs along one path for the differential sweep: from 0 to 1 the common
    mode travels by V(travel), from 1 to 2 the difference opens to -V(span), and from 2 to 4 it
    sweeps to +V(span). At vwalk = 0 the path adds nothing.
    """
    common = "v(travel) * min(max(v(walk), 0), 1)"
    difference = "v(span) * (min(max(v(walk) - 2, 0), 2) - min(max(v(walk) - 1, 0), 1))"
    lines = []
    for line in bench.held_output_circuit():
        name = line.split()[0].lower()
        if name == "vinp":
            lines += ["einp inpo cm dm 0 0.5", f"bwalkp inps inpo v = {common} + 0.5 * {difference}"]
        elif name == "vinn":
            lines += ["einn inno cm dm 0 -0.5", f"bwalkn inns inno v = {common} - 0.5 * {difference}"]
        else:
            lines.append(line)
    if not {"einp", "einn"} <= {line.split()[0] for line in lines}:
        raise BenchError("the held-output circuit has lost its input sources")
    return lines + ["vdm dm 0 dc 0 ac 1", "vwalk walk 0 dc 0", "vtravel travel 0 dc 0", "vspan span 0 dc 0"]


def follower_circuit():
    """Unity-gain follower on the 5 pF MIM capacitor, broken at INN for a Tian loop-gain run."""
    lines = []
    for line in bench.lowpass_circuit():
        fields = line.split()
        if fields[0].lower() == "vinp":
            lines.append("vinp inps 0 dc {vdd/2}")
        elif fields[0].lower() == "x1":
            lines.append(" ".join([fields[0], fields[1], fields[2], fields[3], "back"] + fields[5:]))
        else:
            lines.append(line)
    if not any(line.startswith("x1 ") and " back " in line for line in lines):
        raise BenchError("the low-pass circuit has lost its cell instance")
    return lines + ["vprobe back out dc 0 ac 1", "iprobe 0 out dc 0 ac 0",
                    "vload load 0 dc 0 ac 1", f"xload load 0 {LOAD_CAPACITOR}"]


def model_circuit(parameters, body):
    """A testbench circuit with the compiled model in place of the cell instance x1."""
    lines = []
    for line in body:
        if line.split()[0].lower() == "x1":
            lines.append("n1 " + line.split(None, 1)[1].replace("hurdlefree_gm", "gm_model"))
        else:
            lines.append(line)
    if not any(line.startswith("n1 ") for line in lines):
        raise BenchError("no cell instance x1 in the circuit")
    card = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return lines + [f".model gm_model hurdlefree_gm {card}"]


# the pair devices' source resistors, read from the schematic of gm_inputs
SOURCE_RESISTORS = {"n": "xrn1", "p": "xrp1"}
RESISTOR_PROBE = 0.01


def source_resistors(path=ROOT / "cells" / "gm_inputs.spice"):
    """Model name and parameters of each pair's first source resistor."""
    found = {}
    for fields in bench.subcircuit_devices([path], "gm_inputs") or []:
        for side, name in SOURCE_RESISTORS.items():
            if fields[0].lower() == name:
                found[side] = (fields[4], [field for field in fields[5:] if "=" in field])
    missing = set(SOURCE_RESISTORS) - set(found)
    if missing:
        raise BenchError(f"{path}: no source resistor {', '.join(SOURCE_RESISTORS[side] for side in sorted(missing))}")
    return found


def resistor_probes():
    """Each source resistor alone, held at a small voltage, so that the session gives its resistance."""
    lines = []
    for side, (name, parameters) in source_resistors().items():
        lines += [f"vres_{side} res_{side} 0 dc {RESISTOR_PROBE}",
                  f"xres_{side} res_{side} 0 0 {name} {' '.join(parameters)}"]
    return lines


def source_resistance(session):
    session.command("op")
    values = {}
    for side in SOURCE_RESISTORS:
        current = -float(np.real(session.vector(f"vres_{side}#branch"))[0])
        if not current > 0:
            raise BenchError(f"source resistor of the {side} pair draws {current} A")
        values[side] = RESISTOR_PROBE / current
    return values


# transistor runs

class Clock:
    def __init__(self):
        self.laps = {}
        self._last = time.process_time()

    def lap(self, name):
        now = time.process_time()
        self.laps[name] = now - self._last
        self._last = now


def dc(session, sweep, retries):
    """A .dc run; one that fails at the default iteration limits is run again at raised ones.

    The limits stay at their defaults otherwise, because at ff_cold the trim bench's limits
    (itl1=1000, itl2=500) make every fresh operating point at VDD/2 four times slower.
    """
    try:
        session.command(f"dc {sweep}")
    except SimulationError:
        retries.append(sweep)
        session.command(f"option {RAISED_LIMITS}")
        session.command(f"dc {sweep}")
        session.command(f"option {DEFAULT_LIMITS}")


def gm_sweep(session, vdd, step, retries=None):
    """Gm in S along a .dc continuation of the common mode upwards, by a chord of vdm."""
    low, high = 0.1, round(vdd - 0.1, 6)
    retries = [] if retries is None else retries
    currents = []
    for side in (bench.CHORD / 2, -bench.CHORD / 2):
        session.command(f"alter vdm dc={side}")
        dc(session, f"vcm {low} {high + step / 4} {step}", retries)
        currents.append(np.real(session.vector("vout#branch")))
        if side > 0:
            vcm = np.real(session.vector("v-sweep"))
    session.command("alter vdm dc=0")
    return vcm, measure.gm_chord(currents[0], currents[1], bench.CHORD)


def difference_sweep(session, travel=0.0, retries=None):
    """I(OUT) sourced into the held output against V(INP) - V(INN) from -0.4 V to 0.4 V, at VDD/2 + travel.

    ngspice starts every .dc from a fresh operating point, and at ss_cold, code 63, VDD-0.2 V
    common mode that start failed with INN on VDD, though the circuit has one solution there. So
    one .dc of vwalk starts at zero difference and VDD/2, reaches the common mode and -0.4 V by
    continuation, and only its last leg, -0.4 V to 0.4 V, is kept.

    The sweep runs at a looser reltol than the Gm sweeps, because a P pair drain that swings to SP
    on nanoamperes stopped the continuation at reltol 1e-6 (ss_cold, VREFN foot fault), and the
    fit reads these currents only to about 1%.
    """
    retries = [] if retries is None else retries
    step = DIFF_STEP / DIFF_SPAN
    session.command(f"alter vtravel dc={travel}")
    session.command(f"alter vspan dc={DIFF_SPAN}")
    session.command(f"option reltol={DIFFERENCE_RELTOL}")
    start = 0 if travel else 1
    dc(session, f"vwalk {start} {4 + step / 4} {step}", retries)
    kept = np.real(session.vector("v-sweep")) > 2 - step / 2
    vid = np.real(session.vector("inps") - session.vector("inns"))[kept]
    current = np.real(session.vector("vout#branch"))[kept]
    session.command(f"option reltol={GM_RELTOL}")
    session.command("alter vtravel dc=0")
    session.command("alter vspan dc=0")
    return vid, current


def output_conductance(session):
    """Output conductance in S at VDD/2 from an .ac with OUT driven and the inputs quiet."""
    session.command("alter @vdm[acmag]=0")
    session.command("alter @vout[acmag]=1")
    session.command("ac lin 1 1 1")
    conductance = -float(np.real(session.vector("vout#branch"))[0])
    session.command("alter @vdm[acmag]=1")
    session.command("alter @vout[acmag]=0")
    if not conductance > 0:
        raise BenchError(f"output conductance of {conductance} S")
    return conductance


def loop_excess(session, vdd, code):
    """Crossing frequency and excess phase in degrees of the follower's loop gain."""
    bench.set_code(session, code, vdd)
    session.command("alter @vprobe[acmag]=1")
    session.command("alter @iprobe[acmag]=0")
    session.command("ac dec 20 100 100meg")
    frequency = np.real(session.vector("frequency"))
    driver = session.vector("out")
    load = session.vector("back")
    session.command("alter @vprobe[acmag]=0")
    session.command("alter @iprobe[acmag]=1")
    session.command("ac dec 20 100 100meg")
    probe = session.vector("vprobe#branch")
    gain = measure.loop_gain(driver, load, probe)
    _, crossing = measure.phase_margin(frequency, gain)
    return crossing, measure.excess_phase(frequency, gain, crossing)


def load_capacitance(session):
    """The follower's load capacitor alone, from its current in the last .ac."""
    frequency = np.real(session.vector("frequency"))
    current = session.vector("vload#branch")
    index = int(np.argmin(np.abs(np.log(frequency / LOAD_FREQUENCY))))
    capacitance = -float(np.imag(current[index])) / (2 * math.pi * frequency[index])
    if not capacitance > 0:
        raise BenchError(f"load capacitance of {capacitance} F")
    return capacitance


def transistor_runs(env):
    vdd = env.vdd
    data = {"vdd": vdd, "temperature": env.temperature, "sweeps": {}, "differences": {}, "top_differences": {},
            "conductance": {}, "retries": []}
    clock = Clock()
    session = Session(env.lines("model fit: transistors with OUT held",
                                held_circuit() + resistor_probes() + [SESSION_OPTIONS]),
                      env.folder / "ngspice_transistors.log")
    data["source_resistance"] = source_resistance(session)
    data["trim_code"], data["trim_gm_us"] = bench.run_trim(session, vdd)
    clock.lap("trim")

    for code in FIT_CODES:
        bench.set_code(session, code, vdd)
        data["sweeps"][code] = gm_sweep(session, vdd, FIT_STEP, data["retries"])
        data["conductance"][code] = output_conductance(session)
        data["differences"][code] = difference_sweep(session, 0.0, data["retries"])
    for code in fit.TOP_CODES:
        bench.set_code(session, code, vdd)
        data["top_differences"][code] = difference_sweep(session, vdd / 2 - fit.TOP_BELOW_VDD, data["retries"])
    clock.lap("fit_sweeps")

    bench.set_code(session, data["trim_code"], vdd)
    data["trim_sweep"] = gm_sweep(session, vdd, COMPARE_STEP, data["retries"])
    clock.lap("trim_sweep")
    session.save_log()

    loop = Session(env.lines("model fit: follower loop gain", follower_circuit()), env.folder / "ngspice_follower.log")
    data["loop"] = {code: loop_excess(loop, vdd, code) for code in FIT_CODES}
    data["load"] = load_capacitance(loop)
    loop.save_log()
    clock.lap("follower")
    data["seconds"] = clock.laps
    return data


# model runs

def compile_model(folder):
    """The model compiled by OpenVAF into folder."""
    target = Path(folder) / "hurdlefree_gm.osdi"
    try:
        result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"openvaf did not run ({error})") from None
    if result.returncode != 0 or not target.exists():
        raise BenchError(f"openvaf failed on {SOURCE.name}:\n{result.stdout}{result.stderr}")
    return target


class ModelLibrary:
    """The compiled model, loaded once for each session under a name of its own.

    libngspice keeps an OSDI file that it has loaded once by its path and does not register its
    models again in a later session, so every session loads a fresh copy.
    """

    def __init__(self, osdi, folder=None):
        self.osdi = Path(osdi)
        self.folder = Path(folder) if folder else self.osdi.parent
        self.count = 0

    def session(self, title, body, temperature, vdd, log_path=None, options=""):
        self.count += 1
        copy = self.folder / f"{self.osdi.stem}_{self.count}.osdi"
        copy.write_bytes(self.osdi.read_bytes())
        lines = [title, f".temp {temperature}", f".param vdd={vdd}", *body,
                 f".options num_threads=1 {options}".rstrip(), ".control", f"pre_osdi {copy}", ".endc"]
        try:
            return Session(lines, log_path)
        finally:
            copy.unlink()


def model_sweep(library, parameters, code, vdd, temperature, step, log_path=None):
    session = library.session("hurdlefree_gm model: common-mode sweep", model_circuit(parameters, held_circuit()),
                              temperature, vdd, log_path, f"reltol={GM_RELTOL}")
    bench.set_code(session, code, vdd)
    result = gm_sweep(session, vdd, step)
    session.save_log()
    return result


# figures and files

def equations_gm(parameters, vcm, vdd, code, temperature):
    """Gm of gmcell/model.py by the same chord as the sweeps."""
    ratio = model.bench_ratio(parameters)
    half = bench.CHORD / 2
    currents = [model.output_current(parameters, vcm + side / 2, vcm - side / 2, vdd, code, temperature, ratio)
                for side in (half, -half)]
    return measure.gm_chord(currents[0], currents[1], bench.CHORD)


def error_pct(simulated, reference):
    return 100 * np.abs(simulated / reference - 1)


def write_curves(folder, data, comparison):
    ratio = model.bench_ratio(data["parameters"])
    with open(folder / "fit_sweeps.csv", "w") as handle:
        handle.write("code,vcm,gm_transistors_us,gm_fit_us\n")
        for code in FIT_CODES:
            vcm, gm = data["sweeps"][code]
            fitted = model.transconductance(data["parameters"], vcm, data["vdd"], code, data["temperature"], ratio)
            for row in zip(vcm, 1e6 * gm, 1e6 * fitted):
                handle.write(f"{code}," + ",".join(f"{value:.6g}" for value in row) + "\n")
    with open(folder / "fit_differences.csv", "w") as handle:
        handle.write("vcm,code,vid,iout_transistors_ua,iout_fit_ua\n")
        for vcm, code, vid, current in fit.difference_sets(data):
            fitted = model.output_current(data["parameters"], vcm + vid / 2, vcm - vid / 2, data["vdd"], code,
                                          data["temperature"], ratio)
            for row in zip(vid, 1e6 * current, 1e6 * fitted):
                handle.write(f"{vcm:.6g},{code}," + ",".join(f"{value:.6g}" for value in row) + "\n")
    with open(folder / "trimmed_sweep.csv", "w") as handle:
        handle.write("vcm,gm_transistors_us,gm_model_us,error_pct\n")
        for row in zip(*comparison):
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


class Environment(bench.Environment):
    def __init__(self):
        super().__init__()
        try:
            self.temperature = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise SystemExit(f"model bench: signoff environment incomplete ({error})")


def run():
    env = Environment()
    data = transistor_runs(env)
    parameters, fit_errors = fit.fit(data)
    data["parameters"] = parameters

    library = ModelLibrary(compile_model(env.folder))
    code = data["trim_code"]
    vcm, gm = data["trim_sweep"]
    model_vcm, model_gm = model_sweep(library, parameters, code, env.vdd, env.temperature, COMPARE_STEP,
                                      env.folder / "ngspice_model.log")
    if model_vcm.shape != vcm.shape or not np.allclose(model_vcm, vcm, atol=1e-6):
        raise BenchError("the model's sweep and the transistors' do not share their points")
    errors = error_pct(model_gm, gm)

    # the compiled model must be the equations that were fitted
    if np.max(error_pct(model_gm, equations_gm(parameters, vcm, env.vdd, code, env.temperature))) > 0.1:
        raise BenchError("the compiled model departs from the equations of gmcell/model.py")

    figure = bench.figure
    figure("gm_error_pct", float(np.max(errors)))
    figure("gm_error_rms_pct", float(np.sqrt(np.mean(errors ** 2))))
    figure("gm_error_at_vcm", float(vcm[np.argmax(errors)]))
    figure("code", code)
    figure("gm_mid_us", data["trim_gm_us"])
    for name, value in fit_errors.items():
        figure(name, value)
    for name in fit.FITTED + fit.DIRECT:
        figure(name, parameters[name])
    figure("raised_limit_runs", len(data["retries"]))
    figure("transistor_cpu_s", sum(data["seconds"].values()))
    figure("cpu_s", time.process_time())

    with open(env.folder / "params.json", "w") as handle:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": env.vdd, "temperature": env.temperature,
                   "trim_code": code, "parameters": parameters}, handle, indent=1)
    write_curves(env.folder, data, (vcm, 1e6 * gm, 1e6 * model_gm, errors))


def main():
    try:
        run()
    except (SimulationError, measure.MeasurementError, trim.TrimError, fit.FitError, BenchError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
