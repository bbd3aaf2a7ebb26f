"""Command benches that search the trim code: trim and lpf. Both run under signoff."""

import os
import sys
from pathlib import Path

import numpy as np

from gmcell import cosim, measure, trim
from gmcell.ngspice import Session, SimulationError, netlist_lines

ROOT = Path(__file__).resolve().parent.parent
TOP = "hurdlefree_gm"
TARGET_US = 40.0
CHORD = 1e-3
CM_STEP = 0.01
RESET_CODE = 32
LPF_STEP_AT = 3e-6
LPF_TIMEOUT = 540
F_UNITY = 1.273e6


class Environment:
    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as error:
            raise SystemExit(f"bench: signoff environment incomplete ({error})")
        self.flat = is_flat(self.netlist)

    def lines(self, title, body):
        cells = [f".include {path}" for path in missing_cells(self.netlist)]
        return [title, f".include {self.header}", f".include {self.netlist}", *cells, *body,
                ".options num_threads=1"]


def defined_subcircuits(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SystemExit(f"bench: cannot read {path} ({error})")
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def subcircuit_ports(path, name):
    """Port names of subcircuit name in path, in their order, or None where path does not define it."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SystemExit(f"bench: cannot read {path} ({error})")
    for line in netlist_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word for word in words[2:] if "=" not in word]
    return None


def is_flat(netlist):
    """True where the netlist defines the whole cell, extracted flat, with the ports of its schematic."""
    ports = subcircuit_ports(netlist, TOP)
    if ports is None:
        return False
    expected = subcircuit_ports(ROOT / "cells" / f"{TOP}.spice", TOP)
    if [port.lower() for port in ports] != [port.lower() for port in expected]:
        raise SimulationError(f"{netlist}: {TOP} has ports {' '.join(ports)}, its schematic {' '.join(expected)}")
    return True


def inner_net(block, net, flat):
    """Node of net inside block of the cell x1; a flat extraction joins the block and net names with _."""
    return f"x1.{block}_{net}" if flat else f"x1.{block}.{net}"


def missing_cells(netlist):
    """Schematics of the cells that the signoff netlist does not define, the top cell last.

    ngspice keeps the first definition of a subcircuit, so a listed (drawn) block's own
    schematic must never follow its extracted netlist. A netlist that defines the whole cell
    needs none, because its flat extraction has no children.
    """
    defined = defined_subcircuits(netlist)
    if TOP in defined:
        return []
    paths = []
    for path in sorted((ROOT / "cells").glob("*.spice")):
        if path.stem == TOP:
            continue
        if path.stem.lower() not in defined:
            paths.append(path)
    return paths + [ROOT / "cells" / f"{TOP}.spice"]


def subcircuit_devices(paths, name):
    """Device lines of subcircuit name, from the first file that defines it, continuation lines joined."""
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise SystemExit(f"bench: cannot read {path} ({error})")
        inside = False
        devices = []
        for line in netlist_lines(text):
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
                inside = True
            elif inside and words[0].lower().startswith(".ends"):
                return devices
            elif inside and words[0][0].lower() in "xm":
                devices.append(words)
        if inside:
            raise SimulationError(f"{path}: subcircuit {name} has no .ends")
    return None


def tail_probes(netlist):
    """Current probes of the N and P tail devices, found by their terminals.

    The tails are the devices gated by NBIAS between SN and VSS, or by PBIAS between SP and
    VDD, in either order, since an extracted netlist has its own device names and may name
    either end of a finger as its drain. They sit in gm_inputs (x1.xin), or directly in the
    cell where the netlist holds the whole cell extracted flat.
    """
    if is_flat(netlist):
        owner, path = TOP, "x1"
        devices = subcircuit_devices([netlist], TOP)
    else:
        owner, path = "gm_inputs", "x1.xin"
        devices = subcircuit_devices([netlist, *missing_cells(netlist)], owner)
    if devices is None:
        raise SimulationError(f"no {owner} subcircuit to probe the tails in")
    tails = {"n": ("nbias", "sn", "vss"), "p": ("pbias", "sp", "vdd")}
    probes = {"n": [], "p": []}
    for words in devices:
        model = next((word.lower() for word in words[1:] if "fet_01v8" in word.lower()), None)
        if model is None:
            continue
        if len(words) < 6 or words[5].lower() != model:
            raise SimulationError(f"{owner}: device line '{' '.join(words)}' has no drain, gate, source and body")
        if "lvt" in model:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        for side, (bias, tail, rail) in tails.items():
            if gate != bias or {drain, source} != {tail, rail}:
                continue
            instance = words[0].lower()
            inner = f".m{model}" if instance.startswith("x") else ""
            probes[side].append(f"@m.{path}.{instance}{inner}[id]")
    if not probes["n"] or not probes["p"]:
        raise SimulationError(f"{owner} has no N or no P tail device on SN, NBIAS, VSS or SP, PBIAS, VDD")
    return probes


def tail_currents(session, probes, code, vdd):
    """N and P tail currents in uA at VDD/2 common mode.

    An extracted netlist sets each finger's drain and source in either order, and a sign
    taken from that order cancelled the fingers in a trial, so the fingers' magnitudes are
    added.
    """
    set_code(session, code, vdd)
    session.command("op")
    currents = {}
    for side, names in probes.items():
        total = 0.0
        for index, name in enumerate(names):
            session.command(f"let tail_{side}{index} = {name}")
            total += abs(float(np.real(session.vector(f"tail_{side}{index}"))[0]))
        currents[side] = total * 1e6
    return currents


def _common_sources(code_sources=True):
    lines = [
        "vdd vdd 0 {vdd}",
        "ibias 0 ib 10u",
        "rib ib 0 10meg",
        "cib ib 0 1p",
        "vpd pds 0 dc 0",
        "rpd pds pd 10k",
    ]
    if code_sources:
        for bit in range(trim.BITS):
            lines += [f"vd{bit} d{bit}s 0 dc 0", f"rd{bit} d{bit}s d{bit} 10k"]
    return lines


def held_output_circuit():
    """Cell with OUT held at VDD/2; the input pair of sources gives a chord in .dc and +-0.5 V in .ac."""
    return _common_sources() + [
        "vcm cm 0 dc {vdd/2}",
        "vinp inps cm dc 0 ac 0.5",
        "rinp inps inp 1k",
        "cinp inp 0 10p",
        "vinn inns cm dc 0 ac 0.5 180",
        "rinn inns inn 1k",
        "cinn inn 0 10p",
        "vout out 0 dc {vdd/2}",
        "x1 vdd 0 inp inn out ib d0 d1 d2 d3 d4 d5 pd hurdlefree_gm",
    ]


def lowpass_circuit(step_mv=20.0, step_at=1e-6, code_sources=True):
    """First-order gm-C low-pass: INN on OUT, 5 pF MIM to VSS, a step on INP."""
    return _common_sources(code_sources) + [
        f"vinp inps 0 pwl(0 {{vdd/2}} {step_at} {{vdd/2}} {step_at + 1e-9} {{vdd/2+{step_mv * 1e-3}}})",
        "rinp inps inp 1k",
        "cinp inp 0 10p",
        "x1 vdd 0 inp out out ib d0 d1 d2 d3 d4 d5 pd hurdlefree_gm",
        "xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85",
    ]


def set_code(session, code, vdd):
    for bit in range(trim.BITS):
        level = vdd if code >> bit & 1 else 0.0
        session.command(f"alter vd{bit} dc={level}")


def gm_at_mid(session, code, vdd):
    """Gm in uS at VDD/2 from an .ac, which finds the operating point of the code itself."""
    set_code(session, code, vdd)
    session.command("ac lin 1 1k 1k")
    current = session.vector("vout#branch")[0]
    return float(current.real) * 1e6


def gm_lag(session, code, vdd, frequency=F_UNITY):
    """Lag in degrees of the output current behind the voltage across INP and INN at frequency,
    OUT held at VDD/2. The pins' own voltage is the reference, so the bench's 1 kOhm and
    10 pF source (4.6 deg at 1.273 MHz) is not counted."""
    set_code(session, code, vdd)
    transfers = []
    for point in (1e3, frequency):
        session.command(f"ac lin 1 {point} {point}")
        difference = complex(session.vector("inp")[0]) - complex(session.vector("inn")[0])
        if difference == 0:
            raise measure.MeasurementError("no voltage across the inputs in the .ac")
        transfers.append(complex(session.vector("vout#branch")[0]) / difference)
    return measure.lag_deg(*transfers)


def switch_gap(session, code, vdd, flat=False):
    """VREFP - VREFN at VDD/2 common mode."""
    set_code(session, code, vdd)
    session.command("op")
    high = session.vector(inner_net("xsw", "vrefp", flat))
    low = session.vector(inner_net("xsw", "vrefn", flat))
    return float((high - low)[0])


def cm_sweep(session, vdd, downward):
    """Gm, I(VDD), V(SN), V(SP) and the drains along a .dc continuation of the common mode."""
    low, high = 0.1, round(vdd - 0.1, 6)
    span = f"{high} {low} {-CM_STEP}" if downward else f"{low} {high} {CM_STEP}"
    result = {}
    currents = []
    for half in (CHORD / 2, -CHORD / 2):
        session.command(f"alter vinp dc={half / 2}")
        session.command(f"alter vinn dc={-half / 2}")
        session.command(f"dc vcm {span}")
        currents.append(session.vector("vout#branch"))
        if half > 0:
            for name, vector in (("vcm", "v-sweep"), ("idd", "vdd#branch"), ("sn", "x1.sn"), ("sp", "x1.sp"),
                                 ("dn1", "x1.dn1"), ("dp1", "x1.dp1")):
                result[name] = np.real(session.vector(vector))
    session.command("alter vinp dc=0")
    session.command("alter vinn dc=0")
    result["gm_us"] = measure.gm_chord(currents[0], currents[1], CHORD) * 1e6
    if downward:
        result = {name: values[::-1] for name, values in result.items()}
    return result


def run_trim(session, vdd):
    code, gm_mid, _ = trim.search(lambda c: gm_at_mid(session, c, vdd), TARGET_US)
    return code, gm_mid


def figure(name, value):
    print(f"{name} = {value:.6g}")


def trim_bench():
    env = Environment()
    # near VDD-0.1 V at ff_cold the down sweep's fresh operating point and its next steps
    # need more than the default 100 and 50 iterations, or they fall back to a transient op
    session = Session(env.lines("trim search and common-mode sweep", held_output_circuit() + [
        ".options reltol=1e-6 itl1=1000 itl2=500"]), env.folder / "ngspice.log")
    vdd = env.vdd
    code, gm_mid = run_trim(session, vdd)
    gm_reset = gm_at_mid(session, RESET_CODE, vdd)
    gm_low = gm_at_mid(session, 0, vdd)
    gm_high = gm_at_mid(session, trim.LAST_CODE, vdd)
    gap_high = switch_gap(session, trim.LAST_CODE, vdd, env.flat)
    gap_trim = switch_gap(session, code, vdd, env.flat)
    tails = tail_currents(session, tail_probes(env.netlist), code, vdd)

    set_code(session, code, vdd)
    up = cm_sweep(session, vdd, downward=False)
    down = cm_sweep(session, vdd, downward=True)
    if not np.allclose(up["vcm"], down["vcm"], atol=1e-6):
        raise SimulationError("up and down sweeps do not share their points")
    gm_both = np.concatenate([up["gm_us"], down["gm_us"]])
    ratio = measure.max_min_ratio(gm_both)
    hysteresis = float(np.max(np.abs(up["gm_us"] - down["gm_us"])))
    idd_max = float(np.max(np.abs(np.concatenate([up["idd"], down["idd"]]))))

    figure("gm_mid_us", gm_mid)
    figure("gm_ratio", ratio)
    figure("code", code)
    figure("gm_code32_us", gm_reset)
    figure("gm_code0_us", gm_low)
    figure("gm_code63_us", gm_high)
    figure("gap_trim_mv", 1e3 * gap_trim)
    figure("gap_code63_mv", 1e3 * gap_high)
    figure("sp_minus_dp1_low_mv", 1e3 * (up["sp"][0] - up["dp1"][0]))
    figure("sn_low_mv", 1e3 * up["sn"][0])
    figure("dn1_minus_sn_high_mv", 1e3 * (up["dn1"][-1] - up["sn"][-1]))
    figure("vdd_minus_sp_high_mv", 1e3 * (vdd - up["sp"][-1]))
    figure("tail_n_ua", tails["n"])
    figure("tail_p_ua", tails["p"])
    figure("idd_max_ua", 1e6 * idd_max)
    figure("gm_hysteresis_us", hysteresis)
    figure("gm_min_us", float(np.min(gm_both)))
    figure("gm_max_us", float(np.max(gm_both)))
    with open(env.folder / "gm_sweep.csv", "w") as handle:
        handle.write("vcm,gm_up_us,gm_down_us,idd_up_ua,sn_up,sp_up\n")
        for row in zip(up["vcm"], up["gm_us"], down["gm_us"], 1e6 * up["idd"], up["sn"], up["sp"]):
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    session.save_log()


def cosim_lowpass(env, waves, step_at, stop, name):
    """One co-simulated low-pass transient; returns time, OUT and the code on D0..D5 at each point."""
    circuit = lowpass_circuit(step_at=step_at, code_sources=False) + cosim.register_lines(waves)
    control = [
        ".control",
        f"tran 2n {stop}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(out) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)",
        ".endc",
    ]
    cosim.run_batch(env.lines(f"trimmed gm-C low-pass, code loaded by gm_trim ({name})", circuit) + control,
                    env.folder, name, timeout=LPF_TIMEOUT)
    names = ["time", "v(out)"] + [f"v(d{bit})" for bit in range(trim.BITS)]
    columns = cosim.read_columns(env.folder / f"{name}.txt", names)
    pins = np.array([columns[f"v(d{bit})"] for bit in range(trim.BITS)])
    return columns["time"], columns["v(out)"], pins


def code_at(time, pins, instant, vdd):
    index = np.nonzero(time <= instant)[0][-1]
    return cosim.code_from_pins(pins[:, index], vdd)


def trimmed_code(env, lag=False):
    search = Session(env.lines("trim search", held_output_circuit()), env.folder / "ngspice_trim.log")
    code, gm_mid = run_trim(search, env.vdd)
    lag_deg = gm_lag(search, code, env.vdd) if lag else None
    search.save_log()
    return (code, gm_mid, lag_deg) if lag else (code, gm_mid)


def lpf_bench():
    env = Environment()
    code, gm_mid, lag = trimmed_code(env, lag=True)

    # the register loads the code serially after its reset, the DAC and OUT settle, then the step
    load = cosim.SerialLoad(code)
    cosim.compile_register(env.folder)
    time, output, pins = cosim_lowpass(env, cosim.sequence([load]), LPF_STEP_AT, 7e-6, "lpf_run")
    if time[np.nonzero(time <= LPF_STEP_AT - 0.1e-6)[0][-1]] < load.done:
        raise SimulationError("the step comes before the serial load is done")
    loaded = code_at(time, pins, LPF_STEP_AT - 0.1e-6, env.vdd)
    if loaded != code:
        raise SimulationError(f"gm_trim holds code {loaded} before the step, not {code}")
    f3db = measure.f3db_from_step(time, output, LPF_STEP_AT + 0.5e-9)
    with open(env.folder / "step.csv", "w") as handle:
        handle.write("time_s,out_v\n")
        for instant, value in zip(time, output):
            handle.write(f"{instant:.6g},{value:.6g}\n")
    figure("code", code)
    figure("loaded_code", loaded)
    figure("gm_mid_us", gm_mid)
    figure("lag_deg", lag)
    figure("f3db_mhz", f3db * 1e-6)


def codestep_bench():
    """The code moves by one step while the low-pass settles; OUT against the same run without the move."""
    env = Environment()
    code, _ = trimmed_code(env)
    new_code = code + 1 if code < trim.LAST_CODE else code - 1
    first = cosim.SerialLoad(code)
    # the second word is shifted in before the step and updated one time constant (5 pF over 40 uS) after it
    period = 50e-9
    second = cosim.SerialLoad(new_code, period=period, start=LPF_STEP_AT + 125e-9 - (cosim.BITS + 3) * period,
                              reset=False)
    if abs(second.update_edge - LPF_STEP_AT - 125e-9) > 1e-12:
        raise SimulationError("the update edge is not one time constant after the step")
    stop = 8e-6
    cosim.compile_register(env.folder)
    time_ref, out_ref, _ = cosim_lowpass(env, cosim.sequence([first]), LPF_STEP_AT, stop, "steady_code")
    time, output, pins = cosim_lowpass(env, cosim.sequence([first, second]), LPF_STEP_AT, stop, "moved_code")
    if code_at(time, pins, second.start, env.vdd) != code or code_at(time, pins, stop, env.vdd) != new_code:
        raise SimulationError("gm_trim did not move from the trimmed code to its neighbour")

    difference = output - np.interp(time, time_ref, out_ref)
    after = time >= second.update_edge
    tail = time >= stop - 0.5e-6
    figure("code", code)
    figure("new_code", new_code)
    figure("update_us", second.update_edge * 1e6)
    figure("disturbance_mv", 1e3 * float(np.max(np.abs(difference[after]))))
    figure("final_shift_mv", 1e3 * float(np.mean(difference[tail])))
    with open(env.folder / "code_step.csv", "w") as handle:
        handle.write("time_s,out_moved_v,out_steady_v\n")
        for instant, value, reference in zip(time, output, np.interp(time, time_ref, out_ref)):
            handle.write(f"{instant:.6g},{value:.6g},{reference:.6g}\n")


def main(argv):
    benches = {"trim": trim_bench, "lpf": lpf_bench, "codestep": codestep_bench}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m gmcell.bench {'|'.join(benches)}", file=sys.stderr)
        return 2
    try:
        benches[argv[1]]()
    except (SimulationError, measure.MeasurementError, trim.TrimError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
