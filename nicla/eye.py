"""Eye, bit errors and ISI jitter of a limited data waveform."""

from dataclasses import dataclass

import numpy as np


@dataclass
class LinkResult:
    bits: int
    errors: int
    jitter_ps: float
    swing_mvpp: float
    latency_ps: float
    crossings: int


def zero_crossings(time, signal):
    """Times at which signal changes sign, by linear interpolation."""
    positive = signal > 0
    index = np.nonzero(positive[:-1] != positive[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def first_rise(time, signal, threshold):
    above = np.nonzero(signal > threshold)[0]
    if above.size == 0:
        return None
    index = above[0]
    if index == 0:
        return time[0]
    t0, t1 = time[index - 1], time[index]
    v0, v1 = signal[index - 1], signal[index]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def stays_high(time, signal, threshold, start, end):
    window = (time >= start) & (time <= end)
    return bool(np.all(signal[window] > threshold))


def coarse_delay(time, diff, bits, start, unit, first, last, max_delay, step):
    """Delay of the bit centres that best matches the sent pattern."""
    polarity = 2.0 * np.asarray(bits[first:last], dtype=float) - 1.0
    centres = start + (np.arange(first, last) + 0.5) * unit
    best_delay, best_score = 0.0, -np.inf
    for delay in np.arange(0.0, max_delay, step):
        score = np.mean(polarity * np.interp(centres + delay, time, diff))
        if score > best_score:
            best_delay, best_score = delay, score
    return best_delay


def measure_link(time, diff, bits, start, unit, first, last, ready=None,
                 ready_threshold=None, max_delay=None, step=5e-12):
    """Score bits first..last-1 of the sent pattern against the differential output.

    The output is sampled at the centre of its own eye (latency aligned by the
    pattern, phase by the mean crossing). A run whose ready flag is not high
    through the measured bits, or whose output never toggles, scores every bit
    as an error and has no jitter.
    """
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    count = last - first
    max_delay = 4 * unit if max_delay is None else max_delay
    window_start = start + first * unit
    window_end = start + last * unit
    if time[-1] < window_end + max_delay:
        raise ValueError("waveform ends before the measured bits and their latency")
    if ready is not None:
        ready_time = first_rise(time, np.asarray(ready), ready_threshold)
        if ready_time is None or ready_time > window_start or not stays_high(
                time, np.asarray(ready), ready_threshold, window_start, window_end):
            return LinkResult(count, count, float("nan"), float("nan"), float("nan"), 0)

    delay = coarse_delay(time, diff, bits, start, unit, first, last, max_delay, step)
    edges = zero_crossings(time, diff)
    edges = edges[(edges > window_start + delay + unit / 2) & (edges < window_end + delay - unit / 2)]
    if edges.size == 0:
        return LinkResult(count, count, float("nan"), float("nan"), delay * 1e12, 0)

    reference = start + delay
    nearest = np.round((edges - reference) / unit)
    offsets = edges - (reference + nearest * unit)
    jitter = offsets.max() - offsets.min()

    centres = start + (np.arange(first, last) + 0.5) * unit + delay + offsets.mean()
    samples = np.interp(centres, time, diff)
    sent = np.asarray(bits[first:last], dtype=bool)
    errors = int(np.count_nonzero((samples > 0) != sent))
    swing = samples[sent].mean() - samples[~sent].mean() if sent.any() and (~sent).any() else float("nan")
    return LinkResult(count, errors, jitter * 1e12, swing * 1e3,
                      (delay + offsets.mean()) * 1e12, int(edges.size))
