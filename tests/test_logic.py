import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gmcell import logic
from gmcell.logic import LogicError

ROOT = Path(__file__).resolve().parent.parent

# extracts of 5_2_route.json, 6_report.json and 6_corner_slack.rpt from `python3 -m gmcell.logic flow` on gm_trim
ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 2,
    "detailedroute__route__drc_errors__iter:1": 0,
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna_diodes_count": 0,
    "detailedroute__antenna__violating__nets": 0,
    "detailedroute__antenna__violating__pins": 0,
}
FINISH = {
    "finish__timing__setup__ws": 13.6087,
    "finish__timing__hold__ws": 0.301617,
    "finish__timing__drv__max_slew_limit": 0.726994,
    "finish__timing__drv__max_slew": 0,
    "finish__timing__drv__max_cap_limit": 0.820077,
    "finish__timing__drv__max_cap": 0,
    "finish__timing__drv__max_fanout_limit": 0,
    "finish__timing__drv__max_fanout": 0,
}
SLACKS = "slow setup 13.6087\nslow hold 0.9905\nfast setup 15.3202\nfast hold 0.3016\n"


def lyrdb(items=0):
    markers = "".join("<item><category>'met1.2'</category><cell>gm_trim</cell></item>" for _ in range(items))
    return (f'<?xml version="1.0" encoding="utf-8"?>\n<report-database><top-cell>gm_trim</top-cell>'
            f"<categories/><cells/><items>{markers}</items></report-database>")


def test_bench_figure():
    text = "FAIL five shifts: D expected 10, seen 23 (010111)\nfailures = 3\nbench.sv:202: $finish called\n"
    assert logic.bench_figure(text, "failures") == 3
    assert logic.bench_figure("unknown_outputs = 0\n", "unknown_outputs") == 0
    assert logic.failed_checks(text) == ["FAIL five shifts: D expected 10, seen 23 (010111)"]


@pytest.mark.parametrize("text", ["", "failures =\n", "failures = x\n", "failures = -1\n", "failures = 2.5\n",
                                  "failures = 1\nfailures = 0\n", "unknown_outputs = 0\n"])
def test_bench_figure_bad(text):
    with pytest.raises(LogicError):
        logic.bench_figure(text, "failures")


def test_violations_clean():
    counts = logic.violations(json.dumps(ROUTE), json.dumps(FINISH), lyrdb())
    assert set(counts.values()) == {0}
    assert set(counts) == {"routing_drc", "antenna_nets", "max_slew", "max_cap", "max_fanout", "klayout_drc"}


def test_violations_counted():
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2})
    finish = dict(FINISH, **{"finish__timing__drv__max_slew": 1})
    counts = logic.violations(json.dumps(route), json.dumps(finish), lyrdb(items=2))
    assert counts == {"routing_drc": 3, "antenna_nets": 2, "max_slew": 1, "max_cap": 0, "max_fanout": 0,
                      "klayout_drc": 2}
    assert sum(counts.values()) == 8


@pytest.mark.parametrize("route, finish, drc", [
    ({key: value for key, value in ROUTE.items() if key != "detailedroute__route__drc_errors"}, FINISH, lyrdb()),
    (dict(ROUTE, **{"detailedroute__antenna__violating__nets": "none"}), FINISH, lyrdb()),
    (dict(ROUTE, **{"detailedroute__route__drc_errors": -1}), FINISH, lyrdb()),
    (dict(ROUTE, **{"detailedroute__route__drc_errors": float("inf")}), FINISH, lyrdb()),
    (dict(ROUTE, **{"detailedroute__route__drc_errors": 1.5}), FINISH, lyrdb()),
    (ROUTE, {key: value for key, value in FINISH.items() if key != "finish__timing__drv__max_cap"}, lyrdb()),
    (ROUTE, FINISH, "<report-database><categories/></report-database>"),
    (ROUTE, FINISH, "<report-database><items>"),
])
def test_violations_bad(route, finish, drc):
    with pytest.raises(LogicError):
        logic.violations(json.dumps(route), json.dumps(finish), drc)


def test_violations_garbled_json():
    with pytest.raises(LogicError, match="not JSON"):
        logic.violations("{", json.dumps(FINISH), lyrdb())
    with pytest.raises(LogicError, match="no metrics"):
        logic.violations("[]", json.dumps(FINISH), lyrdb())


def test_worst_slack_of_flow_run():
    slacks = logic.corner_slacks(SLACKS)
    assert logic.worst_slack(slacks, "setup") == pytest.approx(13.6087, abs=1e-6)
    assert logic.worst_slack(slacks, "hold") == pytest.approx(0.3016, abs=1e-6)
    logic.check_agreement(logic.worst_slack(slacks, "hold"), json.dumps(FINISH), "hold")
    logic.check_agreement(logic.worst_slack(slacks, "setup"), json.dumps(FINISH), "setup")


@pytest.mark.parametrize("text", ["slow setup -0.25\nfast setup 1.5\n", "fast setup 1.5\nslow setup -0.25\n"])
def test_worst_slack_either_order(text):
    assert logic.worst_slack(logic.corner_slacks(text), "setup") == pytest.approx(-0.25, abs=1e-9)


@pytest.mark.parametrize("text, worst", [("slow hold 0.8\nfast hold 0.3\n", 0.3), ("slow hold 0.3\nfast hold 0.8\n", 0.3)])
def test_worst_slack_either_corner(text, worst):
    assert logic.worst_slack(logic.corner_slacks(text), "hold") == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("text", ["slow setup 1.0\nslow hold 0.2\nfast hold 0.3\n", "", "slow setup\n",
                                  "slow setup 1.0 ns\n", "slow setup one\nfast setup 1.0\n",
                                  "slow slack 1.0\nfast setup 1.0\n", "slow setup 1.0\nslow setup 2.0\nfast setup 1.0\n",
                                  "slow setup 1e30\nfast setup 1.0\n"])
def test_worst_slack_bad(text):
    with pytest.raises(LogicError):
        logic.worst_slack(logic.corner_slacks(text), "setup")


def test_agreement_with_flow():
    with pytest.raises(LogicError, match="setup slack"):
        logic.check_agreement(2 * 13.6087, json.dumps(FINISH), "setup")
    with pytest.raises(LogicError, match="hold slack"):
        logic.check_agreement(-0.3016, json.dumps(FINISH), "hold")
    with pytest.raises(LogicError):
        logic.check_agreement(0.3016, json.dumps({"finish__timing__hold__ws": 1e30}), "hold")


def test_no_signoff_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["logic", "bench"]) != 0
    assert logic.main(["logic", "flow"]) != 0
    assert logic.main(["logic", "nothing"]) != 0


def test_flow_needs_flow_home(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    with pytest.raises(LogicError, match="FLOW_HOME"):
        logic.run_flow()


def run_bench(root, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "gmcell.logic", "bench"], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=300)


def test_bench_end_to_end(tmp_path):
    result = run_bench(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_planted_fault_fails_bench(tmp_path):
    copy = tmp_path / "project"
    for folder in ("logic", "gmcell", "tests"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patch = copy / "tests" / "faults" / "trim_update_without_count.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    result = run_bench(copy, run_folder)
    assert result.returncode == 0, result.stderr
    assert logic.bench_figure(result.stdout, "failures") > 0
    assert logic.bench_figure(result.stdout, "unknown_outputs") == 0


def test_one_thread_deck():
    deck = logic.one_thread_deck("deep\n\n# use 4 cpu cores\nthreads(4)\nverbose(true)\n")
    assert deck == "deep\n\n# use 4 cpu cores\nthreads(1)\nverbose(true)\n"
    with pytest.raises(LogicError):
        logic.one_thread_deck("deep\nverbose(true)\n")
    with pytest.raises(LogicError):
        logic.one_thread_deck("threads(4)\nthreads(2)\n")
