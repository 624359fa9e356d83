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
    assert result["failures"] == 298
    assert result["unknown"] == 0
    assert result["bias_drops_at_ready"] == 150
    assert result["en_drops_at_ready"] == 148


def test_reset_result_is_read():
    result = read_reset(case("sequencer_reset_fault.txt"), 4)
    assert result["failures"] == 4
    assert result["unknown"] == 4
    assert result["checks"] == 156


@pytest.mark.parametrize("seed, cycles", [(2, 20000), (1, 19999)])
def test_another_run_is_refused(seed, cycles):
    with pytest.raises(BenchError):
        read_random(case("sequencer_random_fault.txt"), seed, cycles)


@pytest.mark.parametrize("field", ["en_drops_at_ready", "bias_drops_at_ready", "spanning"])
def test_missing_coverage_fails(field):
    text = re.sub(rf"{field}=\d+", f"{field}=0", case("sequencer_random_fault.txt"))
    with pytest.raises(BenchError):
        read_random(text, 1, 20000)


def test_unknown_beyond_failures_fails():
    text = case("sequencer_reset_fault.txt").replace("unknown=4", "unknown=5")
    with pytest.raises(BenchError):
        read_reset(text, 4)


def test_reset_case_short_of_ready_fails():
    text = case("sequencer_reset_fault.txt").replace("released=4", "released=3")
    with pytest.raises(BenchError):
        read_reset(text, 4)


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
        read_reset(text + text, 4)


def test_result_of_the_other_bench_fails():
    with pytest.raises(BenchError):
        read_random(case("sequencer_reset_fault.txt"), 1, 20000)
