"""Counts early ready samples on the startup bench's 10 us supply ramp."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from nicla.waveform import WaveformError, read_wrdata
from wake_post import false_ready

# enable falls at 10.6 us, so the slow ramp's record ends there
RAMP_END = 10.6e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        wave = read_wrdata(os.path.join(folder, "startup.dat"),
                           ["vdd_slow", "ready_slow", "vbn_slow", "vbir_slow", "vbt_slow"],
                           min_end=RAMP_END)
    except WaveformError as error:
        print("startup waveform unusable: %s" % error)
        return 1

    keep = wave["time"] <= RAMP_END
    time = wave["time"][keep]
    vdd = wave["vdd_slow"][keep]
    ready = wave["ready_slow"][keep]

    # a ramp on which ready never rises has nothing to count
    end = RAMP_END - 10e-9
    if not np.interp(end, time, ready) > 0.5 * np.interp(end, time, vdd):
        print("false_ready = unmeasured: ready is low at the end of the slow ramp")
        return 1
    lines = [wave[name][keep] for name in ("vbn_slow", "vbir_slow", "vbt_slow")]
    try:
        early = false_ready(time, vdd, ready, lines)
    except ValueError as error:
        print("false_ready = unmeasured: %s" % error)
        return 1
    print("false_ready = %d" % early)
    return 0


if __name__ == "__main__":
    sys.exit(main())
