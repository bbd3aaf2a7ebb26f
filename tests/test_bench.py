from pathlib import Path

import numpy as np
import pytest

from gmcell import bench


def test_missing_cells_leave_out_the_listed_block(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* extracted\n.subckt gm_switch VDD VSS NBIAS PBIAS SN SP\n.ends gm_switch\n")
    names = [path.stem for path in bench.missing_cells(netlist)]
    assert "gm_switch" not in names
    assert {"gm_dac", "gm_inputs", "gm_sum"} <= set(names)
    assert names[-1] == bench.TOP


def test_missing_cells_with_every_block_listed(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("".join(f".SUBCKT {name} a b\n.ends\n" for name in ("gm_dac", "gm_inputs", "gm_switch", "gm_sum")))
    assert [path.stem for path in bench.missing_cells(netlist)] == [bench.TOP]


def test_missing_cells_without_netlist(tmp_path):
    with pytest.raises(SystemExit):
        bench.missing_cells(tmp_path / "absent.spice")


TAILS = """\
.subckt gm_inputs VDD VSS INP INN NBIAS PBIAS SN SP DN1 DN2 DP1 DP2
XN1 DN1 INP SN1 VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=3
XTN1 SN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1
X7 sn nbias vss vss
+ sky130_fd_pr__nfet_01v8 W=5 L=1
XTP1 SP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1
X9 VDD PBIAS SP VDD sky130_fd_pr__pfet_01v8 W=10 L=1
X10 VSS NBIAS SN VSS sky130_fd_pr__nfet_01v8 W=5 L=1
X11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1
XQ PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=1
.ends gm_inputs
"""


def test_tail_probes_by_terminals(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(TAILS)
    probes = bench.tail_probes(netlist)
    assert probes["n"] == ["@m.x1.xin.xtn1.msky130_fd_pr__nfet_01v8[id]", "@m.x1.xin.x7.msky130_fd_pr__nfet_01v8[id]",
                           "@m.x1.xin.x10.msky130_fd_pr__nfet_01v8[id]"]
    assert probes["p"] == ["@m.x1.xin.xtp1.msky130_fd_pr__pfet_01v8[id]", "@m.x1.xin.x9.msky130_fd_pr__pfet_01v8[id]"]


def test_tail_probes_from_the_schematic_where_gm_inputs_is_not_listed(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt gm_switch VDD VSS NBIAS PBIAS SN SP PD PDB\n.ends gm_switch\n")
    probes = bench.tail_probes(netlist)
    assert probes["n"] == [f"@m.x1.xin.xtn{unit}.msky130_fd_pr__nfet_01v8[id]" for unit in range(1, 5)]
    assert probes["p"] == [f"@m.x1.xin.xtp{unit}.msky130_fd_pr__pfet_01v8[id]" for unit in range(1, 9)]


def test_tail_probes_without_a_tail(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(TAILS.replace("XTP1 SP PBIAS", "XTP1 SP VSS").replace("X9 VDD PBIAS", "X9 VDD VSS"))
    with pytest.raises(bench.SimulationError):
        bench.tail_probes(netlist)
    netlist.write_text(".subckt gm_inputs VDD VSS INP INN NBIAS PBIAS SN SP DN1 DN2 DP1 DP2\n.ends gm_inputs\n")
    with pytest.raises(bench.SimulationError):
        bench.tail_probes(netlist)


# whole cell extracted flat

FLAT = Path(__file__).resolve().parent / "cases" / "flat_tails.spice"


def test_flat_netlist_needs_no_schematic():
    assert bench.missing_cells(FLAT) == []
    assert bench.is_flat(FLAT)


def test_flat_tail_probes_in_either_drain_order():
    probes = bench.tail_probes(FLAT)
    assert probes["n"] == [f"@m.x1.x{index}.msky130_fd_pr__nfet_01v8[id]" for index in (0, 1, 11)]
    assert probes["p"] == [f"@m.x1.x{index}.msky130_fd_pr__pfet_01v8[id]" for index in (2, 3)]


@pytest.mark.parametrize("changes", [
    [("X2 VDD PBIAS SP", "X2 VDD VSS SP"), ("X3 SP PBIAS", "X3 SP VSS")],
    [("X0 VSS NBIAS SN", "X0 VSS NBIAS xin_sn1"), ("X1 SN NBIAS", "X1 SN VSS"), ("X11 SN", "X11 xin_sn1")],
])
def test_flat_tail_probes_without_a_tail(tmp_path, changes):
    text = FLAT.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    netlist = tmp_path / "flat.spice"
    netlist.write_text(text)
    with pytest.raises(bench.SimulationError, match="no N or no P tail"):
        bench.tail_probes(netlist)


@pytest.mark.parametrize("old, new, message", [
    (".ends hurdlefree_gm\n", "", "no .ends"),
    ("X1 SN NBIAS VSS VSS", "X1 SN NBIAS VSS", "has no drain, gate, source and body"),
    ("OUT IBIAS D0", "IBIAS OUT D0", "has ports"),
    ("D5 PD\n", "D5\n", "has ports"),
])
def test_flat_netlist_garbled(tmp_path, old, new, message):
    text = FLAT.read_text()
    assert old in text
    netlist = tmp_path / "flat.spice"
    netlist.write_text(text.replace(old, new, 1))
    with pytest.raises(bench.SimulationError, match=message):
        bench.tail_probes(netlist)


def test_inner_nets_by_flat_names():
    assert bench.inner_net("xsw", "vrefp", flat=False) == "x1.xsw.vrefp"
    assert bench.inner_net("xsw", "vrefp", flat=True) == "x1.xsw_vrefp"


class NodeSession:
    def __init__(self, values):
        self.values = values

    def command(self, text):
        pass

    def vector(self, name):
        return np.array([self.values[name]])


def test_switch_gap_on_either_netlist():
    hierarchical = NodeSession({"x1.xsw.vrefp": 1.2, "x1.xsw.vrefn": 0.6})
    flat = NodeSession({"x1.xsw_vrefp": 1.3, "x1.xsw_vrefn": 0.6})
    assert bench.switch_gap(hierarchical, 25, 1.8) == pytest.approx(0.6)
    assert bench.switch_gap(flat, 25, 1.8, flat=True) == pytest.approx(0.7)


@pytest.mark.parametrize("netlist, flat", [(FLAT, True), (Path(__file__).resolve().parent / "cases" / "matching_sum.spice", False)])
def test_environment_includes_schematics_only_beside_blocks(monkeypatch, tmp_path, netlist, flat):
    for name, value in (("HEADER", "header.spice"), ("NETLIST", str(netlist)), ("DIR", str(tmp_path)), ("VDD", "1.8")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    env = bench.Environment()
    includes = [line for line in env.lines("title", []) if line.startswith(".include")]
    assert env.flat is flat
    assert includes[:2] == [".include header.spice", f".include {netlist}"]
    schematics = [Path(line.split()[1]).stem for line in includes[2:]]
    assert schematics == ([] if flat else ["gm_dac", "gm_inputs", "gm_switch", bench.TOP])


class FakeSession:
    def __init__(self, values):
        self.values = values
        self.names = {}

    def command(self, text):
        if text.startswith("let "):
            name, probe = text[4:].split(" = ")
            self.names[name] = probe

    def vector(self, name):
        return [self.values[self.names[name]]]


def test_tail_currents_add_fingers_of_either_orientation():
    session = FakeSession({"@a[id]": 1.2e-6, "@b[id]": -1.0e-6, "@c[id]": -2.0e-6, "@d[id]": 0.5e-6})
    probes = {"n": ["@a[id]", "@b[id]"], "p": ["@c[id]", "@d[id]"]}
    currents = bench.tail_currents(session, probes, 24, 1.8)
    assert currents["n"] == pytest.approx(2.2)
    assert currents["p"] == pytest.approx(2.5)
