"""The trim register co-simulated with the cell: gm_trim by d_cosim under Icarus, in its own ngspice process."""

import subprocess
from pathlib import Path

import numpy as np

from gmcell.ngspice import FAILURE_MARKS, SimulationError

ROOT = Path(__file__).resolve().parent.parent
REGISTER_SOURCE = ROOT / "logic" / "gm_trim.sv"
# ngspice lowers the case of a path in a model's arguments, and Icarus hangs on a path it can't open,
# so the compiled register sits in the run folder under this lower-case name and is named relatively
REGISTER_IMAGE = "gm_trim"
BITS = 6
LAST_CODE = 2 ** BITS - 1
EDGE = 2e-9


class SerialLoad:
    """PWL levels (as fractions of VDD) for RST_N, CLK, SEN, SDI and UPD that load one code MSB first."""

    def __init__(self, code, period=50e-9, start=0.0, reset=True):
        if not isinstance(code, (int, np.integer)) or not 0 <= code <= LAST_CODE:
            raise ValueError(f"code {code!r} is outside 0..{LAST_CODE}")
        self.code = int(code)
        self.period = period
        self.start = start
        self.reset = reset
        # the register sees no edge on a level that it starts with, so RST_N starts high and falls
        self.reset_at = start + 20e-9
        self.reset_end = self.reset_at + 80e-9
        self.first_edge = (self.reset_end if reset else start) + 2 * period
        # rising edges: six shifts with SEN high, one idle, one with UPD high and SEN low
        self.edges = [self.first_edge + index * period for index in range(BITS + 2)]
        self.update_edge = self.edges[BITS + 1]
        self.done = self.update_edge + period

    def bit(self, index):
        return self.code >> (BITS - 1 - index) & 1

    def _window(self, begin, end):
        return [(self.start, 0), (begin - EDGE, 0), (begin, 1), (end - EDGE, 1), (end, 0)]

    def waves(self):
        half = self.period / 2
        reset = [(self.start, 1)]
        if self.reset:
            reset += [(self.reset_at, 1), (self.reset_at + EDGE, 0), (self.reset_end, 0),
                      (self.reset_end + EDGE, 1)]
        clock = [(self.start, 0)]
        for edge in self.edges:
            clock += [(edge - EDGE / 2, 0), (edge + EDGE / 2, 1), (edge + half - EDGE / 2, 1),
                      (edge + half + EDGE / 2, 0)]

        # SDI and SEN change at the falling edges, half a period away from the sampling edges
        enable = self._window(self.edges[0] - half, self.edges[BITS - 1] + half)
        data = [(self.start, 0)]
        level = 0
        for index in range(BITS):
            change = self.edges[index] - half
            if self.bit(index) != level:
                data += [(change - EDGE / 2, level), (change + EDGE / 2, self.bit(index))]
                level = self.bit(index)
        last = self.edges[BITS - 1] + half
        if level:
            data += [(last - EDGE / 2, 1), (last + EDGE / 2, 0)]
        update = self._window(self.update_edge - half, self.update_edge + half)
        return {"rst_n": reset, "clk": clock, "sen": enable, "sdi": data, "upd": update}

    def sampled_code(self):
        """The code that SDI holds at the six shifting edges, MSB first, read back from the waves."""
        return sampled_code(self.waves(), self)


def sampled_code(waves, load):
    value = 0
    for edge in load.edges[:BITS]:
        if _level_at(waves["sen"], edge) < 0.5:
            raise ValueError("SEN is low at a shifting edge")
        value = value << 1 | int(_level_at(waves["sdi"], edge) > 0.5)
    if _level_at(waves["upd"], load.update_edge) < 0.5 or _level_at(waves["sen"], load.update_edge) > 0.5:
        raise ValueError("UPD is not high with SEN low at the update edge")
    return value


def sequence(loads):
    """The waves of several loads one after another; each must start after the one before is done."""
    waves = {}
    for previous, load in zip(loads, loads[1:]):
        if load.start < previous.done:
            raise ValueError("a load starts before the one before it is done")
    for load in loads:
        for name, points in load.waves().items():
            waves.setdefault(name, []).extend(points)
    for load in loads:
        if sampled_code(waves, load) != load.code:
            raise ValueError(f"the stimulus does not carry code {load.code}")
    return waves


def _level_at(points, time):
    times = [point[0] for point in points]
    levels = [point[1] for point in points]
    return float(np.interp(time, times, levels))


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {{vdd*{level}}}" for time, level in points) + ")"


def register_lines(waves):
    """Stimulus through 1 kOhm into the register's bridges, and its outputs through 1 kOhm onto D0..D5."""
    lines = []
    for name, points in waves.items():
        lines += [f"v{name} {name}_s 0 {pwl(points)}", f"r{name} {name}_s {name}_a 1k",
                  f"c{name} {name}_a 0 5f"]
    # one threshold, since an input between in_low and in_high reads unknown and clocks the register twice
    lines += [
        "ain [clk_a rst_n_a sen_a sdi_a upd_a] [clk rst_n sen sdi upd] inbridge",
        ".model inbridge adc_bridge in_low={vdd/2} in_high={vdd/2}",
        f'areg [clk rst_n sen sdi upd] [sdo dq5 dq4 dq3 dq2 dq1 dq0] register',
        f'.model register d_cosim simulation="ivlng" sim_args=["{REGISTER_IMAGE}"]',
        "aout [dq0 dq1 dq2 dq3 dq4 dq5] [dq0_a dq1_a dq2_a dq3_a dq4_a dq5_a] outbridge",
        ".model outbridge dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n",
    ]
    lines += [f"rq{bit} dq{bit}_a d{bit} 1k" for bit in range(BITS)]
    return lines


def compile_register(folder):
    command = ["iverilog", "-g2012", "-o", REGISTER_IMAGE, str(REGISTER_SOURCE)]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"iverilog did not run: {error}")
    if result.returncode != 0 or not (Path(folder) / REGISTER_IMAGE).is_file():
        raise SimulationError(f"iverilog failed:\n{result.stdout}{result.stderr}")


def run_batch(deck_lines, folder, name, timeout):
    """One deck in its own `ngspice -b` process, since Icarus runs only once in a process."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(deck_lines) + "\n.end\n")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck.name} did not finish within {timeout} s")
    except OSError as error:
        raise SimulationError(f"ngspice did not run: {error}")
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        low = line.lower()
        if any(flag in low for flag in FAILURE_MARKS) and "warning" not in low:
            raise SimulationError(f"{deck.name}: {line.strip()}")
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {result.returncode}")
    return text


def read_columns(path, names):
    """wrdata output with wr_singlescale and wr_vecnames: a header line, then one row a time point."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path} ({error})")
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    header = lines[0].split()
    try:
        data = np.array([[float(item) for item in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable row ({error})")
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path}: rows do not match the header")
    columns = {}
    for name in names:
        if name not in header:
            raise SimulationError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name)]
    return columns


def code_from_pins(levels, vdd):
    """The code that D0..D5 show, each pin read against VDD/2; a pin near VDD/2 is an error."""
    code = 0
    for bit, level in enumerate(levels):
        if abs(level - vdd / 2) < 0.25 * vdd:
            raise SimulationError(f"D{bit} sits at {level:.3f} V, neither high nor low")
        code |= int(level > vdd / 2) << bit
    return code
