import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

from results import bench_times, margin, split


def make_run(folder, bench, name, start, end):
    run = folder / "spec" / bench / name
    run.mkdir(parents=True)
    command = run / "run.log.cmd"
    log = run / "run.log"
    command.write_text("ngspice\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))
    return run


def test_known_times(tmp_path):
    make_run(tmp_path, "link", "tt", 1000.0, 1300.0)
    make_run(tmp_path, "link", "ss_cold", 1000.0, 1100.0)
    make_run(tmp_path, "ac", "tt", 2000.0, 2004.0)
    times = bench_times(tmp_path)
    assert times["link"] == (2, pytest.approx(400.0), pytest.approx(300.0))
    assert times["ac"] == (1, pytest.approx(4.0), pytest.approx(4.0))


def test_longest_in_either_order(tmp_path):
    make_run(tmp_path, "wake", "a", 0.0, 50.0)
    make_run(tmp_path, "wake", "b", 0.0, 70.0)
    make_run(tmp_path, "startup", "a", 0.0, 70.0)
    make_run(tmp_path, "startup", "b", 0.0, 50.0)
    assert bench_times(tmp_path)["wake"][2] == pytest.approx(70.0)
    assert bench_times(tmp_path)["startup"][2] == pytest.approx(70.0)


def test_last_file_ends_the_run(tmp_path):
    run = make_run(tmp_path, "link", "tt", 100.0, 200.0)
    post = run / "post.log"
    post.write_text("bits = 254\n")
    os.utime(post, (260.0, 260.0))
    assert bench_times(tmp_path)["link"][1] == pytest.approx(160.0)


def test_run_without_command_fails(tmp_path):
    run = make_run(tmp_path, "link", "tt", 0.0, 10.0)
    (run / "run.log.cmd").unlink()
    with pytest.raises(ValueError):
        bench_times(tmp_path)


def test_empty_run_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(ValueError):
        bench_times(tmp_path)


def test_margin_sign():
    assert margin({"max": 30}, 12.0) == pytest.approx(18.0)
    assert margin({"max": 30}, 36.0) == pytest.approx(-6.0)
    assert margin({"min": 28}, 38.0) == pytest.approx(10.0)
    assert margin({"min": 600}, 550.0) == pytest.approx(-50.0)


def test_command_bench_run(tmp_path):
    run = tmp_path / "spec" / "flow" / "tt"
    run.mkdir(parents=True)
    command = run / "command.log.cmd"
    command.write_text("python3 flow/flow_bench.py\n")
    os.utime(command, (10.0, 10.0))
    report = run / "orfs" / "6_finish.rpt"
    report.parent.mkdir()
    report.write_text("slack\n")
    os.utime(report, (130.0, 130.0))
    assert bench_times(tmp_path)["flow"] == (1, pytest.approx(120.0), pytest.approx(120.0))


def test_rows_split_by_range_in_either_order():
    high = {"name": "gain", "at": {}}
    low = {"name": "low_gain", "at": {"rate": 0}}
    both = {"name": "power_down_clocked", "at": {"rate": [0, 1]}}
    mixed = {"name": "made_up", "at": {"rate": [0, 1]}}
    for specs in ([high, low, both, mixed], [mixed, both, low, high]):
        (_, first), (_, second) = split(specs)
        assert [spec["name"] for spec in first] == [spec["name"] for spec in specs if spec in (high, mixed)]
        assert [spec["name"] for spec in second] == [spec["name"] for spec in specs if spec in (low, both)]
