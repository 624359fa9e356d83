"""Behavioural model of the limiting amplifier: input network, limiting stages and offset loop."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq
from scipy.signal import cont2discrete, lfilter, lfilter_zi
from scipy.special import log_ndtr

from nicla import prbs
from nicla.eye import measure_link, zero_crossings

SOURCE_RESISTANCE = 200.0
SOURCE_CAPACITANCE = 250e-15
STEP = prbs.UNIT_INTERVAL / 200
BLOCK_BITS = 8
SETTLE_PATTERNS = 4


@dataclass(frozen=True)
class FirstOrder:
    pole: float

    def response(self, frequency):
        return 1 / (1 + 1j * np.asarray(frequency) / self.pole)

    def continuous(self):
        w = 2 * math.pi * self.pole
        return [w], [1.0, w]


@dataclass(frozen=True)
class Doublet:
    """(1 + s/omega_z) / (1 + s/omega_p): unity at dc, omega_p/omega_z far above both."""

    zero: float
    pole: float

    def response(self, frequency):
        return (1 + 1j * np.asarray(frequency) / self.zero) / (1 + 1j * np.asarray(frequency) / self.pole)

    def continuous(self):
        z, p = 2 * math.pi * self.zero, 2 * math.pi * self.pole
        return [p / z, p], [1.0, p]


@dataclass(frozen=True)
class SecondOrder:
    """omega_n^2 / (s^2 + s omega_n/Q + omega_n^2)"""

    natural: float
    q: float

    def response(self, frequency):
        x = np.asarray(frequency) / self.natural
        return 1 / (1 - x**2 + 1j * x / self.q)

    def continuous(self):
        w = 2 * math.pi * self.natural
        return [w * w], [1.0, w / self.q, w * w]


@dataclass(frozen=True)
class Curve:
    """A static transfer, held flat beyond its ends as a fully switched pair is."""

    x: np.ndarray
    y: np.ndarray

    def __call__(self, value):
        return np.interp(value, self.x, self.y)

    def slope(self, at=0.0, span=1e-4):
        return (self(at + span) - self(at - span)) / (2 * span)

    def inverse(self, value):
        if np.any(np.diff(self.y) <= 0):
            raise ValueError("the curve does not rise everywhere, so it has no inverse")
        return np.interp(value, self.y, self.x)

    def straight(self, at=0.0, reach=100.0):
        """The tangent at a point, as a curve."""
        slope, level = self.slope(at), self(at)
        return Curve(np.array([at - reach, at + reach]), np.array([level - slope * reach, level + slope * reach]))


@dataclass(frozen=True)
class Stage:
    """Static limiting at the pair's input, then its load's dynamics at unity dc gain."""

    name: str
    curve: Curve
    sections: tuple
    fitted_gain: float

    def response(self, frequency):
        response = np.ones_like(np.asarray(frequency), dtype=complex)
        for section in self.sections:
            response = response * section.response(frequency)
        return response


@dataclass(frozen=True)
class Loop:
    """Offset loop: the sensed output through the filter's poles sets the gate difference,
    and the feedback pair injects into the input stage's output."""

    gain: float
    poles: tuple
    scale: float
    injection: Curve
    sense_offset: float

    def gate(self, sensed):
        return self.scale * (sensed - self.sense_offset)

    def inject(self, sensed):
        return self.injection(self.gate(sensed))

    def return_ratio(self, frequency):
        ratio = self.gain
        for pole in self.poles:
            ratio = ratio * FirstOrder(pole).response(frequency)
        return ratio


@dataclass(frozen=True)
class Model:
    input_capacitance: float
    stages: tuple
    buffer: Stage
    loop: Loop
    offset: float
    noise: float

    @property
    def input_pole(self):
        return 1 / (2 * math.pi * SOURCE_RESISTANCE * (SOURCE_CAPACITANCE + self.input_capacitance))

    def sensed_dc(self, pins, injection):
        node = self.stages[0].curve(pins + self.offset) + injection
        for stage in self.stages[1:]:
            node = stage.curve(node)
        return node

    def forward_gain(self):
        """Small-signal gain from the input stage's output to the sensed output."""
        gain = 1.0
        for stage in self.stages[1:]:
            gain *= stage.curve.slope()
        return gain

    def gain(self):
        return self.stages[0].curve.slope() * self.forward_gain() * self.buffer.curve.slope()

    def linear(self):
        """The same model with every static curve replaced by its tangent at the centre."""
        stages = tuple(replace(stage, curve=stage.curve.straight()) for stage in self.stages)
        buffer = replace(self.buffer, curve=self.buffer.curve.straight())
        loop = replace(self.loop, injection=self.loop.injection.straight())
        return replace(self, stages=stages, buffer=buffer, loop=loop)

    def sensed_range(self):
        last = self.stages[-1].curve
        margin = last.y.max() - last.y.min()
        return last.y.min() - margin, last.y.max() + margin

    def settle_at_rest(self):
        """Filtered output of the loop settled with no input: s = sensed(inject(s))."""
        low, high = self.sensed_range()
        return brentq(lambda sensed: self.sensed_dc(0.0, self.loop.inject(sensed)) - sensed, low, high, xtol=1e-9)

    def residual_offset(self, sensed):
        """Input-referred offset left with the loop's filter at sensed: the input at which
        the input stage's output, injection included, is zero, with its sign turned."""
        return self.offset - self.stages[0].curve.inverse(-self.loop.inject(sensed))


def discrete(section, step):
    numerator, denominator, _ = cont2discrete(section.continuous(), step, method="foh")
    return np.ravel(numerator), np.ravel(denominator)


class Filter:
    """Unity-gain sections in cascade, run block by block; they start settled at their
    first input unless told."""

    def __init__(self, sections, step, start=None):
        self.coefficients = [discrete(section, step) for section in sections]
        self.states = [None if start is None else lfilter_zi(b, a) * start for b, a in self.coefficients]

    def __call__(self, signal):
        for index, (b, a) in enumerate(self.coefficients):
            if self.states[index] is None:
                self.states[index] = lfilter_zi(b, a) * signal[0]
            signal, self.states[index] = lfilter(b, a, signal, zi=self.states[index])
        return signal


class Simulation:
    """The model in time, from a given state s of the loop's filter:

        v_fb     = H_0[F_0(v_pins + v_os) + C(G (s - s_0))]
        v_k+1    = H_k[F_k(v_k)]               four nic stages, v_4 sensed
        v_out    = H_buf[F_buf(v_4)]
        s        = LP_1 LP_2 [v_4]

    with v_pins the source through the input network, F the static curves, H the
    fitted sections at unity dc gain and C the feedback pair's curve. The loop is
    far slower than a bit, so its injection is held over each block of a few bits
    and taken from the filter's state at the block's start.
    """

    def __init__(self, model, sensed, step=STEP):
        self.model = model
        self.step = step
        self.network = Filter([FirstOrder(model.input_pole)], step)
        self.sections = [Filter(stage.sections, step) for stage in model.stages]
        self.buffer = Filter(model.buffer.sections, step)
        self.lowpass = Filter([FirstOrder(pole) for pole in model.loop.poles], step, start=sensed)
        self.sensed = sensed

    def run(self, source, closed=True, block=None):
        model = self.model
        block = block or int(round(BLOCK_BITS * prbs.UNIT_INTERVAL / self.step))
        sensed_parts, output_parts, filtered_parts = [], [], []
        for start in range(0, len(source), block):
            injection = model.loop.inject(self.sensed)
            pins = self.network(source[start:start + block])
            node = self.sections[0](model.stages[0].curve(pins + model.offset) + injection)
            for stage, section in zip(model.stages[1:], self.sections[1:]):
                node = section(stage.curve(node))
            output = self.buffer(model.buffer.curve(node))
            filtered = self.lowpass(node)
            if closed:
                self.sensed = filtered[-1]
            sensed_parts.append(node)
            output_parts.append(output)
            filtered_parts.append(filtered)
        return np.concatenate(sensed_parts), np.concatenate(output_parts), np.concatenate(filtered_parts)


def source_wave(bits, vin, start, end, step=STEP):
    """The TIA model's open-circuit differential voltage: vin times the link bench's PWL levels."""
    points = np.array(prbs.pwl_points(bits, start=start))
    time = np.arange(int(round(end / step)) + 1) * step
    return time, vin * np.interp(time, points[:, 0], points[:, 1])


def settle_under_data(model, vin, step=STEP):
    """Filtered output of the loop settled under repeated PRBS7: s = mean of the sensed output
    over one pattern with the injection that s sets."""
    length = prbs.PATTERN_LENGTH
    unit = prbs.UNIT_INTERVAL
    _, source = source_wave(prbs.prbs7() * 3, vin, unit, (3 * length + 2) * unit, step)
    first = int(round((1 + length) * unit / step))
    period = source[first:first + int(round(length * unit / step))]

    def mean_sensed(sensed):
        sensed_wave, _, _ = Simulation(model, sensed, step).run(np.tile(period, 2), closed=False)
        return sensed_wave[len(period):].mean()

    low, high = model.sensed_range()
    return brentq(lambda sensed: mean_sensed(sensed) - sensed, low, high, xtol=1e-8)


@dataclass
class Record:
    jitter_ps: float
    pwd_ps: float
    eye_mv: float
    errors: int
    latency_ps: float
    drift_uv: float
    residual_offset: float
    window_start: float
    time: np.ndarray
    output: np.ndarray


def long_record(model, vin, patterns, settle=SETTLE_PATTERNS, step=STEP):
    """PRBS7 with the loop settled under data first; the record's eye, jitter and distortion."""
    unit = prbs.UNIT_INTERVAL
    length = prbs.PATTERN_LENGTH
    start = unit
    bits = prbs.prbs7() * (settle + patterns + 1)
    time, source = source_wave(bits, vin, start, start + (len(bits) + 1) * unit, step)
    _, output, filtered = Simulation(model, settle_under_data(model, vin, step), step).run(source)

    first, last = settle * length, (settle + patterns) * length
    result = measure_link(time, output, bits, start, unit, first, last)
    window = (time >= start + first * unit) & (time < start + last * unit)
    drift = filtered[window][-1] - filtered[window][0]
    return Record(
        jitter_ps=result.jitter_ps,
        pwd_ps=pulse_width_distortion(time, output, start, unit, result.latency_ps * 1e-12, first, last),
        eye_mv=eye_opening(time, output, bits, start, unit, first, last, result.latency_ps * 1e-12) * 1e3,
        errors=result.errors,
        latency_ps=result.latency_ps,
        drift_uv=drift * 1e6,
        residual_offset=model.residual_offset(filtered[window].mean()),
        window_start=start + first * unit,
        time=time,
        output=output,
    )


def eye_opening(time, diff, bits, start, unit, first, last, latency):
    """Least one minus greatest zero at the bit centres, sampled at the given latency."""
    centres = start + (np.arange(first, last) + 0.5) * unit + latency
    samples = np.interp(centres, time, diff)
    sent = np.asarray(bits[first:last], dtype=bool)
    if sent.all() or not sent.any():
        raise ValueError("the window holds one level only")
    return samples[sent].min() - samples[~sent].max()


def pulse_width_distortion(time, diff, start, unit, latency, first, last):
    """Mean time of the rising crossings minus that of the falling ones, each folded on the
    bit period about the latency, in ps; positive when ones are short."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    edges = zero_crossings(time, diff)
    positive = diff > 0
    rising = positive[1:][positive[:-1] != positive[1:]]
    low, high = start + first * unit + latency, start + last * unit + latency
    inside = (edges > low) & (edges < high)
    reference = start + latency
    offsets = edges - (reference + np.round((edges - reference) / unit) * unit)
    rises, falls = offsets[inside & rising], offsets[inside & ~rising]
    if rises.size == 0 or falls.size == 0:
        raise ValueError("no rising or no falling crossing in the window")
    return (rises.mean() - falls.mean()) * 1e12


def rms_noise(frequency, density, low, high):
    """Integral of the density squared from low to high, each interval taken as a power law."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError("noise density covers %.3g to %.3g Hz, not %.3g to %.3g Hz" % (frequency[0], frequency[-1], low, high))
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    f, p = frequency[inside], power[inside]
    total = 0.0
    for f0, f1, p0, p1 in zip(f[:-1], f[1:], p[:-1], p[1:]):
        if p0 <= 0 or p1 <= 0:
            total += (p0 + p1) / 2 * (f1 - f0)
            continue
        exponent = math.log(p1 / p0) / math.log(f1 / f0)
        if abs(exponent + 1) < 1e-9:
            total += p0 * f0 * math.log(f1 / f0)
        else:
            total += p0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
    return math.sqrt(total)


def bit_error_log10(opening, sigma):
    """log10 of the bit-error ratio Q(opening / 2 sigma) of a decision at the eye's centre."""
    return log_ndtr(-opening / (2 * sigma)) / math.log(10)


def loop_corner(loop):
    """Lowest frequency at which the loop's high-pass, 1 / (1 + T(f)), reaches 1/sqrt(2)."""

    def excess(exponent):
        return abs(1 / (1 + loop.return_ratio(10**exponent))) - 1 / math.sqrt(2)

    grid = np.linspace(0, 11, 1101)
    passing = np.nonzero([excess(exponent) > 0 for exponent in grid])[0]
    if passing.size == 0 or passing[0] == 0:
        raise ValueError("the loop's high-pass has no corner between 1 Hz and 100 GHz")
    index = passing[0]
    return 10 ** brentq(excess, grid[index - 1], grid[index])
