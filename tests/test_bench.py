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
    probes = bench.tail_probes([netlist])
    assert probes["n"] == ["@m.x1.xin.xtn1.msky130_fd_pr__nfet_01v8[id]", "@m.x1.xin.x7.msky130_fd_pr__nfet_01v8[id]",
                           "@m.x1.xin.x10.msky130_fd_pr__nfet_01v8[id]"]
    assert probes["p"] == ["@m.x1.xin.xtp1.msky130_fd_pr__pfet_01v8[id]", "@m.x1.xin.x9.msky130_fd_pr__pfet_01v8[id]"]


def test_tail_probes_take_the_first_definition(tmp_path):
    first = tmp_path / "first.spice"
    first.write_text(TAILS.replace("XTP1", "XTPA"))
    second = tmp_path / "second.spice"
    second.write_text(TAILS)
    assert bench.tail_probes([first, second])["p"][0] == "@m.x1.xin.xtpa.msky130_fd_pr__pfet_01v8[id]"


def test_tail_probes_without_a_tail(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(TAILS.replace("XTP1 SP PBIAS", "XTP1 SP VSS").replace("X9 VDD PBIAS", "X9 VDD VSS"))
    with pytest.raises(bench.SimulationError):
        bench.tail_probes([netlist])
    netlist.write_text("* nothing here\n")
    with pytest.raises(bench.SimulationError):
        bench.tail_probes([netlist])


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
