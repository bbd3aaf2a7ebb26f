import pytest

from gmcell import results


def write_run(folder, corner, text, log="run.log"):
    path = folder / "hurdlefree_gm" / "spec" / "openloop" / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / log).write_text(text)


def test_figures_read_with_trailing_text_and_units(tmp_path):
    write_run(tmp_path, "tt", "gain_db = 64.5\nidd_ramp            =  -4.0124e-05 from=  1.8e-05\nnoise: x = y\n")
    figures = results.read_figures(tmp_path / "hurdlefree_gm" / "spec" / "openloop" / "tt")
    assert figures == {"gain_db": [64.5], "idd_ramp": [-4.0124e-05]}


def test_least_and_greatest_in_both_orders():
    assert results.shown([63.1, 70.2, 64.5]) == "63.1 to 70.2"
    assert results.shown([70.2, 63.1]) == "63.1 to 70.2"
    assert results.shown([2.0, 2.0]) == "2"


def test_section_gives_each_corner_its_column(tmp_path):
    write_run(tmp_path, "tt", "gain_db = 64.5\ngain_db = 66.0\n")
    write_run(tmp_path, "ss_hot", "gain_db = 63.1\n")
    lines = results.section(tmp_path, "hurdlefree_gm", "openloop", "Gain", "text", ["gain_db"])
    body = "\n".join(lines)
    assert "     - tt\n     - ss_hot" in body
    assert "   * - gain_db\n     - 64.5 to 66\n     - 63.1" in body


def test_missing_run_or_figure_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="no corner"):
        results.section(tmp_path, "hurdlefree_gm", "openloop", "Gain", "text", ["gain_db"])
    write_run(tmp_path, "tt", "gain = sixty\n")
    with pytest.raises(results.ResultsError, match="none of gain_db"):
        results.section(tmp_path, "hurdlefree_gm", "openloop", "Gain", "text", ["gain_db"])
    write_run(tmp_path, "ff_hot", "gain_db = 60\n", log="other.log")
    with pytest.raises(results.ResultsError, match="no log"):
        results.section(tmp_path, "hurdlefree_gm", "openloop", "Gain", "text", ["gain_db"])


def test_row_values_from_the_run_table(tmp_path):
    folder = tmp_path / "hurdlefree_gm" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text('row,where,value,unit,netlist\n'
                                       'offset,"tt vicm=0.3, sigma of 50 samples",3.1205,mV,schematic\n'
                                       'power,tt,79.6,uW,schematic\n')
    body = "\n".join(results.row_section(tmp_path, "hurdlefree_gm", "offset", "Offset", "text"))
    assert "   * - tt vicm=0.3, sigma of 50 samples\n     - 3.12 mV" in body
    assert "79.6" not in body
    with pytest.raises(results.ResultsError, match="no value of row noise"):
        results.row_section(tmp_path, "hurdlefree_gm", "noise", "Noise", "text")


def test_greatest_value_of_each_case_in_both_orders(tmp_path):
    folder = tmp_path / "hurdlefree_gm" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text('row,where,value,unit,netlist\n'
                                       'loop_recovery,tt code=32 rail=1,0.002,%,schematic\n'
                                       'loop_recovery,tt code=32 rail=1,0.0007,%,schematic\n'
                                       'loop_recovery,tt code=63 rail=1,0.0001,%,schematic\n'
                                       'loop_recovery,tt code=63 rail=1,0.0015,%,schematic\n')
    body = "\n".join(results.row_section(tmp_path, "hurdlefree_gm", "loop_recovery", "Loop", "text", greatest=True))
    assert "   * - tt code=32 rail=1\n     - 0.002 %" in body
    assert "   * - tt code=63 rail=1\n     - 0.0015 %" in body
    assert "0.0007" not in body and "0.0001 " not in body
    every = "\n".join(results.row_section(tmp_path, "hurdlefree_gm", "loop_recovery", "Loop", "text"))
    assert every.count("tt code=32 rail=1") == 2


@pytest.mark.parametrize("value", ["", "fast", "nan"])
def test_garbled_case_value_fails(tmp_path, value):
    folder = tmp_path / "hurdlefree_gm" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text(f'row,where,value,unit,netlist\npd_wake,tt code=32,{value},us,schematic\n')
    with pytest.raises(results.ResultsError):
        results.row_section(tmp_path, "hurdlefree_gm", "pd_wake", "Wake", "text", greatest=True)
