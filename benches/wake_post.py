"""Scores the wake bench: enable step and supply ramp."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from nicla.settle import measure_wake, worst
from nicla.waveform import WaveformError, read_wrdata

CLOCK_PERIOD = 20e-9
EN_RISE = 50e-9
RAMP_START = 50e-9
RAMP_TIME = 1e-6
RAMP_TARGET = 1.62
END = 2.5e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        wave = read_wrdata(os.path.join(folder, "wake.dat"),
                           ["dout_en", "ready_en", "ok_en", "dout_ramp", "ready_ramp", "ok_ramp"],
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
