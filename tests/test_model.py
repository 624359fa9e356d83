import importlib.util
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nicla import prbs
from nicla.fit import fit_first_order, fit_loop, fit_second_order, read_printed, read_table, transfer_curve
from nicla.model import (Curve, Doublet, Filter, FirstOrder, Loop, Model, SecondOrder, Stage, bit_error_log10,
                         eye_opening, loop_corner, pulse_width_distortion, rms_noise)
from nicla.waveform import WaveformError

CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def step_response(sections, step, duration):
    """Response to a unit step at t = 0, sampled from t = -step."""
    time = np.arange(-1, int(duration / step)) * step
    signal = (time >= 0).astype(float)
    return time, Filter(sections, step)(signal)


# sections against their closed forms

def test_single_pole_step():
    pole = 2e9
    tau = 1 / (2 * math.pi * pole)
    time, output = step_response([FirstOrder(pole)], tau / 500, 8 * tau)
    # the first-order hold ramps the step over the first sample, half a sample early
    expected = np.where(time >= 0, 1 - np.exp(-(time + tau / 1000) / tau), 0.0)
    assert np.max(np.abs(output - expected)) < 1e-3
    assert output[np.searchsorted(time, tau)] == pytest.approx(1 - math.exp(-1), abs=2e-3)


@pytest.mark.parametrize("q", [0.5, 0.8, 1.2])
def test_second_order_step(q):
    natural = 5e9
    w = 2 * math.pi * natural
    zeta = 1 / (2 * q)
    step = 1 / w / 400
    time, output = step_response([SecondOrder(natural, q)], step, 20 / w)
    t = np.clip(time + step / 2, 0, None)
    if zeta < 1:
        wd = w * math.sqrt(1 - zeta**2)
        expected = 1 - np.exp(-zeta * w * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta**2) * np.sin(wd * t))
    else:
        expected = 1 - np.exp(-w * t) * (1 + w * t)
    assert np.max(np.abs(output - expected)) < 2e-3
    overshoot = output.max() - 1
    if zeta < 1:
        assert overshoot == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2)), abs=2e-3)


def test_pole_zero_pair_step():
    zero, pole = 1e9, 3e9
    tau = 1 / (2 * math.pi * pole)
    time, output = step_response([Doublet(zero, pole)], tau / 500, 6 * tau)
    t = np.clip(time + tau / 1000, 0, None)
    expected = np.where(time >= 0, 1 + (pole / zero - 1) * np.exp(-t / tau), 0.0)
    inside = time > tau / 50
    assert np.max(np.abs(output[inside] - expected[inside])) < 5e-3
    assert output[-1] == pytest.approx(1.0, abs=1e-2)


def test_sections_in_cascade_multiply():
    frequency = np.array([1e8, 1e9, 5e9])
    stage = Stage("nic", Curve(np.array([-1.0, 1.0]), np.array([-2.0, 2.0])),
                  (Doublet(1e9, 2e9), SecondOrder(7e9, 0.7)), 2.0)
    expected = Doublet(1e9, 2e9).response(frequency) * SecondOrder(7e9, 0.7).response(frequency)
    assert np.allclose(stage.response(frequency), expected)


# fits recover what they were given

def test_fits_recover_known_sections():
    frequency = np.logspace(8, math.log10(5e9), 60)
    (first,), gain, _, _ = fit_first_order(frequency, 2.4 * FirstOrder(6e9).response(frequency))
    assert first.pole == pytest.approx(6e9, rel=1e-3)
    assert gain == pytest.approx(2.4, rel=1e-3)

    response = 2.5 * Doublet(1.8e9, 3.6e9).response(frequency) * SecondOrder(7e9, 0.45).response(frequency)
    (doublet, second), gain, gain_error, phase_error = fit_second_order(frequency, response)
    assert (doublet.zero, doublet.pole) == pytest.approx((1.8e9, 3.6e9), rel=1e-2)
    assert (second.natural, second.q) == pytest.approx((7e9, 0.45), rel=1e-2)
    assert gain == pytest.approx(2.5, rel=2e-3)
    assert gain_error < 0.01 and phase_error < 0.1


def test_loop_fit_recovers_gain_and_poles():
    frequency = np.logspace(0, math.log10(30e6), 80)
    ratio = 70 * FirstOrder(14e3).response(frequency) * FirstOrder(20e6).response(frequency)
    gain, first, second, _, _ = fit_loop(frequency, ratio)
    assert gain == pytest.approx(70, rel=1e-3)
    assert first == pytest.approx(14e3, rel=1e-3)
    assert second == pytest.approx(20e6, rel=1e-2)


# noise and bit errors

def test_flat_noise_integrates_to_its_analytic_value():
    frequency = np.logspace(6, math.log10(2e9), 67)
    density = np.full_like(frequency, 20e-9)
    assert rms_noise(frequency, density, 1e6, 2e9) == pytest.approx(20e-9 * math.sqrt(2e9 - 1e6), rel=1e-9)


def test_flicker_noise_integrates_to_its_analytic_value():
    frequency = np.logspace(6, 9, 61)
    density = np.sqrt(1e-12 / frequency)
    assert rms_noise(frequency, density, 1e6, 1e9) == pytest.approx(math.sqrt(1e-12 * math.log(1e3)), rel=1e-9)


def test_noise_outside_the_table_fails():
    frequency = np.logspace(6, 9, 61)
    with pytest.raises(ValueError):
        rms_noise(frequency, np.ones_like(frequency), 1e6, 2e9)


@pytest.mark.parametrize("opening, sigma, q_value", [(6e-3, 1e-3, 1.3498980316300946e-3),
                                                      (14e-3, 1e-3, 1.2798125438858352e-12),
                                                      (1e-3, 1e-3, 0.3085375387259869)])
def test_bit_errors_follow_the_q_function(opening, sigma, q_value):
    assert bit_error_log10(opening, sigma) == pytest.approx(math.log10(q_value), abs=1e-6)


# eye measurements

def levels_wave(bits, samples, unit, step=1e-12):
    """Bit levels held through each bit, so a bit centre reads its own level."""
    time = np.arange(0, (len(bits) + 2) * unit, step)
    index = np.clip((time // unit).astype(int), 0, len(bits) - 1)
    return time, np.asarray(samples)[index]


@pytest.mark.parametrize("where", ["first", "last"])
def test_eye_opening_takes_the_weakest_bit_in_either_order(where):
    unit = prbs.UNIT_INTERVAL
    bits = prbs.prbs7()
    levels = np.where(np.asarray(bits) == 1, 0.5, -0.5)
    ones = np.nonzero(np.asarray(bits) == 1)[0]
    zeros = np.nonzero(np.asarray(bits) == 0)[0]
    levels[ones[0] if where == "first" else ones[-1]] = 0.2
    levels[zeros[-1] if where == "first" else zeros[0]] = -0.3
    time, wave = levels_wave(bits, levels, unit)
    assert eye_opening(time, wave, bits, 0.0, unit, 0, len(bits), 0.0) == pytest.approx(0.5)


def edge_wave(bits, unit, rise_shift, fall_shift, step=0.5e-12, tau=15e-12):
    time = np.arange(0, (len(bits) + 2) * unit, step)
    wave = np.full_like(time, 2.0 * bits[0] - 1.0)
    for index in range(1, len(bits)):
        change = 2.0 * (bits[index] - bits[index - 1])
        if change:
            centre = index * unit + (rise_shift if change > 0 else fall_shift)
            wave += change * 0.5 * (1 + np.tanh((time - centre) / tau))
    return time, wave


@pytest.mark.parametrize("rise, fall", [(3e-12, -2e-12), (-2e-12, 3e-12)])
def test_pulse_width_distortion_has_the_sign_of_late_rising_edges(rise, fall):
    unit = prbs.UNIT_INTERVAL
    bits = prbs.prbs7() * 2
    time, wave = edge_wave(bits, unit, rise, fall)
    pwd = pulse_width_distortion(time, wave, 0.0, unit, 0.0, 10, len(bits) - 10)
    assert pwd == pytest.approx((rise - fall) * 1e12, abs=0.05)


# offset loop

def linear_model(offset, loop_gain):
    """Every stage a straight line: input stage 2.5, four stages of 2.4, buffer 0.9."""
    def line(slope):
        return Curve(np.array([-10.0, 10.0]), np.array([-10.0 * slope, 10.0 * slope]))

    stages = tuple(Stage(name, line(slope), (FirstOrder(10e9),), slope)
                   for name, slope in [("input", 2.5)] + [("nic", 2.4)] * 4)
    injection = line(-0.2)
    forward = 2.4**4
    loop = Loop(loop_gain, (14e3, 20e6), -loop_gain / (forward * -0.2), injection, 0.0)
    return Model(50e-15, stages, Stage("buffer", line(0.9), (FirstOrder(20e9),), 0.9), loop, offset, 200e-6)


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
@pytest.mark.parametrize("loop_gain", [10.0, 70.0])
def test_loop_leaves_the_offset_over_one_plus_its_gain(offset, loop_gain):
    model = linear_model(offset, loop_gain)
    sensed = model.settle_at_rest()
    assert model.residual_offset(sensed) == pytest.approx(offset / (1 + loop_gain), rel=1e-6)
    assert sensed == pytest.approx(offset / (1 + loop_gain) * 2.5 * 2.4**4, rel=1e-6)


def test_loop_corner_of_a_single_pole_loop():
    loop = Loop(63.0, (14e3, 1e15), 1.0, Curve(np.array([-1.0, 1.0]), np.array([-1.0, 1.0])), 0.0)
    assert loop_corner(loop) == pytest.approx(14e3 * math.sqrt(64.0**2 - 2), rel=1e-6)


# static curves

def test_transfer_curve_is_centred_and_may_fall():
    inputs = np.linspace(-0.1, 0.1, 201) + 2e-3
    curve = transfer_curve(inputs, -0.5 * np.tanh(10 * (inputs - 2e-3)) + 0.1, 2e-3, 0.1)
    assert curve(0.0) == pytest.approx(0.0, abs=1e-12)
    assert curve.slope() == pytest.approx(-5.0, rel=1e-3)


def test_transfer_curve_that_turns_back_fails():
    inputs = np.linspace(-0.1, 0.1, 201)
    with pytest.raises(ValueError):
        transfer_curve(inputs, np.sin(30 * inputs), 0.0, 0.0)


# the bench's reading of the block simulations

def write_table(path, scale, names, axis, columns):
    with open(path, "w") as out:
        out.write(" %s %s\n" % (scale, " ".join(names)))
        for row in zip(axis, *columns):
            out.write(" ".join("%.10e" % value for value in row) + "\n")


@pytest.fixture
def results(tmp_path):
    """A complete, made-up set of block simulation results."""
    frequency = np.logspace(7, 11, 161)
    names = [node + part for node in bench.NODES for part in ("_re", "_im")] + ["cin"]
    write_table(tmp_path / "ac.dat", "frequency", names, frequency, [np.ones_like(frequency)] * len(names))
    noise = np.logspace(6, 6 + 660 / 200, 661)
    write_table(tmp_path / "noise.dat", "frequency", ["in_density"], noise, [np.full_like(noise, 2e-8)])
    loop = np.logspace(0, 10, 201)
    write_table(tmp_path / "loop.dat", "frequency", ["ratio_re", "ratio_im"], loop, [np.ones_like(loop)] * 2)
    time = np.linspace(0, bench.GATE_SWEEP[1], 400)
    write_table(tmp_path / "sweep.dat", "time", bench.SWEPT + ["gate"], time, [np.linspace(-0.3, 0.3, 400)] * 8)
    (tmp_path / "blocks.log").write_text("out_mv = 1.0e-10\nin_total = 2.4e-04\n")
    (tmp_path / "open.log").write_text("closed_gate = 1e-13\nclosed_sense = -2e-13\nnull_v = 1e-14\nnull_error = 4e-13\n")
    return tmp_path


def test_complete_results_are_read(results):
    tables = bench.read_blocks(results)
    assert len(tables["ac"]["frequency"]) == 161
    assert tables["open"]["null_v"] == pytest.approx(1e-14)


@pytest.mark.parametrize("name, case", [("ac.dat", "model_ac_truncated.dat"), ("sweep.dat", "model_sweep_truncated.dat")])
def test_truncated_result_fails(results, name, case):
    shutil.copy(CASES / case, results / name)
    with pytest.raises(WaveformError):
        bench.read_blocks(results)


@pytest.mark.parametrize("name", ["ac.dat", "noise.dat", "loop.dat", "sweep.dat", "open.log"])
def test_missing_result_fails(results, name):
    (results / name).unlink()
    with pytest.raises(WaveformError):
        bench.read_blocks(results)


def test_missing_print_fails(results):
    (results / "open.log").write_text("closed_gate = 1e-13\nclosed_sense = -2e-13\nnull_error = 4e-13\n")
    with pytest.raises(WaveformError):
        bench.read_blocks(results)


def test_garbled_table_fails(results):
    lines = (results / "loop.dat").read_text().splitlines()
    lines[50] = lines[50].replace("e+00", "e+0x", 1)
    (results / "loop.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        bench.read_blocks(results)


def test_printed_nan_fails(tmp_path):
    (tmp_path / "run.log").write_text("in_total = nan\n")
    with pytest.raises(WaveformError):
        read_printed(tmp_path / "run.log", ["in_total"])


def test_table_short_of_its_last_point_fails(tmp_path):
    write_table(tmp_path / "t.dat", "frequency", ["a"], np.logspace(0, 9, 181), [np.ones(181)])
    with pytest.raises(WaveformError):
        read_table(tmp_path / "t.dat", ["a"], "frequency", first=1.0, last=1e10)
