"""Scores the wake bench: enable step and supply ramp."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from nicla.settle import measure_wake, worst
from nicla.waveform import WaveformError, read_wrdata

CLOCK_PERIOD = 20e-9
EN_RISE = 50e-9
RAMP_START = 50e-9
RAMP_TIME = 1e-6
RAMP_TARGET = 1.62
END = 2.5e-6
GRID = 1e-9
FINAL_WINDOW = 100e-9
LOGIC_SUPPLY = 0.6


def false_ready(time, vdd, ready, lines, band=0.1):
    """Grid samples with ready above 0.3 of the supply before the bias settles.

    Samples are taken every GRID from the start of the record, and counted once
    the supply is above LOGIC_SUPPLY. The bias is settled from the first sample
    after which every line stays within band of its mean over the last
    FINAL_WINDOW. A record in which a line leaves its band within that window
    never settles, and is an error.
    """
    grid = np.arange(time[0], time[-1], GRID)
    supply = np.interp(grid, time, vdd)
    flag = np.interp(grid, time, ready)
    window = grid >= grid[-1] - FINAL_WINDOW
    outside = np.zeros(grid.size, dtype=bool)
    for line in lines:
        samples = np.interp(grid, time, line)
        final = np.mean(samples[window])
        if not final > 0:
            raise ValueError("a bias line carries no current")
        outside |= ~(np.abs(samples - final) <= band * final)

    # a line still outside its band within the averaging window has not settled
    if np.any(outside[window]):
        raise ValueError("the bias never settles")
    if not np.any(supply > LOGIC_SUPPLY):
        raise ValueError("the supply never reaches %.1f V" % LOGIC_SUPPLY)
    last = np.nonzero(outside)[0]
    settled = grid[last[-1] + 1] if last.size else grid[0]
    early = (grid < settled) & (supply > LOGIC_SUPPLY) & (flag > 0.3 * supply)
    return int(np.count_nonzero(early))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        wave = read_wrdata(os.path.join(folder, "wake.dat"),
                           ["dout_en", "ready_en", "ok_en", "dout_ramp", "ready_ramp", "ok_ramp",
                            "vdd_ramp", "vbn_ramp", "vbir_ramp"],
                           min_end=END)
    except WaveformError as error:
        print("wake waveform unusable: %s" % error)
        return 1

    # the ramp case counts from vdd reaching the bottom of the supply range
    ramp_reference = RAMP_START + RAMP_TIME * RAMP_TARGET / vdd
    cases = {}
    try:
        cases["en"] = measure_wake(wave["time"], wave["dout_en"], wave["ready_en"], wave["ok_en"],
                                   EN_RISE, vdd / 2, CLOCK_PERIOD)
        cases["ramp"] = measure_wake(wave["time"], wave["dout_ramp"], wave["ready_ramp"],
                                     wave["ok_ramp"], ramp_reference, vdd / 2, CLOCK_PERIOD)
        early = false_ready(wave["time"], wave["vdd_ramp"], wave["ready_ramp"],
                            [wave["vbn_ramp"], wave["vbir_ramp"]])
    except ValueError as error:
        print("wake not measurable: %s" % error)
        return 1

    for name, result in cases.items():
        print("wake_%s_ns = %.1f" % (name, result.wake_s * 1e9))
        print("ready_%s_ns = %.1f" % (name, result.ready_s * 1e9))
        print("settled_%s_ns = %.1f" % (name, result.settled_s * 1e9))
        print("initial_%s_mv = %.2f" % (name, result.initial_v * 1e3))
        print("final_%s_mv = %.2f" % (name, result.final_v * 1e3))
    print("wake_ns = %.1f" % (worst(cases.values()).wake_s * 1e9))
    print("unsettled_at_ready = %d" % sum(result.unsettled_at_ready for result in cases.values()))
    print("false_ready = %d" % early)

    # ready's excursions beyond the rails, both cases
    below = -min(np.min(wave["ready_en"]), np.min(wave["ready_ramp"]))
    above = max(np.max(wave["ready_en"]), np.max(wave["ready_ramp"])) - vdd
    print("ready_below_vss_mv = %.1f" % (below * 1e3))
    print("ready_above_vdd_mv = %.1f" % (above * 1e3))
    return 0


if __name__ == "__main__":
    sys.exit(main())
