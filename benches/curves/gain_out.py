"""Open-loop DC gain against the held output voltage, at code 32 and at the trimmed code."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from gmcell import bench, measure, trim  # noqa: E402
from gmcell.ngspice import Session, SimulationError  # noqa: E402

OUT_STEP = 0.05
EDGE = 0.1
GAIN_FLOOR_DB = 50.0


def gain_at(session, vout):
    """Gm, output conductance and gain from two .ac runs at 1 Hz with OUT held at vout."""
    session.command(f"alter vout dc={vout}")
    session.command("alter @vinp[acmag] = 0.5")
    session.command("alter @vinn[acmag] = 0.5")
    session.command("alter @vout[acmag] = 0")
    session.command("ac lin 1 1 1")
    gm = float(session.vector("vout#branch")[0].real)
    session.command("alter @vinp[acmag] = 0")
    session.command("alter @vinn[acmag] = 0")
    session.command("alter @vout[acmag] = 1")
    session.command("ac lin 1 1 1")
    conductance = -float(session.vector("vout#branch")[0].real)
    if gm <= 0 or conductance <= 0:
        raise measure.MeasurementError(f"at OUT = {vout} V Gm is {gm} S and the output conductance {conductance} S")
    return gm, conductance, 20 * np.log10(gm / conductance)


def swing(levels, gains, floor, middle):
    """Lowest and highest output voltage of the run of points around levels[middle] whose gain is at least floor."""
    if gains[middle] < floor:
        raise measure.MeasurementError(f"gain at VDD/2 is {gains[middle]:.1f} dB, below {floor} dB")
    low = high = middle
    while low > 0 and gains[low - 1] >= floor:
        low -= 1
    while high < len(levels) - 1 and gains[high + 1] >= floor:
        high += 1
    return levels[low], levels[high]


def main():
    env = bench.Environment()
    circuit = [line + " ac 0" if line.startswith("vout ") else line for line in bench.held_output_circuit()]
    session = Session(env.lines("open-loop gain against output voltage", circuit), env.folder / "ngspice.log")
    vdd = env.vdd
    code, _ = bench.run_trim(session, vdd)

    # grid centred on VDD/2, so that every corner's supply has a point there
    steps = int(np.floor((vdd / 2 - EDGE) / OUT_STEP + 1e-9))
    levels = np.round(vdd / 2 + OUT_STEP * np.arange(-steps, steps + 1), 6)
    middle = steps
    rows = []
    curves = {}
    for each in sorted({bench.RESET_CODE, code}):
        bench.set_code(session, each, vdd)
        gains = []
        for vout in levels:
            gm, conductance, gain = gain_at(session, vout)
            rows.append((each, vout, gm * 1e6, 1e-6 / conductance, gain))
            gains.append(gain)
        curves[each] = np.array(gains)
    session.save_log()

    with open(env.folder / "gain_out.csv", "w") as handle:
        handle.write("code,vout_v,gm_us,rout_mohm,gain_db\n")
        for row in rows:
            handle.write(f"{row[0]},{row[1]:.6g},{row[2]:.6g},{row[3]:.6g},{row[4]:.6g}\n")

    low, high = swing(levels, curves[bench.RESET_CODE], GAIN_FLOOR_DB, middle)
    bench.figure("code", code)
    bench.figure("gain_mid_db", curves[bench.RESET_CODE][middle])
    bench.figure("gain_mid_trim_db", curves[code][middle])
    bench.figure("out_low_v", low)
    bench.figure("out_high_v", high)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError, trim.TrimError) as error:
        print(f"gain_out: {error}", file=sys.stderr)
        sys.exit(1)
