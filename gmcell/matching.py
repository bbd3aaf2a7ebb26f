"""Wiring capacitance of the matched nets of each drawn block, from the netlists that signoff extracts."""

import argparse
import re
import sys
from pathlib import Path

from gmcell.ngspice import netlist_lines

PAIRS = {
    "gm_inputs": [("INP", "INN"), ("DP1", "DP2"), ("DN1", "DN2"), ("SN1", "SN2"), ("SP1", "SP2")],
    "gm_switch": [("SWN1", "SWN2"), ("SWP1", "SWP2")],
    "gm_sum": [("DN1", "DN2"), ("DP1", "DP2"), ("MB1", "MB2")],
    "hurdlefree_gm": [("INP", "INN"), ("DN1", "DN2"), ("DP1", "DP2")],
}

# a pair passes when its nets differ by at most this share of the larger, or by the floor
RELATIVE = 0.10
FLOOR_FF = 1.0

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "meg": 1e6}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnuma])?f?$", re.IGNORECASE)


class MatchingError(RuntimeError):
    pass


def farads(text):
    found = VALUE.match(text)
    if not found:
        raise ValueError(text)
    return float(found.group(1)) * SCALE[(found.group(2) or "").lower()]


def wiring(path, cell):
    """Total wiring capacitance of each net of the cell's subcircuit, in fF, nets in upper case."""
    path = Path(path)
    if not path.is_file():
        raise MatchingError(f"{path}: no extracted netlist")
    lines = netlist_lines(path.read_text())

    totals = {}
    inside = found = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            for net in words[2:] if inside else []:
                totals.setdefault(net.upper(), 0.0)
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("c"):
            continue
        try:
            if len(words) != 4:
                raise ValueError(line)
            value = farads(words[3]) * 1e15
        except ValueError:
            raise MatchingError(f"{path}: line {number} is no capacitor: {line.strip()}") from None
        if value < 0:
            raise MatchingError(f"{path}: line {number} has a negative capacitance")
        for net in words[1:3]:
            totals[net.upper()] = totals.get(net.upper(), 0.0) + value
    if not found:
        raise MatchingError(f"{path}: no subcircuit {cell}")
    return totals


def judge(totals, pairs, cell=""):
    """One row for each pair: nets, their capacitance, difference, limit and verdict; the worst first."""
    rows = []
    for first, second in pairs:
        missing = [net for net in (first, second) if not totals.get(net)]
        if missing:
            raise MatchingError(f"{cell}: no wiring capacitance on {', '.join(missing)}")
        a, b = totals[first], totals[second]
        limit = max(RELATIVE * max(a, b), FLOOR_FF)
        difference = abs(a - b)
        rows.append({"cell": cell, "pair": f"{first}/{second}", "first": a, "second": b,
                     "difference": difference, "limit": limit, "share": difference / limit,
                     "verdict": "pass" if difference <= limit else "MISS"})
    return sorted(rows, key=lambda row: -row["share"])


def table(rows):
    lines = [f"{'block':<13} {'pair':<10} {'first fF':>9} {'second fF':>10} {'diff fF':>8} {'limit fF':>9}  verdict"]
    for row in rows:
        lines.append(f"{row['cell']:<13} {row['pair']:<10} {row['first']:9.2f} {row['second']:10.2f} "
                     f"{row['difference']:8.2f} {row['limit']:9.2f}  {row['verdict']}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring capacitance of each matched pair of nets in the drawn blocks")
    parser.add_argument("folder", nargs="?", default="build/extracted", help="folder of the extracted CELL.spice")
    parser.add_argument("cells", nargs="*", default=list(PAIRS), help="blocks to judge")
    args = parser.parse_args(argv)
    rows = []
    try:
        for cell in args.cells:
            if cell not in PAIRS:
                raise MatchingError(f"no matched pairs are listed for {cell}")
            totals = wiring(Path(args.folder) / f"{cell}.spice", cell)
            rows += judge(totals, PAIRS[cell], cell)
    except MatchingError as error:
        print(f"matching: {error}", file=sys.stderr)
        return 2
    print(table(rows))
    misses = [row for row in rows if row["verdict"] != "pass"]
    worst = max(rows, key=lambda row: row["share"])
    print(f"worst: {worst['cell']} {worst['pair']} at {worst['share']:.0%} of its limit; "
          f"{len(misses)} of {len(rows)} pairs miss")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
