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
