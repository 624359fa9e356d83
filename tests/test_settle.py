import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nicla.settle import measure_change, measure_wake, worst

PERIOD = 20e-9


def record(tau, bias_at, ready_at, initial=0.05, final=0.002, jump=0.0, end=3e-6, step=0.5e-9):
    time = np.arange(0.0, end, step)
    diff = np.where(time < bias_at, initial,
                    final + (initial - final) * np.exp(-(time - bias_at) / tau))
    diff = diff + np.where(time > ready_at, jump * np.exp(-(time - ready_at) / (8 * tau)), 0.0)
    ready = np.where(time > ready_at, 1.8, 0.0)
    bias_ok = np.where(time > bias_at, 1.8, 0.0)
    return time, diff, ready, bias_ok


def expected_settle(tau, bias_at, band=0.1):
    # the mean over one period ending at t enters the band when the exponential
    # averaged over that period does
    times = np.arange(bias_at, bias_at + 40 * tau, 0.1e-9)
    mean = tau * (np.exp(-(times - PERIOD - bias_at) / tau) - np.exp(-(times - bias_at) / tau)) / PERIOD
    initial = tau * (1 - np.exp(-PERIOD / tau)) / PERIOD
    return times[np.nonzero(mean <= band * initial)[0][0]]


def test_settled_before_ready_reports_ready():
    time, diff, ready, ok = record(16e-9, 300e-9, 720e-9)
    result = measure_wake(time, diff, ready, ok, 50e-9, 0.9, PERIOD)
    assert result.wake_s == pytest.approx(670e-9, abs=1e-9)
    assert result.unsettled_at_ready == 0


def test_slow_loop_reports_settling():
    time, diff, ready, ok = record(200e-9, 300e-9, 720e-9)
    result = measure_wake(time, diff, ready, ok, 50e-9, 0.9, PERIOD)
    assert result.settled_s + 50e-9 == pytest.approx(expected_settle(200e-9, 300e-9), abs=3e-9)
    assert result.wake_s == pytest.approx(result.settled_s)
    assert result.unsettled_at_ready == 1


def test_kick_at_release_is_unsettled():
    time, diff, ready, ok = record(16e-9, 300e-9, 720e-9, jump=0.035)
    result = measure_wake(time, diff, ready, ok, 50e-9, 0.9, PERIOD)
    assert result.unsettled_at_ready == 1
    assert result.wake_s > 720e-9 - 50e-9


def test_worst_of_two_in_either_order():
    fast = measure_wake(*record(16e-9, 300e-9, 720e-9), 50e-9, 0.9, PERIOD)
    slow = measure_wake(*record(16e-9, 400e-9, 820e-9), 50e-9, 0.9, PERIOD)
    assert worst([fast, slow]) is slow
    assert worst([slow, fast]) is slow


def test_ready_never_rising_fails():
    time, diff, ready, ok = record(16e-9, 300e-9, 720e-9)
    with pytest.raises(ValueError):
        measure_wake(time, diff, np.zeros_like(time), ok, 50e-9, 0.9, PERIOD)


def test_bias_never_ok_fails():
    time, diff, ready, ok = record(16e-9, 300e-9, 720e-9)
    with pytest.raises(ValueError):
        measure_wake(time, diff, ready, np.zeros_like(time), 50e-9, 0.9, PERIOD)


def test_record_cut_after_ready_fails():
    time, diff, ready, ok = record(16e-9, 300e-9, 720e-9, end=750e-9)
    with pytest.raises(ValueError):
        measure_wake(time, diff, ready, ok, 50e-9, 0.9, PERIOD)


def change_record(tau, drop_at, back_at, switch_at, peak=0.03, final=0.001, start=None, step_at=1.2e-6,
                  end=2.8e-6, grid=0.5e-9):
    time = np.arange(0.0, end, grid)
    start = final if start is None else start
    diff = np.where(time < switch_at, start, final + peak * np.exp(-(time - switch_at) / tau))
    ready = np.where((time > drop_at) & (time < back_at), 0.0, 1.8)
    return time, diff, ready, step_at


def test_change_reports_ready_back():
    time, diff, ready, step = change_record(16e-9, 1.26e-6, 1.70e-6, 1.28e-6)
    result = measure_change(time, diff, ready, step, 0.9, PERIOD)
    assert result.change_s == pytest.approx(500e-9, abs=1e-9)
    assert result.ready_s == pytest.approx(500e-9, abs=1e-9)
    assert result.peak_v == pytest.approx(0.001 + 0.03 * 16 / 20 * (1 - np.exp(-20 / 16)), rel=0.02)
    assert result.unsettled_while_ready == 0


def test_change_with_slow_loop_reports_settling():
    time, diff, ready, step = change_record(200e-9, 1.26e-6, 1.70e-6, 1.28e-6)
    result = measure_change(time, diff, ready, step, 0.9, PERIOD)
    assert result.settled_s > 500e-9
    assert result.change_s == pytest.approx(result.settled_s)
    assert result.unsettled_while_ready == 1


def test_change_that_moves_the_levels_before_ready_falls_is_unsettled():
    # the output moves at 1.21 us while ready is still high until 1.26 us
    time, diff, ready, step = change_record(16e-9, 1.26e-6, 1.70e-6, 1.21e-6)
    result = measure_change(time, diff, ready, step, 0.9, PERIOD)
    assert result.unsettled_while_ready == 1


def test_change_with_a_negative_error_keeps_its_sign():
    time, diff, ready, step = change_record(16e-9, 1.26e-6, 1.70e-6, 1.28e-6, peak=-0.03)
    result = measure_change(time, diff, ready, step, 0.9, PERIOD)
    assert result.peak_v == pytest.approx(0.001 - 0.03 * 16 / 20 * (1 - np.exp(-20 / 16)), rel=0.02)
    assert result.change_s == pytest.approx(500e-9, abs=1e-9)


def test_change_without_a_ready_drop_fails():
    time, diff, _, step = change_record(16e-9, 1.26e-6, 1.70e-6, 1.28e-6)
    with pytest.raises(ValueError, match="never falls"):
        measure_change(time, diff, np.full_like(time, 1.8), step, 0.9, PERIOD)


def test_change_in_a_truncated_record_fails():
    time, diff, ready, step = change_record(16e-9, 1.26e-6, 1.70e-6, 1.28e-6, end=1.65e-6)
    with pytest.raises(ValueError, match="never rises"):
        measure_change(time, diff, ready, step, 0.9, PERIOD)


def test_change_from_another_settled_offset_is_settled_until_the_levels_move():
    # the old range rests 68 mV from the new range's final offset, outside the
    # new band, but nothing moves until ready is low
    time, diff, ready, step = change_record(16e-9, 1.26e-6, 1.70e-6, 1.28e-6, peak=0.35, final=0.075,
                                            start=0.007)
    result = measure_change(time, diff, ready, step, 0.9, PERIOD)
    assert result.unsettled_while_ready == 0
    assert result.change_s == pytest.approx(500e-9, abs=1e-9)


def test_change_from_another_settled_offset_that_moves_with_ready_high_is_unsettled():
    time, diff, ready, step = change_record(16e-9, 1.26e-6, 1.70e-6, 1.21e-6, peak=0.35, final=0.075,
                                            start=0.007)
    result = measure_change(time, diff, ready, step, 0.9, PERIOD)
    assert result.unsettled_while_ready == 1
