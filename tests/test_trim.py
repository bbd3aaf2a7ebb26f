import tomllib
from pathlib import Path

import pytest

from gmcell import trim

CASES = Path(__file__).parent / "cases"
MANIFEST = tomllib.loads((CASES / "trim_cases.toml").read_text())["case"]


@pytest.mark.parametrize("case", MANIFEST, ids=lambda case: f"{case['table']}@{case['target']}")
def test_table_case(case):
    path = CASES / case["table"]
    if "error" in case:
        with pytest.raises(trim.TrimError, match=case["error"]):
            trim.search(trim.read_table(path), case["target"])
    else:
        code, _, _ = trim.search(trim.read_table(path), case["target"])
        assert code == case["code"]


def test_function_source_measures_few_codes():
    calls = []

    def measure(code):
        calls.append(code)
        return 20.0 + 0.5 * code

    code, gm, _ = trim.search(measure, 40.0)
    assert code == 40 and gm == 40.0
    assert len(set(calls)) <= 10


def test_neighbour_below_wins_when_nearer():
    table = {code: 10.0 + code for code in range(64)}
    table[19] = 30.1
    table[20] = 29.5
    code, _, _ = trim.search(table, 30.2)
    assert code == 19


def test_tie_takes_lower_code():
    table = {code: 10.0 + code for code in range(64)}
    code, _, _ = trim.search(table, 30.5)
    assert code == 20


def test_negative_measurement_fails():
    with pytest.raises(trim.TrimError, match="code"):
        trim.search(lambda code: -1.0 if code == 32 else 30.0 + code * 0.1, 33.0)


def test_command_line(capsys):
    assert trim.main([str(CASES / "trim_monotonic.csv")]) == 0
    assert "code = 24" in capsys.readouterr().out
    assert trim.main([str(CASES / "trim_garbled.csv")]) == 1
