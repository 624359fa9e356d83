import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

from run_sequencer import BenchError, read_random, read_reset

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def test_random_result_is_read():
    result = read_random(case("sequencer_random_fault.txt"), 1, 20000)
    assert result["failures"] == 653
    assert result["unknown"] == 7
    assert result["bias_drops_at_ready"] == 89
    assert result["en_drops_at_ready"] == 94
    assert result["rate_changes_at_ready"] == 67
    assert result["trim_changes_at_ready"] == 85
    assert result["changes_in_settle"] == 263
    assert result["changes_en_low"] == 120
    assert result["changes_near_en_rise"] == 94


def test_reset_result_is_read():
    result = read_reset(case("sequencer_reset_fault.txt"), 9)
    assert result["failures"] == 20
    assert result["unknown"] == 11
    assert result["checks"] == 756
    assert result["changes"] == 8
    assert result["restarts"] == 4


@pytest.mark.parametrize("seed, cycles", [(2, 20000), (1, 19999)])
def test_another_run_is_refused(seed, cycles):
    with pytest.raises(BenchError):
        read_random(case("sequencer_random_fault.txt"), seed, cycles)


@pytest.mark.parametrize("field", ["en_drops_at_ready", "bias_drops_at_ready", "spanning",
                                   "rate_changes_at_ready", "trim_changes_at_ready", "changes_in_settle",
                                   "changes_en_low", "changes_near_en_rise"])
def test_missing_coverage_fails(field):
    text = re.sub(rf" {field}=\d+", f" {field}=0", case("sequencer_random_fault.txt"))
    with pytest.raises(BenchError):
        read_random(text, 1, 20000)


@pytest.mark.parametrize("field", ["changes_near_en_rise", "trim_changes_at_ready"])
def test_missing_field_fails(field):
    text = re.sub(rf" {field}=\d+", "", case("sequencer_random_fault.txt"))
    with pytest.raises(BenchError):
        read_random(text, 1, 20000)


@pytest.mark.parametrize("field", ["changes", "restarts"])
def test_reset_without_setting_changes_fails(field):
    text = re.sub(rf" {field}=\d+", f" {field}=0", case("sequencer_reset_fault.txt"))
    with pytest.raises(BenchError):
        read_reset(text, 9)


def test_reset_of_another_case_count_fails():
    with pytest.raises(BenchError):
        read_reset(case("sequencer_reset_fault.txt"), 4)


def test_unknown_beyond_failures_fails():
    text = case("sequencer_reset_fault.txt").replace("unknown=11", "unknown=21")
    with pytest.raises(BenchError):
        read_reset(text, 9)


def test_reset_case_short_of_ready_fails():
    text = case("sequencer_reset_fault.txt").replace("released=9", "released=8")
    with pytest.raises(BenchError):
        read_reset(text, 9)


def test_garbled_result_fails():
    with pytest.raises(BenchError):
        read_random(case("sequencer_random_garbled.txt"), 1, 20000)


def test_truncated_result_fails():
    with pytest.raises(BenchError):
        read_random(case("sequencer_random_truncated.txt"), 1, 20000)


def test_run_without_result_fails():
    text = "\n".join(case("sequencer_random_fault.txt").splitlines()[:5])
    with pytest.raises(BenchError):
        read_random(text, 1, 20000)


def test_two_results_fail():
    text = case("sequencer_reset_fault.txt")
    with pytest.raises(BenchError):
        read_reset(text + text, 9)


def test_result_of_the_other_bench_fails():
    with pytest.raises(BenchError):
        read_random(case("sequencer_reset_fault.txt"), 1, 20000)
