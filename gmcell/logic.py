"""Command benches of the trim register gm_trim: the Icarus benches and the stock OpenROAD flow."""

import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
SOURCE = LOGIC / "gm_trim.sv"
BENCHES = (
    ("gm_trim_tb", LOGIC / "gm_trim_tb.sv", "failures"),
    ("gm_trim_reset_tb", LOGIC / "gm_trim_reset_tb.sv", "unknown_outputs"),
)
BENCH_SECONDS = 120
FLOW_SECONDS = 15 * 60
CORNERS = ("slow", "fast")
SLACK_KINDS = ("setup", "hold")
# a slack this large means that no path was constrained
UNCONSTRAINED_NS = 1e3
AGREEMENT_NS = 1e-3
DESIGN = "gm_trim"
PLATFORM = "sky130hd"


class LogicError(Exception):
    pass


# parsing

def bench_figure(text, name):
    """The count that a bench prints once as `name = N`."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"'{name} = N' printed {len(values)} times, expected once")
    if not values[0].isdigit():
        raise LogicError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def failed_checks(text):
    return [line for line in text.splitlines() if line.startswith("FAIL")]


def metrics(text, source):
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise LogicError(f"{source} is not JSON ({error})") from None
    if not isinstance(values, dict):
        raise LogicError(f"{source} holds no metrics")
    return values


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def metric_count(values, key, source):
    value = values.get(key)
    if not finite(value) or value < 0 or value != int(value):
        raise LogicError(f"{source}: {key} is {value!r}, not a count")
    return int(value)


def metric_number(values, key, source):
    value = values.get(key)
    if not finite(value) or abs(value) >= UNCONSTRAINED_NS:
        raise LogicError(f"{source}: {key} is {value!r}")
    return float(value)


def drc_items(text):
    """Markers in a KLayout report database; it must hold an items list, even an empty one."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise LogicError(f"KLayout DRC report does not parse ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise LogicError("KLayout DRC report has no items list")
    return len(items.findall("item"))


def violations(route_text, finish_text, drc_text):
    """Violations by kind: routing DRC, antenna, final slew, capacitance and fanout, KLayout DRC."""
    route = metrics(route_text, "5_2_route.json")
    finish = metrics(finish_text, "6_report.json")
    counts = {
        "routing_drc": metric_count(route, "detailedroute__route__drc_errors", "5_2_route.json"),
        "antenna_nets": metric_count(route, "detailedroute__antenna__violating__nets", "5_2_route.json"),
    }
    for kind in ("max_slew", "max_cap", "max_fanout"):
        counts[kind] = metric_count(finish, f"finish__timing__drv__{kind}", "6_report.json")
    counts["klayout_drc"] = drc_items(drc_text)
    return counts


def one_thread_deck(text):
    """The flow's KLayout DRC deck with its thread count set to one."""
    deck, count = re.subn(r"^threads\(\d+\)", "threads(1)", text, flags=re.MULTILINE)
    if count != 1:
        raise LogicError(f"the KLayout DRC deck sets its thread count {count} times, expected once")
    return deck


def corner_slacks(text):
    """Lines `CORNER setup|hold SLACK` of 6_corner_slack.rpt, in ns."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[1] not in SLACK_KINDS:
            raise LogicError(f"6_corner_slack.rpt line {number}: not 'corner setup|hold slack'")
        try:
            slack = float(fields[2])
        except ValueError:
            raise LogicError(f"6_corner_slack.rpt line {number}: {fields[2]!r} is not a number") from None
        if not abs(slack) < UNCONSTRAINED_NS:
            raise LogicError(f"6_corner_slack.rpt line {number}: {fields[1]} slack {slack} ns, no path is constrained")
        if (fields[0], fields[1]) in slacks:
            raise LogicError(f"6_corner_slack.rpt line {number}: {fields[0]} {fields[1]} given twice")
        slacks[fields[0], fields[1]] = slack
    return slacks


def worst_slack(slacks, kind, corners=CORNERS):
    missing = [corner for corner in corners if (corner, kind) not in slacks]
    if missing:
        raise LogicError(f"no {kind} slack for corner {', '.join(missing)}")
    return min(slacks[corner, kind] for corner in corners)


def check_agreement(worst, finish_text, kind):
    """The per-corner worst must equal the flow's own worst over its corners."""
    key = f"finish__timing__{kind}__ws"
    flow_worst = metric_number(metrics(finish_text, "6_report.json"), key, "6_report.json")
    if abs(worst - flow_worst) > AGREEMENT_NS:
        raise LogicError(f"{kind} slack {worst} ns over the corners, but the flow's {key} is {flow_worst} ns")


# running

def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogicError("SIGNOFF_DIR is not set; signoff runs this bench in its own folder")
    folder = Path(folder).resolve()
    if not folder.is_dir():
        raise LogicError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def require_tools(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise LogicError(f"not installed: {', '.join(missing)}")


def run(command, folder, log, seconds, environment=None):
    """Run a command in its own process group, with its output in log; a crash or time-out raises."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                   env=environment, start_new_session=True)
        try:
            status = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise LogicError(f"{command[0]} timed out after {seconds} s, see {log}") from None
    if status != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-20:])
        raise LogicError(f"{' '.join(map(str, command))} exited with {status}, see {log}\n{tail}")
    return Path(log).read_text(errors="replace")


def run_benches():
    folder = work_folder()
    require_tools("iverilog", "vvp")
    figures = []
    for top, bench, name in BENCHES:
        binary = folder / f"{top}.vvp"
        run(["iverilog", "-g2012", "-s", top, "-o", str(binary), str(SOURCE), str(bench)],
            folder, folder / f"{top}_compile.log", BENCH_SECONDS)
        output = run(["vvp", "-n", str(binary)], folder, folder / f"{top}.log", BENCH_SECONDS)
        for line in failed_checks(output):
            print(line, file=sys.stderr)
        figures.append((name, bench_figure(output, name)))
    for name, value in figures:
        print(f"{name} = {value}")


def read_report(path):
    if not path.exists():
        raise LogicError(f"{path} is missing")
    return path.read_text(errors="replace")


def run_flow():
    folder = work_folder()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise LogicError(f"FLOW_HOME ({flow_home}) does not hold the OpenROAD flow's Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise LogicError("PDK_ROOT is not set")
    require_tools("make", "yosys", "openroad", "klayout")

    design = folder / "logic"
    for stale in ("logic", "logs", "objects", "reports", "results"):
        shutil.rmtree(folder / stale, ignore_errors=True)
    shutil.copytree(LOGIC / "flow", design / "flow")
    shutil.copy2(SOURCE, design / SOURCE.name)

    # KLayout's DRC must run on one thread on this machine, so the stock deck's threads(4)
    # is replaced in a run-time copy.
    deck = folder / f"{PLATFORM}_one_thread.lydrc"
    stock_deck = Path(flow_home) / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc"
    deck.write_text(one_thread_deck(read_report(stock_deck)))

    # Yosys's abc hangs under a long TMPDIR where TERM is unset or dumb.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={design / 'flow' / 'config.mk'}",
               f"KLAYOUT_DRC_FILE={deck}", "finish", "drc"]
    start = time.monotonic()
    run(command, folder, folder / "flow.log", FLOW_SECONDS, environment)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    route = read_report(logs / "5_2_route.json")
    finish = read_report(logs / "6_report.json")
    counts = violations(route, finish, read_report(reports / "6_drc.lyrdb"))
    slacks = corner_slacks(read_report(reports / "6_corner_slack.rpt"))
    worst = {}
    for kind in SLACK_KINDS:
        worst[kind] = worst_slack(slacks, kind)
        check_agreement(worst[kind], finish, kind)

    for (corner, kind), slack in sorted(slacks.items()):
        print(f"flow: {corner} {kind} slack {slack:.4f} ns")
    print("flow: " + ", ".join(f"{kind} {count}" for kind, count in counts.items()))
    print(f"flow: {usage.ru_utime + usage.ru_stime:.0f} CPU-s, {wall:.0f} s wall")
    print(f"violations = {sum(counts.values())}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")


def main(argv):
    commands = {"bench": run_benches, "flow": run_flow}
    if len(argv) != 2 or argv[1] not in commands:
        print(f"usage: python3 -m gmcell.logic {'|'.join(commands)}", file=sys.stderr)
        return 2
    try:
        commands[argv[1]]()
    except (LogicError, OSError) as error:
        print(f"logic {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
