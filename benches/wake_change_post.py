"""Scores the wake_change bench: ready and the output offset after each pin step."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from nicla.settle import measure_change
from nicla.waveform import WaveformError, read_wrdata

CLOCK_PERIOD = 20e-9
STEP = 1.2e-6
END = 2.8e-6
CASES = ("down", "up", "trim")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    names = [kind + "_" + case for case in CASES for kind in ("dout", "ready", "ok")]
    try:
        wave = read_wrdata(os.path.join(folder, "wake_change.dat"), names, min_end=END)
    except WaveformError as error:
        print("wake_change waveform unusable: %s" % error)
        return 1

    results = {}
    try:
        for case in CASES:
            results[case] = measure_change(wave["time"], wave["dout_" + case], wave["ready_" + case],
                                           STEP, vdd / 2, CLOCK_PERIOD)
    except ValueError as error:
        print("wake_change not measurable: %s" % error)
        return 1

    for case, result in results.items():
        print("change_%s_ns = %.1f" % (case, result.change_s * 1e9))
        print("ready_%s_ns = %.1f" % (case, result.ready_s * 1e9))
        print("settled_%s_ns = %.1f" % (case, result.settled_s * 1e9))
        print("peak_%s_mv = %.2f" % (case, result.peak_v * 1e3))
        print("final_%s_mv = %.2f" % (case, result.final_v * 1e3))
    print("rate_change_ns = %.1f" % (max(result.change_s for result in results.values()) * 1e9))
    print("unsettled_at_ready = %d" % sum(result.unsettled_while_ready for result in results.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
