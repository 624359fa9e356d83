"""The model bench: block simulations at the corner, the model fitted to them, its long eye,
and one transistor eye of the chain, buffer and loop to hold it against.

With --record it runs the model's long record for one mismatch sample instead, from the
sample's raw input offset, at both ends of the input range, and runs no transistor eye.
With --loop it prints only the offset loop's corner from the fitted model.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nicla import prbs
from nicla.eye import measure_link
from nicla.fit import (complex_column, fit_first_order, fit_loop, fit_second_order, in_band,
                       read_printed, read_table, transfer_curve)
from nicla.model import (STEP, Loop, Model, Simulation, Stage, bit_error_log10, long_record,
                         loop_corner, rms_noise, source_wave)
from nicla.waveform import WaveformError, read_wrdata

DECKS = ROOT / "benches" / "model"
NODES = ["in", "fb", "s1", "s2", "s3", "s4", "out"]
SWEPT = ["vin_d", "fb", "x1", "x2", "x3", "x4", "xo"]
STAGES = ["input stage", "nic stage 1", "nic stage 2", "nic stage 3", "swing stage", "buffer"]
FIT_BAND = (100e6, 5e9)
LOOP_BAND = (1.0, 30e6)
NOISE_START = 1e6
INPUT_SWEEP = (0.0, 832e-9)
GATE_SWEEP = (852e-9, 1152e-9)
LONG_PATTERNS = 100
RECORD_AMPLITUDES = (0.04, 0.3)
EYE_START = 2e-9
EYE_PATTERNS = 2
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                           r"Unable to open|no such vector|Undefined parameter|Too (few|many) parameters|"
                           r"is not a valid .* line", re.M)


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError("%s is not set; signoff sets it for a command bench" % name)
    return value


def selected_range():
    """The rate and trim parameters of the run, 2.5 Gb/s and code 4 unless signoff sets them."""
    rate = int(float(os.environ.get("SIGNOFF_RATE", "1")))
    trim = int(float(os.environ.get("SIGNOFF_TRIM", "4")))
    if rate not in (0, 1) or not 0 <= trim <= 7:
        raise BenchError("rate %d and trim %d are outside the macro's range" % (rate, trim))
    return rate, trim


def write_deck(name, folder, fields):
    text = (DECKS / name).read_text()
    for key, value in fields.items():
        text = text.replace("@%s@" % key, str(value))
    left = re.findall(r"@\w+@", text)
    if left:
        raise BenchError("%s: no value for %s" % (name, ", ".join(sorted(set(left)))))
    path = Path(folder) / name
    path.write_text(text)
    return path


def simulate(deck):
    """Run one deck in its own folder; an error line or a non-zero exit fails the bench."""
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                              stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    found = NGSPICE_ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else "exit code %d" % done.returncode
        raise BenchError("ngspice failed on %s (%s); see %s" % (deck.name, reason, log))
    if "Transient op finished" in text:
        print("note: the operating point of %s converged only by ngspice's transient fallback" % deck.name)
    return log


def read_blocks(folder):
    """Every result of the block simulations; a missing, short or garbled one is an error."""
    folder = Path(folder)
    ac_names = [node + part for node in NODES for part in ("_re", "_im")] + ["cin"]
    return {
        "ac": read_table(folder / "ac.dat", ac_names, "frequency", first=10e6, last=100e9, rows=161),
        "noise": read_table(folder / "noise.dat", ["in_density"], "frequency", first=NOISE_START, rows=661),
        "loop": read_table(folder / "loop.dat", ["ratio_re", "ratio_im"], "frequency", first=1.0, last=1e10, rows=201),
        "sweep": read_wrdata(folder / "sweep.dat", SWEPT + ["gate"], min_end=GATE_SWEEP[1]),
        "blocks": read_printed(folder / "blocks.log", ["out_mv", "in_total"]),
        "open": read_printed(folder / "open.log", ["closed_gate", "closed_sense", "null_v", "null_error"]),
    }


def window(table, start, end):
    inside = (table["time"] >= start) & (table["time"] <= end)
    return {name: values[inside] for name, values in table.items()}


def build_model(tables):
    """The model's parameters, each from the block simulation that gives it."""
    ac = tables["ac"]
    frequency = ac["frequency"]
    nodes = [complex_column(ac, node) for node in NODES]
    band = in_band(frequency, *FIT_BAND)
    sweep = window(tables["sweep"], *INPUT_SWEEP)
    gate = window(tables["sweep"], *GATE_SWEEP)
    opened = tables["open"]

    # static curves, centred where the sensed output is nulled with the loop open
    null = opened["null_v"]
    if abs(opened["null_error"]) > 100e-6:
        raise BenchError("no null of the sensed output: %.3g V left" % opened["null_error"])
    centre = [float(np.interp(null, sweep["vin_d"], sweep[name])) for name in SWEPT]
    curves = []
    for index in range(len(STAGES)):
        # the buffer's offset is outside the loop, so its output keeps it
        output_centre = centre[index + 1] if index + 1 < len(STAGES) else 0.0
        curves.append(transfer_curve(sweep[SWEPT[index]], sweep[SWEPT[index + 1]], centre[index], output_centre))

    # dynamics: each node against the one before it, with the real next stage as load
    stages, fits = [], []
    for index, name in enumerate(STAGES):
        fit = fit_second_order if 1 <= index <= 4 else fit_first_order
        sections, gain, gain_error, phase_error = fit(frequency[band], (nodes[index + 1] / nodes[index])[band])
        stages.append(Stage(name, curves[index], sections, gain))
        fits.append((gain_error, phase_error))

    # input network, from the input stage's own capacitance as the ac bench takes it
    cin = float(np.interp(1.6e9, frequency, ac["cin"]))
    (network,), _, network_gain_error, network_phase_error = fit_first_order(frequency[band], nodes[0][band])

    # offset loop: return ratio broken at the feedback pair's gates, and the pair's curve
    ratio_frequency = tables["loop"]["frequency"]
    loop_band = in_band(ratio_frequency, *LOOP_BAND)
    gain, first, second, loop_gain_error, loop_phase_error = fit_loop(
        ratio_frequency[loop_band], complex_column(tables["loop"], "ratio")[loop_band])
    injection = transfer_curve(gate["gate"], gate["fb"], 0.0, float(np.interp(0.0, gate["gate"], gate["fb"])))
    forward = math.prod(curve.slope() for curve in curves[1:5])
    scale = -gain / (forward * injection.slope())
    sense_offset = opened["closed_sense"] - opened["closed_gate"] / scale
    loop = Loop(gain, (first, second), scale, injection, sense_offset)

    # noise, integrated here and held against ngspice's own total
    noise_table = tables["noise"]
    noise = rms_noise(noise_table["frequency"], noise_table["in_density"], NOISE_START, noise_table["frequency"][-1])
    if abs(noise / tables["blocks"]["in_total"] - 1) > 0.02:
        raise BenchError("integrated noise %.4g V disagrees with ngspice's %.4g V" % (noise, tables["blocks"]["in_total"]))

    # offset by the offset bench's method: dc output over the gain at 100 MHz
    midband = abs(np.interp(100e6, frequency, nodes[-1].real) + 1j * np.interp(100e6, frequency, nodes[-1].imag))
    offset_bench = abs(tables["blocks"]["out_mv"]) * 1e-3 / midband

    model = Model(cin, tuple(stages[:5]), stages[5], loop, -null, noise)
    figures = {
        "cin_ff": cin * 1e15,
        "input_pole_ghz": model.input_pole / 1e9,
        "network_fit_pole_ghz": network.pole / 1e9,
        "network_fit_gain_error_db": network_gain_error,
        "network_fit_phase_error_deg": network_phase_error,
        "loop_gain": gain,
        "loop_pole1_khz": first / 1e3,
        "loop_pole2_mhz": second / 1e6,
        "loop_fit_gain_error_db": loop_gain_error,
        "loop_fit_phase_error_deg": loop_phase_error,
        "loop_scale": scale,
        "injection_slope": injection.slope(),
        "injection_max_mv": injection.y.max() * 1e3,
        "injection_min_mv": injection.y.min() * 1e3,
        "sense_offset_mv": sense_offset * 1e3,
        "rest_gate_closed_mv": opened["closed_gate"] * 1e3,
        "rest_gate_model_mv": loop.gate(model.settle_at_rest()) * 1e3,
        "raw_offset_mv": -null * 1e3,
        "offset_bench_mv": offset_bench * 1e3,
        "noise_uv": noise * 1e6,
        "midband_gain": midband,
    }
    return model, fits, figures


def describe(section):
    return " ".join("%s=%.5g" % (name, value / 1e9 if name != "q" else value)
                    for name, value in vars(section).items())


def write_parameters(path, model, fits, figures):
    with open(path, "w") as out:
        out.write("# stage: dc gain of the curve, fitted gain, sections (GHz), largest fit errors (dB, deg)\n")
        for stage, (gain_error, phase_error) in zip((*model.stages, model.buffer), fits):
            sections = "; ".join("%s %s" % (type(section).__name__, describe(section)) for section in stage.sections)
            out.write("%s: %.5g %.5g %s; %.3g %.3g\n" % (stage.name, stage.curve.slope(), stage.fitted_gain,
                                                       sections, gain_error, phase_error))
        for key, value in figures.items():
            out.write("%s %.6g\n" % (key, value))


def write_curves(path, model):
    with open(path, "w") as out:
        for stage in (*model.stages, model.buffer):
            out.write("# %s: input_v output_v\n" % stage.name)
            out.writelines("%.6e %.6e\n" % point for point in zip(stage.curve.x, stage.curve.y))
        out.write("# loop injection: gate_v fb_v\n")
        out.writelines("%.6e %.6e\n" % point for point in zip(model.loop.injection.x, model.loop.injection.y))


def eye_window():
    """Bits sent and scored in the transistor eye: the first pattern settles, the next is scored."""
    bits = prbs.prbs7() * EYE_PATTERNS
    first, last = (EYE_PATTERNS - 1) * prbs.PATTERN_LENGTH, EYE_PATTERNS * prbs.PATTERN_LENGTH
    end = EYE_START + (last + 4) * prbs.UNIT_INTERVAL
    stop = EYE_START + (last + 6) * prbs.UNIT_INTERVAL
    return bits, first, last, end, stop


def write_data_source(path, bits, start):
    with open(path, "w") as out:
        out.write("* PRBS7 from nicla/prbs.py, %d patterns from %.3g ns\n" % (len(bits) // prbs.PATTERN_LENGTH, start * 1e9))
        out.write("vdata data 0 pwl(\n")
        out.writelines("+ %.6e %.3f\n" % point for point in prbs.pwl_points(bits, start=start))
        out.write("+ )\n")


def transistor_eye(folder, fields):
    bits, first, last, end, stop = eye_window()
    write_data_source(Path(folder) / "data.spice", bits, EYE_START)
    simulate(write_deck("eye.sp", folder, dict(fields, start="%.6e" % EYE_START, stop="%.6e" % stop)))
    wave = read_wrdata(Path(folder) / "eye.dat", ["dout"], min_end=end)
    result = measure_link(wave["time"], wave["dout"], bits, EYE_START, prbs.UNIT_INTERVAL, first, last)
    return result, wave["time"], wave["dout"]


def model_eye(model, vin):
    """The model on the transistor eye's input and window, from the loop at rest."""
    bits, first, last, _, stop = eye_window()
    time, source = source_wave(bits, vin, EYE_START, stop)
    _, output, _ = Simulation(model, model.settle_at_rest()).run(source)
    result = measure_link(time, output, bits, EYE_START, prbs.UNIT_INTERVAL, first, last)
    return result, time, output


def write_eyes(folder, model_time, model_output, transistor_time, transistor_output):
    """Both eyes as wrdata tables on one grid, time counted from the first bit."""
    _, _, _, _, stop = eye_window()
    grid = np.arange(EYE_START, stop, 5e-12)
    for name, time, output in (("eye_model.dat", model_time, model_output),
                               ("eye_transistors.dat", transistor_time, transistor_output)):
        with open(Path(folder) / name, "w") as out:
            out.write(" time dout\n")
            for point in zip(grid - EYE_START, np.interp(grid, time, output)):
                out.write(" %.6e %.6e\n" % point)


def write_long_eye(path, record, patterns=8):
    """The first patterns of the settled record, folded on two bit periods from a bit boundary."""
    unit = prbs.UNIT_INTERVAL
    end = record.window_start + patterns * prbs.PATTERN_LENGTH * unit
    keep = (record.time >= record.window_start) & (record.time < end)
    thin = max(1, int(round(unit / STEP / 20)))
    time, output = record.time[keep][::thin], record.output[keep][::thin]
    phase = (time - record.window_start - record.latency_ps * 1e-12 + unit / 2) % (2 * unit)
    with open(path, "w") as out:
        out.write("phase_ps model_mv\n")
        out.writelines("%.2f %.3f\n" % point for point in zip(phase * 1e12, output * 1e3))


def circuit(netlist):
    text = Path(netlist).read_text(errors="replace")
    return "extracted layout" if re.search(r"(?m)^\* la_chain, extracted", text) else "schematic"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--record", action="store_true", help="long record of one mismatch sample, no transistor eye")
    modes.add_argument("--loop", action="store_true", help="the offset loop's corner only")
    options = parser.parse_args()

    try:
        folder = Path(setting("SIGNOFF_DIR"))
        netlist = setting("SIGNOFF_NETLIST")
        rate, trim = selected_range()
        if rate == 0 and not options.loop:
            raise BenchError("the model's eye and long record are fitted at 2.5 Gb/s only; rate=0 is for --loop")
        fields = {"header": setting("SIGNOFF_HEADER"), "netlist": netlist, "root": ROOT, "rate": rate, "trim": trim}
        print("circuit: la_chain from its %s, la_outbuf, la_offset and la_bias from their schematics" % circuit(netlist),
              flush=True)

        simulate(write_deck("blocks.sp", folder, fields))
        simulate(write_deck("open.sp", folder, fields))
        model, fits, figures = build_model(read_blocks(folder))
        write_parameters(folder / "model_parameters.txt", model, fits, figures)
        write_curves(folder / "model_curves.txt", model)

        if options.loop:
            print("loop_corner_mhz = %.4f" % (loop_corner(model.loop) / 1e6))
            return 0

        if options.record:
            records = {}
            for amplitude in RECORD_AMPLITUDES:
                record = long_record(model, amplitude, LONG_PATTERNS)
                if record.errors:
                    raise BenchError("the model's long record at %g V has %d bit errors" % (amplitude, record.errors))
                records[amplitude] = record
                name = "%d" % round(amplitude * 1e3)
                print("record_jitter_%s_ps = %.3f" % (name, record.jitter_ps))
                print("record_offset_%s_mv = %.4f" % (name, abs(record.residual_offset * 1e3)))
                print("record_pwd_%s_ps = %.3f" % (name, abs(record.pwd_ps)))
                print("record_drift_%s_uv = %.3f" % (name, record.drift_uv))
            print("record_jitter_ps = %.3f" % max(record.jitter_ps for record in records.values()))
            print("record_offset_mv = %.4f" % max(abs(record.residual_offset * 1e3) for record in records.values()))
            print("record_raw_offset_mv = %.4f" % (model.offset * 1e3))
            return 0

        vin = float(setting("SIGNOFF_VIN"))
        record = long_record(model, vin, LONG_PATTERNS)
        if record.errors:
            raise BenchError("the model's long record has %d bit errors" % record.errors)

        print("estimate: the noise is from .noise at the operating point, since ngspice's devices are silent in transient")
        linear = model.linear()
        input_eye = long_record(linear, vin, 2, settle=1).eye_mv * 1e-3 / linear.gain()
        transistor, transistor_time, transistor_output = transistor_eye(folder, fields)
        same, model_time, model_output = model_eye(model, vin)
        write_eyes(folder, model_time, model_output, transistor_time, transistor_output)
        write_long_eye(folder / "model_long_eye.txt", record)
        for result, what in ((transistor, "transistor"), (same, "model")):
            if result.errors or not math.isfinite(result.jitter_ps):
                raise BenchError("the %s eye has %d bit errors and jitter %s" % (what, result.errors, result.jitter_ps))

        print("jitter_error_ps = %.3f" % abs(same.jitter_ps - transistor.jitter_ps))
        print("model_jitter_ps = %.3f" % same.jitter_ps)
        print("transistor_jitter_ps = %.3f" % transistor.jitter_ps)
        print("model_swing_mvpp = %.1f" % same.swing_mvpp)
        print("transistor_swing_mvpp = %.1f" % transistor.swing_mvpp)
        print("long_jitter_ps = %.3f" % record.jitter_ps)
        print("long_pwd_ps = %.3f" % abs(record.pwd_ps))
        print("eye_opening_mv = %.1f" % record.eye_mv)
        print("input_eye_mv = %.3f" % (input_eye * 1e3))
        print("ber_log10 = %.1f" % bit_error_log10(input_eye, model.noise))
        print("loop_corner_mhz = %.4f" % (loop_corner(model.loop) / 1e6))
        print("in_noise_uv = %.2f" % (model.noise * 1e6))
        print("in_offset_mv = %.4g" % figures["offset_bench_mv"])
        return 0
    except (BenchError, WaveformError, ValueError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
