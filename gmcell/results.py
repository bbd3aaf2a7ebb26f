"""Write doc/results.rst from the run folders of a whole signoff run of each configuration.

    python3 -m gmcell.results RUN_NAME build/signoff doc/results.rst
"""

import csv
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LOGS = ("run.log", "post.log", "command.log")
LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")

# configuration, bench, title, figures in the order printed; the text says what the bench does
SECTIONS = [
    ("hurdlefree_gm", "trim", "Trim and common-mode sweep",
     "The trim bench searches the code at VDD/2 at each corner's own temperature, then sweeps the "
     "common mode from 0.1 V to VDD-0.1 V by .dc continuation, up and then down, at the picked code. "
     "Gaps and headroom are in mV, Gm in uS, currents in uA. tail_n_ua and tail_p_ua are the two "
     "tails at VDD/2 at the picked code.",
     ["code", "gm_mid_us", "gm_ratio", "gm_min_us", "gm_max_us", "gm_code0_us", "gm_code32_us",
      "gm_code63_us", "gap_trim_mv", "gap_code63_mv", "sp_minus_dp1_low_mv", "sn_low_mv",
      "dn1_minus_sn_high_mv", "vdd_minus_sp_high_mv", "tail_n_ua", "tail_p_ua", "idd_max_ua",
      "gm_hysteresis_us"]),
    ("hurdlefree_gm", "openloop", "Open-loop gain",
     "Gain in dB at VDD/2 with the output free, at codes 0, 32 and 63. Where a bench prints a "
     "figure once a code, the cell gives the least and the greatest.",
     ["gain_db"]),
    ("hurdlefree_gm", "follower", "Follower loop",
     "Tian loop gain of the unity-gain follower on the 5 pF MIM capacitor at codes 0, 32 and 63. "
     "The excess phase is the loop gain's lag beyond -90 deg at 1.273 MHz.",
     ["pm_deg", "unity_code0_mhz", "unity_code32_mhz", "unity_code63_mhz", "excess_code0_deg",
      "excess_code32_deg", "excess_code63_deg"]),
    ("hurdlefree_gm", "startup", "Start-up, code 32",
     "Supply current after a 10 us power-up ramp, and after a wake from power-down, with the "
     "input parked at VDD/2 and at each half-steered point, against the .dc continuation from "
     "VDD/2, in %.",
     ["idd_error_pct", "idd_dc_ua"]),
    ("hurdlefree_gm", "startup_code63", "Start-up, code 63",
     "The same at code 63, in its own deck so that the two codes run side by side.",
     ["idd_error_pct", "idd_dc_ua"]),
    ("hurdlefree_gm", "lpf", "Low-pass",
     "The trimmed first-order gm-C low-pass on 5 pF, with gm_trim co-simulated in Icarus and "
     "loading the picked code serially before a 20 mV step. lag_deg is the cell's lag at "
     "1.273 MHz at the picked code, against the voltage across its inputs.",
     ["code", "loaded_code", "lag_deg", "f3db_mhz"]),
    ("hurdlefree_gm", "model", "Model",
     "The model bench fits model/hurdlefree_gm.va at each corner and compares its Gm with the "
     "transistors' at the trimmed code, which the fit never sees.",
     ["gm_error_pct", "gm_error_rms_pct", "fit_gm_max_pct", "fit_difference_max_pct", "k",
      "top_ratio", "top_offset", "r_n", "r_p", "f_p2"]),
    ("hurdlefree_gm", "power", "Power at typical",
     "Code 32, common-mode plateaus after a power-up transient.",
     ["power_uw"]),
    ("hurdlefree_gm", "noise", "Noise at typical",
     "Input-referred noise at 100 kHz from .noise as a follower at code 24, and the three largest "
     "contributors' shares of the output noise power, grouped by block and model, poly resistors "
     "included.",
     ["vn_nv", "noise_share1_pct", "noise_share2_pct", "noise_share3_pct"]),
    ("hurdlefree_gm", "hd3", "Third harmonic at typical",
     "Output current held at VDD/2, 100 mVpp differential at 10 kHz.",
     ["hd3_dbc"]),
    ("gm_inputs", "trim", "gm_inputs drawn alone",
     "The trim bench with gm_inputs extracted and the other blocks as schematics.",
     ["code", "gm_mid_us", "gm_ratio", "tail_n_ua", "tail_p_ua"]),
    ("gm_switch", "trim", "gm_switch drawn alone",
     "The trim bench with gm_switch extracted and the other blocks as schematics.",
     ["code", "gm_mid_us", "gm_ratio", "gap_trim_mv", "gap_code63_mv"]),
    ("gm_sum", "follower", "gm_sum drawn alone",
     "The follower bench with gm_sum extracted and the other blocks as schematics.",
     ["pm_deg", "excess_code0_deg", "excess_code32_deg", "excess_code63_deg"]),
    ("gm_dac", "trim", "gm_dac drawn alone",
     "The trim bench with gm_dac extracted and the other blocks as schematics.",
     ["code", "gm_mid_us", "gm_ratio", "tail_n_ua", "tail_p_ua"]),
    ("gm_top", "lpf", "The whole cell in its own configuration",
     "The lpf bench on hurdlefree_gm drawn whole and extracted flat, the configuration that "
     "judges the whole cell's layout.",
     ["code", "f3db_mhz", "lag_deg"]),
]


# rows judged over cases at each corner, each case shown with its greatest value
CASE_ROWS = [
    ("loop_recovery", "Switch loop recovery",
     "Supply current after a 30 uA pull out of SN and then a 30 uA push into SP, each for 10 us, "
     "against its value before, and that value against the .dc continuation from VDD/2, in %, at "
     "codes 32 and 63 with the input ramped to 0.1 V (rail=0) or VDD-0.1 V (rail=1). The greatest "
     "of the three is shown."),
    ("pd_idd", "Current in power-down",
     "Current from VDD and from the PMOS mirror that feeds IBIAS with PD high, in nA, inputs at VDD/2 "
     "and at both rails. The greatest of the inputs is shown."),
    ("pd_out", "OUT current in power-down",
     "Current into OUT with PD high, OUT held at 0.3 V and at VDD-0.3 V, in nA."),
    ("pd_wake", "Wake from power-down",
     "Time from PD falling until the supply current stays within 1% of its final value and VREFP, "
     "VREFN, SN and SP within 5 mV of theirs, in us, with the input at VDD/2 (park=0) and at the "
     "VREFN (park=1) and VREFP (park=2) points."),
    ("pd_wake_lpf", "Low-pass after a wake",
     "Time from PD falling until the first-order low-pass's output, left 0.3 V below its settled "
     "value, stays within 1 mV of it, in us, code 32."),
]


class ResultsError(RuntimeError):
    pass


def read_figures(folder):
    """Every 'name = number' line that a run printed, as lists of values by name."""
    figures = {}
    found = False
    for log in LOGS:
        path = Path(folder) / log
        if not path.is_file():
            continue
        found = True
        for line in path.read_text(errors="replace").splitlines():
            match = LINE.match(line)
            if match:
                value = float(match.group(2))
                if math.isfinite(value):
                    figures.setdefault(match.group(1), []).append(value)
    if not found:
        raise ResultsError(f"{folder}: no log of a run")
    return figures


def shown(values):
    """One value as printed with four digits, or the least and greatest of several."""
    if not values:
        return "none"
    low, high = min(values), max(values)
    text = f"{low:.4g}"
    return text if math.isclose(low, high, rel_tol=1e-9, abs_tol=1e-12) else f"{text} to {high:.4g}"


def table(runs, corners, names, caption):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in corners]
    for name in names:
        if not any(name in runs[corner] for corner in corners):
            continue
        lines.append(f"   * - {name}")
        lines += [f"     - {shown(runs[corner].get(name, []))}" for corner in corners]
    return lines


def section(root, configuration, bench, title, text, names):
    folder = Path(root) / configuration / "spec" / bench
    corners = [corner for corner in CORNERS if (folder / corner).is_dir()]
    if not corners:
        raise ResultsError(f"{folder}: no corner was run")
    runs = {corner: read_figures(folder / corner) for corner in corners}
    if not any(name in runs[corner] for corner in corners for name in names):
        raise ResultsError(f"{folder}: none of {', '.join(names)} was printed")
    lines = [title, "-" * len(title), "", text, ""]
    return lines + table(runs, corners, names, f"{bench}, {configuration}") + [""]


def row_section(root, configuration, row, title, text, greatest=False):
    """A row's judged values as signoff lists them, for rows over samples or cases rather than
    corners. With greatest, each place keeps only its greatest value, for rows with a max."""
    path = Path(root) / configuration / "spec" / "values.csv"
    if not path.is_file():
        raise ResultsError(f"{path}: no values of a run")
    with open(path, newline="") as handle:
        found = [entry for entry in csv.DictReader(handle) if entry.get("row") == row]
    if not found:
        raise ResultsError(f"{path}: no value of row {row}")
    lines = [title, "-" * len(title), "", text, "", f".. list-table:: {row}, {configuration}",
             "   :header-rows: 1", "", "   * - Where", "     - Value"]
    places = {}
    for entry in found:
        try:
            value = float(entry["value"])
        except (KeyError, ValueError, TypeError):
            raise ResultsError(f"{path}: row {row} has the value {entry.get('value')!r}") from None
        if not math.isfinite(value):
            raise ResultsError(f"{path}: row {row} has the value {value}")
        key = entry["where"] if greatest else len(places)
        if key not in places or value > places[key][1]:
            places[key] = (entry["where"], value, entry.get("unit", ""))
    for where, value, unit in places.values():
        lines += [f"   * - {where}", f"     - {value:.4g} {unit}".rstrip()]
    return lines + [""]


def write(run, root, target):
    lines = ["Results by corner", "=================", "",
             f"Every figure below was printed by {run}, in which ``signoff run`` ran each "
             "configuration in signoff/. In signoff/hurdlefree_gm.toml the whole cell is one netlist "
             "extracted flat from its layout (capacitance only), wiring between the blocks included. "
             "The last sections give the configurations of kind analog, in which only the named "
             "block is extracted, and the whole cell's own. The corners are those of "
             "the locked limits. This page is written by ``python3 -m gmcell.results`` from that "
             "run's folders.", ""]
    for entry in SECTIONS:
        lines += section(root, *entry)
        if entry[1] == "hd3":
            lines += row_section(root, "hurdlefree_gm", "offset", "Offset at typical",
                                 "Sigma of the offset of 50 mismatch samples at each common mode.")
            for row, title, text in CASE_ROWS:
                lines += row_section(root, "hurdlefree_gm", row, title, text, greatest=True)
    Path(target).write_text("\n".join(lines).rstrip("\n") + "\n")


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m gmcell.results RUN_NAME SIGNOFF_FOLDER TARGET", file=sys.stderr)
        return 2
    try:
        write(argv[1], argv[2], argv[3])
    except (ResultsError, OSError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
