"""Scores the link bench's waveform: errors, jitter and swing."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from nicla import prbs
from nicla.eye import measure_link
from nicla.waveform import WaveformError, read_wrdata


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    unit = prbs.unit_interval(int(float(os.environ.get("SIGNOFF_RATE", "1"))))
    first, last = prbs.measured_range()
    end = prbs.DATA_START + (last + 4) * unit
    try:
        wave = read_wrdata(os.path.join(folder, "link.dat"), ["dout", "ready"], min_end=end)
    except WaveformError as error:
        print("link waveform unusable: %s" % error)
        return 1

    result = measure_link(wave["time"], wave["dout"], prbs.sent_bits(), prbs.DATA_START,
                          unit, first, last, ready=wave["ready"],
                          ready_threshold=vdd / 2)
    print("bits = %d" % result.bits)
    print("errors = %d" % result.errors)
    print("jitter_ps = %.3f" % result.jitter_ps)
    print("swing_mvpp = %.1f" % result.swing_mvpp)
    print("latency_ps = %.1f" % result.latency_ps)
    print("crossings = %d" % result.crossings)
    return 0


if __name__ == "__main__":
    sys.exit(main())
