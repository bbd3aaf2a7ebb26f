import pytest

from gmcell import matching
from gmcell.matching import MatchingError

CASE = "tests/cases/matching_sum.spice"


def write(tmp_path, text):
    path = tmp_path / "gm_sum.spice"
    path.write_text(text)
    return path


def test_known_netlist():
    totals = matching.wiring(CASE, "gm_sum")
    assert totals["DN1"] == pytest.approx(5.0)
    assert totals["DN2"] == pytest.approx(4.5)
    assert totals["VDD"] == pytest.approx(20.0)
    rows = {row["pair"]: row for row in matching.judge(totals, matching.PAIRS["gm_sum"])}
    assert rows["DN1/DN2"]["verdict"] == "pass" and rows["DP1/DP2"]["verdict"] == "pass"
    assert rows["MB1/MB2"]["verdict"] == "MISS"
    assert rows["MB1/MB2"]["difference"] == pytest.approx(1.5)
    assert rows["MB1/MB2"]["limit"] == pytest.approx(1.0)
    assert rows["DP1/DP2"]["limit"] == pytest.approx(1.0)


def test_swapped_pair_and_worst(tmp_path):
    text = open(CASE).read()
    swapped = text.replace("mb1 VSS 2.0e-15", "mb1 VSS 3.5e-15").replace("mb2 VSS 3.5e-15", "mb2 VSS 2.0e-15")
    first = matching.judge(matching.wiring(CASE, "gm_sum"), matching.PAIRS["gm_sum"])
    second = matching.judge(matching.wiring(write(tmp_path, swapped), "gm_sum"), matching.PAIRS["gm_sum"])
    for rows in (first, second):
        assert rows[0]["pair"] == "MB1/MB2" and rows[0]["verdict"] == "MISS"
        assert rows[0]["difference"] == pytest.approx(1.5)
    assert matching.main([str(tmp_path), "gm_sum"]) == 1


def test_relative_limit():
    rows = matching.judge({"A": 30.0, "B": 27.5, "C": 30.0, "D": 26.5}, [("A", "B"), ("C", "D")])
    verdicts = {row["pair"]: row["verdict"] for row in rows}
    assert verdicts == {"A/B": "pass", "C/D": "MISS"}


@pytest.mark.parametrize("change", [("Cw6 mb2 VSS 3.5e-15\n", ""), ("Cw3 dp1 VSS 10e-15", "Cw3 dp1 VSS ten"),
                                    ("Cw4 DP2 VSS 9.5e-15", "Cw4 DP2 9.5e-15"), (".subckt gm_sum", ".subckt other")])
def test_bad_netlist(tmp_path, change):
    path = write(tmp_path, open(CASE).read().replace(*change))
    with pytest.raises(MatchingError):
        matching.judge(matching.wiring(path, "gm_sum"), matching.PAIRS["gm_sum"])
    assert matching.main([str(tmp_path), "gm_sum"]) == 2


def test_no_netlist(tmp_path):
    assert matching.main([str(tmp_path), "gm_sum"]) == 2
