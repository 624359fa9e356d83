import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

from flow_bench import (FINISH_METRICS, ROUTE_METRICS, ReportError, cells_above_gate, read_metrics,
                        read_session, worst_slack)
from run_flow import INPUTS, NETLIST, RECORD, StaleRun, check_current, digest, results
from spice_netlist import kit_cells

CASES = ROOT / "tests" / "cases"


def session(name):
    return read_session((CASES / f"flow_session_{name}.txt").read_text())


def test_session_figures():
    gate = ["clock_gate/CLK"]
    assert session("ss_cold") == {"setup": 7.5315, "hold": 0.6612, "electrical": 0, "clock_loads": gate}
    assert session("ss_hot") == {"setup": 7.8425, "hold": -0.0421, "electrical": 3, "clock_loads": gate}
    assert session("ff_hot") == {"setup": -1.25, "hold": 0.2091, "electrical": 4, "clock_loads": gate}


@pytest.mark.parametrize("loads, count", [
    (["clock_gate/CLK"], 0),
    (["clkbuf_0_clk/A"], 2),
    (["clock_gate/CLK", "clkbuf_0_clk/A"], 1),
])
def test_clock_cells_above_gate(loads, count):
    assert cells_above_gate(loads) == count


def test_clock_tree_above_gate_is_read():
    assert cells_above_gate(session("clock_above_gate")["clock_loads"]) == 2


def test_session_without_clock_loads_fails():
    text = (CASES / "flow_session_ss_cold.txt").read_text().replace("clock port load clock_gate/CLK\n", "")
    with pytest.raises(ReportError):
        read_session(text)


@pytest.mark.parametrize("names, worst", [
    (["ss_cold", "ss_hot"], -0.0421),
    (["ss_hot", "ss_cold"], -0.0421),
    (["ss_cold", "ff_hot"], -1.25),
    (["ff_hot", "ss_cold"], -1.25),
])
def test_worst_of_setup_and_hold(names, worst):
    assert worst_slack([session(name) for name in names]) == worst


@pytest.mark.parametrize("name", ["garbled", "truncated", "unconstrained"])
def test_bad_session_fails(name):
    with pytest.raises(ReportError):
        session(name)


def test_unbounded_slack_fails():
    text = (CASES / "flow_session_ss_cold.txt").read_text().replace("7.5315", "INF")
    with pytest.raises(ReportError):
        read_session(text)


def test_repeated_line_fails():
    text = (CASES / "flow_session_ss_cold.txt").read_text()
    with pytest.raises(ReportError):
        read_session(text + "worst slack min 0.1000\n")


def test_no_session_fails():
    with pytest.raises(ReportError):
        worst_slack([])


def test_route_metrics():
    # the antenna check runs twice and its last count is the routed one
    text = (CASES / "flow_route_metrics.json").read_text()
    assert read_metrics(text, ROUTE_METRICS) == {
        "detailedroute__route__drc_errors": 3,
        "detailedroute__antenna__violating__nets": 1,
    }


@pytest.mark.parametrize("name", ["garbled", "truncated"])
def test_bad_metrics_fail(name):
    with pytest.raises(ReportError):
        read_metrics((CASES / f"flow_route_metrics_{name}.json").read_text(), ROUTE_METRICS)


def test_missing_metric_fails():
    with pytest.raises(ReportError):
        read_metrics((CASES / "flow_route_metrics.json").read_text(), FINISH_METRICS)


def test_negative_count_fails():
    with pytest.raises(ReportError):
        read_metrics('{"detailedroute__route__drc_errors": -1, '
                     '"detailedroute__antenna__violating__nets": 0}', ROUTE_METRICS)


def finished_run(work, inputs=None):
    results(work).mkdir(parents=True)
    (results(work) / "6_final.odb").write_text("")
    (work / NETLIST).write_text("")
    made = inputs or {name: digest(ROOT / name) for name in INPUTS}
    (work / RECORD).write_text(json.dumps({"inputs": made, "seconds": 90}))


def test_current_run_is_taken(tmp_path):
    finished_run(tmp_path)
    assert check_current(tmp_path)["seconds"] == 90


def test_missing_run_fails(tmp_path):
    with pytest.raises(StaleRun):
        check_current(tmp_path)


def test_run_of_other_rtl_fails(tmp_path):
    finished_run(tmp_path, {name: "0" * 64 for name in INPUTS})
    with pytest.raises(StaleRun):
        check_current(tmp_path)


def test_run_older_than_rtl_fails(tmp_path):
    finished_run(tmp_path)
    os.utime(tmp_path / RECORD, (0, 0))
    with pytest.raises(StaleRun):
        check_current(tmp_path)


@pytest.mark.parametrize("lost", ["netlist", "database"])
def test_unfinished_run_fails(tmp_path, lost):
    finished_run(tmp_path)
    (tmp_path / NETLIST if lost == "netlist" else results(tmp_path) / "6_final.odb").unlink()
    with pytest.raises(StaleRun):
        check_current(tmp_path)


@pytest.mark.parametrize("text", ['{"inputs": ', '{"inputs": []}', '[]'])
def test_garbled_record_fails(tmp_path, text):
    finished_run(tmp_path)
    (tmp_path / RECORD).write_text(text)
    with pytest.raises(StaleRun):
        check_current(tmp_path)


def test_kit_cell_pins_continue_on_plus_lines(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt scan_flop CLK D VGND VPWR Q\n+ Q_N\nX0 Q D VGND VGND nfet\n"
                     "X1 Q_N Q VPWR VPWR pfet\n.ends\n.subckt fill VGND VPWR\n.ends\n")
    assert kit_cells(cells) == {
        "scan_flop": {"pins": ["CLK", "D", "VGND", "VPWR", "Q", "Q_N"], "devices": 2},
        "fill": {"pins": ["VGND", "VPWR"], "devices": 0},
    }
