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


@dataclass
class ChangeResult:
    change_s: float
    ready_s: float
    settled_s: float
    peak_v: float
    final_v: float
    unsettled_while_ready: int


def measure_change(time, diff, ready, step, threshold, period, band=0.1, step_grid=0.5e-9):
    """A range change with ready high: from the pin step at step to ready back and the offset settled.

    The error is the largest distance of the clock-period mean from its final
    value after the step, and the offset is settled once the mean stays within
    band of it. The levels move once the mean leaves the same band about its
    value at the step, since the old range settles to an offset of its own.
    Ready must fall after the step and rise again; a grid point between that
    move and settling at which ready is high counts as unsettled.
    """
    time = np.asarray(time, dtype=float)
    ready = np.asarray(ready, dtype=float)
    if not step > time[0] or not step < time[-1]:
        raise ValueError("the step lies outside the record")
    if not np.interp(step, time, ready) > threshold:
        raise ValueError("ready is low at the step")
    after = time > step
    low = np.nonzero(after & (ready < threshold))[0]
    if low.size == 0:
        raise ValueError("ready never falls after the step")
    back = first_rise(time[low[0]:], ready[low[0]:], threshold)
    if back is None:
        raise ValueError("ready never rises again after the step")
    if time[-1] - back < 4 * period:
        raise ValueError("record ends too soon after ready")
    if np.any(ready[time > back + period] < threshold):
        raise ValueError("ready falls again")

    grid, mean = running_mean(time, np.asarray(diff, dtype=float), period, step_grid)
    final = mean[-1]
    inside = (grid >= step) & np.isfinite(mean)
    errors = np.abs(mean[inside] - final)
    peak = mean[inside][np.argmax(errors)]
    settled = settle_time(grid, mean, step, peak, final, band)
    if settled is None:
        raise ValueError("offset never settles after the step")
    limit = band * abs(peak - final)
    before = np.interp(step, grid, mean)
    moved = np.nonzero((grid > step) & ~(np.abs(mean - before) <= limit))[0]
    start = grid[moved[0]] if moved.size else settled
    flag = np.interp(grid, time, ready) > threshold
    outside = ~(np.abs(mean - final) <= limit)
    unsettled = int(np.any((grid >= start) & (grid < settled) & flag & outside))
    return ChangeResult(max(back, settled) - step, back - step, settled - step, peak, final, unsettled)
