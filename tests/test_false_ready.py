import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from wake_post import false_ready

STEP = 0.1e-9
END = 2e-6


def ramp_record(ready_back_at=1.5005e-6, settle_at=(1.2005e-6,), float_until=0.95):
    """A 1 us ramp to 1.8 V; ready floats at 0.59 of the supply until the
    supply reaches float_until, then is low until ready_back_at."""
    time = np.arange(0.0, END, STEP)
    vdd = np.minimum(time / 1e-6, 1.0) * 1.8
    ready = np.where(vdd < float_until, 0.59 * vdd, 0.0)
    ready = np.where(time > ready_back_at, vdd, ready)
    lines = [np.where(time > at, 100e-6, 20e-6) for at in settle_at]
    return time, vdd, ready, lines


def test_floating_ready_is_counted_on_the_grid():
    # supply above 0.6 V from 333.3 ns, ready floats until 527.8 ns
    time, vdd, ready, lines = ramp_record()
    assert false_ready(time, vdd, ready, lines) == 527 - 334 + 1


def test_ready_before_the_bias_settles_adds_samples():
    time, vdd, ready, lines = ramp_record(ready_back_at=1.0995e-6)
    assert false_ready(time, vdd, ready, lines) == (527 - 334 + 1) + (1200 - 1100 + 1)


def test_clean_ramp_counts_nothing():
    time, vdd, ready, lines = ramp_record(float_until=0.0)
    assert false_ready(time, vdd, ready, lines) == 0


def test_the_later_line_decides_in_either_order():
    settle = (0.8005e-6, 1.2005e-6)
    time, vdd, ready, lines = ramp_record(ready_back_at=1.0995e-6, float_until=0.0, settle_at=settle)
    forward = false_ready(time, vdd, ready, lines)
    backward = false_ready(time, vdd, ready, lines[::-1])
    assert forward == backward == 1200 - 1100 + 1


def test_a_line_that_never_settles_fails():
    time, vdd, ready, lines = ramp_record()
    moving = 100e-6 * (1 + 0.5 * np.sin(2 * np.pi * time / 50e-9))
    with pytest.raises(ValueError):
        false_ready(time, vdd, ready, [lines[0], moving])


def test_a_dead_line_fails():
    time, vdd, ready, lines = ramp_record()
    with pytest.raises(ValueError):
        false_ready(time, vdd, ready, [lines[0], np.zeros_like(time)])


def test_a_supply_that_never_rises_fails():
    time, vdd, ready, lines = ramp_record()
    with pytest.raises(ValueError):
        false_ready(time, 0.5 * np.ones_like(time), ready, lines)
