"""Wake-up timing: ready against the settling of the output offset."""

from dataclasses import dataclass

import numpy as np

from nicla.eye import first_rise


@dataclass
class WakeResult:
    wake_s: float
    ready_s: float
    settled_s: float
    initial_v: float
    final_v: float
    unsettled_at_ready: int


def running_mean(time, signal, period, step):
    """Mean of signal over the period ending at each point of a uniform grid."""
    grid = np.arange(time[0], time[-1], step)
    values = np.interp(grid, time, signal)
    width = max(1, int(round(period / step)))
    cumulative = np.concatenate(([0.0], np.cumsum(values)))
    mean = np.full_like(grid, np.nan)
    mean[width - 1:] = (cumulative[width:] - cumulative[:-width]) / width
    return grid, mean


def settle_time(grid, mean, start, initial, final, band):
    """First time after start from which the mean stays within band of |initial - final|."""
    limit = band * abs(initial - final)
    outside = np.nonzero((grid >= start) & ~(np.abs(mean - final) <= limit))[0]
    if outside.size == 0:
        return start
    last = outside[-1]
    if last + 1 >= grid.size:
        return None
    return grid[last + 1]


def measure_wake(time, diff, ready, bias_ok, reference, threshold, period,
                 band=0.1, step=0.5e-9):
    """Wake-up from reference to the later of ready and offset settling.

    The initial error is the mean output over the clock period that starts when
    bias_ok rises; the final value is the mean over the last period of the record.
    """
    time = np.asarray(time, dtype=float)
    bias_time = first_rise(time, np.asarray(bias_ok), threshold)
    ready_time = first_rise(time, np.asarray(ready), threshold)
    if bias_time is None:
        raise ValueError("bias_ok never rises")
    if ready_time is None:
        raise ValueError("ready never rises")
    if time[-1] - ready_time < 4 * period:
        raise ValueError("record ends too soon after ready")
    if np.any(np.asarray(ready)[time > ready_time + period] < threshold):
        raise ValueError("ready falls again")

    grid, mean = running_mean(time, np.asarray(diff, dtype=float), period, step)
    initial = np.interp(bias_time + period, grid, mean)
    final = mean[-1]
    settled = settle_time(grid, mean, bias_time, initial, final, band)
    if settled is None:
        raise ValueError("offset never settles")
    wake = max(ready_time, settled) - reference
    return WakeResult(wake, ready_time - reference, settled - reference, initial, final,
                      int(settled > ready_time))


def worst(results):
    """The slower wake-up; ties go to the first."""
    return max(results, key=lambda result: result.wake_s)
