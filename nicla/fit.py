"""Model parameters from the block simulations: readers and transfer-function fits."""

import math
import re

import numpy as np
from scipy.optimize import least_squares

from nicla.model import Curve, Doublet, FirstOrder, SecondOrder
from nicla.waveform import WaveformError, read_columns

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_table(path, names, scale, first=None, last=None, rows=None, tolerance=1e-6):
    """Columns of a wrdata file over any scale (frequency, v-sweep).

    The checks are those of read_columns, and the scale must run from first to
    last (to within tolerance of their size) in exactly rows rows where these
    are given.
    """
    table = read_columns(path, scale, names)
    axis = table[scale]
    if rows is not None and len(axis) != rows:
        raise WaveformError("%s holds %d rows, expected %d" % (path, len(axis), rows))
    for label, expected, found in (("starts", first, axis[0]), ("ends", last, axis[-1])):
        if expected is not None and abs(found - expected) > tolerance * max(abs(expected), 1e-3):
            raise WaveformError("%s %s at %.6g, expected %.6g" % (path, label, found, expected))
    return table


def read_printed(path, names):
    """The last value that ngspice printed as 'name = number' for each name; every one must be there."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveformError("cannot read %s: %s" % (path, error)) from error
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match[1].lower() in names:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                found[match[1].lower()] = math.nan
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveformError("%s printed no %s" % (path, ", ".join(missing)))
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise WaveformError("%s printed no number for %s" % (path, ", ".join(bad)))
    return found


def complex_column(table, name):
    return table[name + "_re"] + 1j * table[name + "_im"]


def in_band(frequency, low, high):
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 5:
        raise ValueError("fewer than five points between %.3g and %.3g Hz" % (low, high))
    return band


def _fit(shape, frequency, response, start):
    """Least squares on the complex logarithm: gain error in nepers, phase error in radians."""

    def residual(parameters):
        error = np.log(shape(frequency, *np.exp(parameters)) / response)
        return np.concatenate((error.real, error.imag))

    result = least_squares(residual, np.log(start), method="lm")
    if not result.success:
        raise ValueError("fit did not converge: %s" % result.message)
    fitted = np.exp(result.x)
    error = np.log(shape(frequency, *fitted) / response)
    return fitted, 20 / math.log(10) * np.max(np.abs(error.real)), math.degrees(np.max(np.abs(error.imag)))


def fit_first_order(frequency, response):
    """Gain and pole (Hz) of gain / (1 + jf/pole), with the largest gain (dB) and phase (deg)
    errors over the band."""
    start = (abs(response[0]), frequency[np.argmin(np.abs(np.angle(response) + math.pi / 4))])
    (gain, pole), gain_error, phase_error = _fit(lambda f, gain, pole: gain * FirstOrder(pole).response(f),
                                                 frequency, response, start)
    return (FirstOrder(pole),), gain, gain_error, phase_error


def fit_second_order(frequency, response):
    """Gain, a second-order low-pass and a pole-zero pair, with the largest errors over the band."""
    quarter = frequency[np.argmin(np.abs(np.angle(response) + math.pi / 4))]

    def shape(f, gain, zero, pole, natural, q):
        return gain * Doublet(zero, pole).response(f) * SecondOrder(natural, q).response(f)

    start = (abs(response[0]), quarter / 2, quarter, 2.5 * quarter, 0.4)
    (gain, zero, pole, natural, q), gain_error, phase_error = _fit(shape, frequency, response, start)
    return (Doublet(zero, pole), SecondOrder(natural, q)), gain, gain_error, phase_error


def fit_loop(frequency, ratio):
    """DC gain and the two poles (Hz) of the offset loop's return ratio."""

    def shape(f, gain, first, second):
        return gain * FirstOrder(first).response(f) * FirstOrder(second).response(f)

    crossing = frequency[np.argmin(np.abs(np.abs(ratio) - abs(ratio[0]) / math.sqrt(2)))]
    (gain, first, second), gain_error, phase_error = _fit(shape, frequency, ratio, (abs(ratio[0]), crossing, 100 * crossing))
    first, second = sorted((first, second))
    return gain, first, second, gain_error, phase_error


def transfer_curve(inputs, outputs, input_centre, output_centre):
    """A stage's static curve from the swept node voltages, shifted so that its centre sits at 0.

    Points are sorted by input; where the input no longer rises (a saturated
    stage ahead) only the first is kept, since the curve must be a function.
    The curve may rise or fall, but only one way; wiggles of a saturated
    stage below 0.2% of the swing are flattened.
    """
    order = np.argsort(inputs, kind="stable")
    x, y = np.asarray(inputs)[order], np.asarray(outputs)[order]
    keep = np.concatenate(([True], np.diff(x) > 1e-7))
    x, y = x[keep], y[keep]
    if x.size < 10:
        raise ValueError("fewer than ten distinct points on a transfer curve")
    direction = 1.0 if y[-1] >= y[0] else -1.0
    if np.any(direction * np.diff(y) < -2e-3 * (y.max() - y.min())):
        raise ValueError("transfer curve is not monotonic")
    y = direction * np.maximum.accumulate(direction * y)
    return Curve(x - input_centre, y - output_centre)
