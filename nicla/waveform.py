"""Reading waveforms that ngspice wrote with wrdata."""

import math

import numpy as np


class WaveformError(Exception):
    pass


def read_wrdata(path, names, min_end=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Every row must hold one finite number per column, time must rise, and the
    record must reach min_end; anything else is an error, never a short result.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError("cannot read %s: %s" % (path, error)) from error
    if not lines:
        raise WaveformError("%s is empty" % path)

    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise WaveformError("%s has no vector-name header" % path)
    columns = {}
    for name in names:
        if name.lower() not in [item.lower() for item in header]:
            raise WaveformError("%s has no column %s (header: %s)" % (path, name, " ".join(header)))
        columns[name] = [item.lower() for item in header].index(name.lower())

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
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError("%s: time runs backwards" % path)
    if min_end is not None and time[-1] < min_end:
        raise WaveformError("%s ends at %.4g s, before %.4g s" % (path, time[-1], min_end))

    result = {"time": time}
    for name, index in columns.items():
        result[name] = data[:, index]
    return result
