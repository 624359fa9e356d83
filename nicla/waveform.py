"""Reading waveforms that ngspice wrote with wrdata."""

import math

import numpy as np


class WaveformError(Exception):
    pass


def read_columns(path, scale, names, strictly_rising=True):
    """Named columns of a wrdata file written with wr_vecnames, over its first column.

    The header must start with the scale and name every column, every row must
    hold one finite number per column, and the scale must rise (or, where
    strictly_rising is false, never fall). Anything else is an error, never a
    short result.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError("cannot read %s: %s" % (path, error)) from error
    if not lines:
        raise WaveformError("%s is empty" % path)

    header = [item.lower() for item in lines[0].split()]
    if not header or header[0] != scale.lower():
        raise WaveformError("%s does not start with the scale %s" % (path, scale))
    for name in names:
        if name.lower() not in header:
            raise WaveformError("%s has no column %s (header: %s)" % (path, name, " ".join(header)))

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError("%s line %d has %d fields, expected %d" % (path, number, len(fields), len(header)))
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError("%s line %d is not numeric" % (path, number)) from error
        if not all(math.isfinite(value) for value in values):
            raise WaveformError("%s line %d is not finite" % (path, number))
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError("%s holds fewer than two points" % path)

    data = np.array(rows)
    axis = data[:, 0]
    steps = np.diff(axis)
    if np.any(steps <= 0) if strictly_rising else np.any(steps < 0):
        raise WaveformError("%s: %s %s" % (path, scale, "does not rise" if strictly_rising else "runs backwards"))

    table = {scale: axis}
    for name in names:
        table[name] = data[:, header.index(name.lower())]
    return table


def read_wrdata(path, names, min_end=None):
    """Columns of a transient wrdata file written with wr_singlescale and wr_vecnames.

    The checks are those of read_columns, with time allowed to repeat at a
    breakpoint, and the record must reach min_end.
    """
    result = read_columns(path, "time", names, strictly_rising=False)
    time = result["time"]
    if min_end is not None and time[-1] < min_end:
        raise WaveformError("%s ends at %.4g s, before %.4g s" % (path, time[-1], min_end))
    return result
