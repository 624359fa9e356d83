"""Draws the datasheet's plots from a sign-off run's folder.

usage: python3 doc/plots.py RUN_FOLDER OUT_FOLDER "name of the run"

Gain against frequency, the eye at 40 mVppd and the wake-up waveforms must all
be drawn, or the script exits non-zero. The model's eye over the transistors'
is drawn only where the model bench has written its eye files, and the script
says so when it has not.
"""

import csv
import math
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import LineCollection
from matplotlib.lines import Line2D

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from nicla import prbs
from nicla.eye import measure_link
from nicla.settle import measure_wake
from nicla.waveform import WaveformError, read_columns, read_wrdata
from wake_post import CLOCK_PERIOD, EN_RISE, END as WAKE_END, RAMP_START, RAMP_TARGET, RAMP_TIME

CONFIG = ROOT / "signoff" / "nic_la.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:purple"}
AC_STOP = 50e9
GAIN_AXIS = (10e6, 20e9, 0, 45)
EYE_VIN = 0.04
JITTER_ROW = "jitter_40"
MODEL_FILES = {"transistors": "eye_transistors.dat", "model": "eye_model.dat"}
SIZE = (8, 5)
DPI = 100


class PlotError(Exception):
    pass


def corner_supplies(config=CONFIG):
    """Supply of each corner of the configuration and its includes."""
    data = tomllib.loads(config.read_text())
    includes = data.get("include", [])
    supplies = {}
    for include in [includes] if isinstance(includes, str) else includes:
        supplies.update(corner_supplies(ROOT / include))
    for corner in data.get("corner", []):
        supplies[corner["name"]] = float(corner["vdd"])
    return supplies


def read_ac(path, names, min_end=AC_STOP):
    """Columns of an ac wrdata file whose scale is frequency, reaching min_end."""
    try:
        curve = read_columns(path, "frequency", names)
    except WaveformError as error:
        raise PlotError(str(error)) from error
    frequency = curve["frequency"]
    if frequency[-1] < min_end * (1 - 1e-6):
        raise PlotError("%s ends at %.4g Hz, before %.4g Hz" % (path, frequency[-1], min_end))
    return curve


def read_row(folder, row):
    """Value of one row at each corner from spec/values.csv, where it has one value."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError("cannot read %s: %s" % (path, error)) from error
    values = {}
    for record in records:
        if record.get("row") != row:
            continue
        try:
            corner = record["where"].split(" ")[0]
            value = float(record["value"])
        except (AttributeError, KeyError, TypeError, ValueError) as error:
            raise PlotError("%s: row %s has an unreadable line" % (path, row)) from error
        if not math.isfinite(value):
            raise PlotError("%s: row %s at %s is %s" % (path, row, corner, record["value"]))
        if corner in values:
            raise PlotError("%s: row %s has more than one value at %s" % (path, row, corner))
        values[corner] = value
    if not values:
        raise PlotError("%s has no row %s" % (path, row))
    return values


def worst_corner(values, corners=CORNERS):
    """The corner with the largest value; every corner must have one, ties go to the first."""
    missing = [corner for corner in corners if corner not in values]
    if missing:
        raise PlotError("no value at %s among %s" % (", ".join(missing), ", ".join(sorted(values))))
    return max(corners, key=lambda corner: values[corner])


def chain_source(bench_folder):
    """Whether the run simulated la_chain extracted or from its schematic, from its cells.spice."""
    path = Path(bench_folder) / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotError("cannot read %s: %s" % (path, error)) from error
    inside, found, instances = False, False, []
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "la_chain"]:
            inside, found = True, True
        elif inside and words[:1] and words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words:
            instances.append(words[-1])
    if not found:
        raise PlotError("%s holds no la_chain" % path)
    return "schematic" if any("la_stage" in word for word in instances) else "extracted"


def fold_eye(time, diff, centres, unit, step=2.5e-12):
    """Segments of the waveform one bit either side of each bit centre."""
    phase = np.arange(-unit, unit + step / 2, step)
    traces = np.interp(centres[:, None] + phase[None, :], time, diff)
    return phase, traces


def finish(figure, path, footer):
    lines = textwrap.wrap(footer, 150)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.01 + 0.025 * len(lines), 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print("wrote %s" % path)


def circuit_words(source):
    return "NIC chain extracted from layout" if source == "extracted" else "NIC chain from its schematic"


def plot_gain(run, out, name):
    curves, sources = {}, set()
    for corner in CORNERS:
        folder = Path(run) / "spec" / "ac" / corner
        curves[corner] = read_ac(folder / "ac.dat", ["gain", "gain_nonic"])
        sources.add(chain_source(folder))
    if len(sources) != 1:
        raise PlotError("the ac runs mix an extracted and a schematic chain")

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        curve = curves[corner]
        axes.semilogx(curve["frequency"], curve["gain"], color=COLOURS[corner], lw=1.4)
        axes.semilogx(curve["frequency"], curve["gain_nonic"], color=COLOURS[corner], lw=1.2, ls="--")
    axes.set_xlim(GAIN_AXIS[0], GAIN_AXIS[1])
    axes.set_ylim(GAIN_AXIS[2], GAIN_AXIS[3])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.grid(True, which="both", color="0.9")
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="0.3", label="with NICs"),
                Line2D([], [], color="0.3", ls="--", label="without NICs (schematic)")]
    axes.legend(handles=handles, loc="lower left", fontsize=8)
    axes.set_title("Gain against frequency, TIA model in, 50 fF loads")
    finish(figure, Path(out) / "gain.png",
           "%s. With NICs: %s, buffer, loop and bias from schematics. "
           "Without NICs: the same core with the NICs left out, all from schematics."
           % (name, circuit_words(sources.pop())))


def link_eye(folder, vdd):
    """The link bench's waveform, scored as benches/link_post.py scores it, with its eye folded."""
    first, last = prbs.measured_range()
    end = prbs.DATA_START + (last + 4) * prbs.UNIT_INTERVAL
    try:
        wave = read_wrdata(Path(folder) / "link.dat", ["dout", "ready"], min_end=end)
    except WaveformError as error:
        raise PlotError(str(error)) from error
    try:
        result = measure_link(wave["time"], wave["dout"], prbs.sent_bits(), prbs.DATA_START,
                              prbs.UNIT_INTERVAL, first, last, ready=wave["ready"], ready_threshold=vdd / 2)
    except ValueError as error:
        raise PlotError("%s/link.dat: %s" % (folder, error)) from error
    if not math.isfinite(result.latency_ps) or not math.isfinite(result.jitter_ps):
        raise PlotError("%s/link.dat has no eye to fold (ready late or no crossings)" % folder)
    centres = prbs.DATA_START + (np.arange(first, last) + 0.5) * prbs.UNIT_INTERVAL + result.latency_ps * 1e-12
    phase, traces = fold_eye(wave["time"], wave["dout"], centres, prbs.UNIT_INTERVAL)
    return result, phase, traces


def draw_eye(axes, phase, traces, colour, alpha=0.12):
    segments = np.stack([np.broadcast_to(phase * 1e12, traces.shape), traces * 1e3], axis=-1)
    axes.add_collection(LineCollection(segments, colors=colour, linewidths=0.6, alpha=alpha))
    axes.set_xlim(phase[0] * 1e12, phase[-1] * 1e12)
    axes.set_xlabel("time from the bit centre (ps)")
    axes.set_ylabel("differential output (mV)")
    axes.grid(True, color="0.9")


def plot_eye(run, out, name, corner, jitter):
    folder = Path(run) / "spec" / "link" / ("%s_vin_%g" % (corner, EYE_VIN))
    supplies = corner_supplies()
    if corner not in supplies:
        raise PlotError("%s is not a corner of %s" % (corner, CONFIG))
    result, phase, traces = link_eye(folder, supplies[corner])
    if abs(result.jitter_ps - jitter) > 0.002:
        raise PlotError("%s/link.dat gives %.3f ps of jitter against %.3f ps in spec/values.csv"
                        % (folder, result.jitter_ps, jitter))
    source = chain_source(folder)

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    draw_eye(axes, phase, traces, "tab:blue")
    limit = 1.25 * np.max(np.abs(traces)) * 1e3
    axes.set_ylim(-limit, limit)
    axes.set_title("Eye at 40 mVppd, %s (the corner with the most jitter at 40 mVppd)" % corner)
    axes.text(0.01, 0.98, "%d bits, jitter %.2f ps p-p, swing %.0f mV, %d errors"
              % (result.bits, result.jitter_ps, result.swing_mvpp, result.errors),
              transform=axes.transAxes, va="top", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})
    finish(figure, Path(out) / "eye.png",
           "%s. PRBS7 at 2.5 Gb/s, the second and third patterns after wake-up, folded at the measured latency. "
           "%s, other blocks and the sequencer as transistors." % (name, circuit_words(source)))


def plot_wake(run, out, name):
    folder = Path(run) / "spec" / "wake" / "tt"
    vdd = corner_supplies()["tt"]
    names = ["dout_en", "ready_en", "ok_en", "dout_ramp", "ready_ramp", "ok_ramp", "vdd_ramp"]
    try:
        wave = read_wrdata(folder / "wake.dat", names, min_end=WAKE_END)
    except WaveformError as error:
        raise PlotError(str(error)) from error
    ramp_reference = RAMP_START + RAMP_TIME * RAMP_TARGET / vdd
    try:
        cases = {"en": measure_wake(wave["time"], wave["dout_en"], wave["ready_en"], wave["ok_en"],
                                    EN_RISE, vdd / 2, CLOCK_PERIOD),
                 "ramp": measure_wake(wave["time"], wave["dout_ramp"], wave["ready_ramp"], wave["ok_ramp"],
                                      ramp_reference, vdd / 2, CLOCK_PERIOD)}
    except ValueError as error:
        raise PlotError("%s/wake.dat: %s" % (folder, error)) from error
    source = chain_source(folder)

    time = wave["time"] * 1e9
    figure, axes = plt.subplots(2, 2, figsize=SIZE, dpi=DPI, sharex=True, height_ratios=[3, 2])
    titles = {"en": "enable step at %.0f ns" % (EN_RISE * 1e9),
              "ramp": "supply ramp from %.0f ns, enable high" % (RAMP_START * 1e9)}
    references = {"en": EN_RISE, "ramp": ramp_reference}
    for column, case in enumerate(["en", "ramp"]):
        result = cases[case]
        top, bottom = axes[0][column], axes[1][column]
        top.plot(time, wave["dout_" + case] * 1e3, color="tab:blue", lw=1)
        top.set_title(titles[case], fontsize=10)
        top.set_ylabel("differential output (mV)")
        bottom.plot(time, wave["ready_" + case], color="tab:red", lw=1.2, label="ready")
        bottom.plot(time, wave["ok_" + case], color="tab:green", lw=1.2, ls="--", label="bias_ok")
        if case == "ramp":
            bottom.plot(time, wave["vdd_ramp"], color="0.5", lw=1, ls=":", label="vdd")
        bottom.set_ylabel("V")
        bottom.set_xlabel("time (ns)")
        bottom.set_ylim(-0.1, vdd * 1.1)
        bottom.legend(loc="center right", fontsize=7)
        ready = (references[case] + result.ready_s) * 1e9
        for axis in (top, bottom):
            axis.axvline(ready, color="0.4", lw=0.8, ls="-.")
            axis.grid(True, color="0.9")
        top.text(0.98, 0.95, "ready %.0f ns, settled %.0f ns\nafter %s"
                 % (result.ready_s * 1e9, result.settled_s * 1e9,
                    "enable" if case == "en" else "vdd reaches %.2f V" % RAMP_TARGET),
                 transform=top.transAxes, ha="right", va="top", fontsize=8)
    axes[0][0].set_xlim(time[0], time[-1])
    figure.suptitle("Wake-up at tt, 5 mV input offset, no data", fontsize=11)
    finish(figure, Path(out) / "wake.png",
           "%s. %s, other blocks and the sequencer as transistors. Dash-dot line: ready rises."
           % (name, circuit_words(source)))


def plot_model_eye(run, out, name, corner):
    """The model's eye over the transistors', from the model bench's run folder.

    The model bench writes eye_transistors.dat and eye_model.dat into
    spec/model/CORNER_vin_0.04/, each a wrdata file with time and dout, the
    first bit of the PRBS7 pattern of nicla/prbs.py starting at time 0. Both are
    folded at the transistors' latency. Returns False, and says why, where the
    files are not there.
    """
    folder = Path(run) / "spec" / "model" / ("%s_vin_%g" % (corner, EYE_VIN))
    missing = [folder / file for file in MODEL_FILES.values() if not (folder / file).exists()]
    if missing:
        print("model eye not drawn: %s not found (the model bench has not written its eye files in this run)"
              % ", ".join(str(path) for path in missing))
        return False

    # the model bench sends two patterns from its settled state and scores the second
    first, last = prbs.PATTERN_LENGTH, 2 * prbs.PATTERN_LENGTH
    end = (last + 4) * prbs.UNIT_INTERVAL
    waves = {}
    for label, file in MODEL_FILES.items():
        try:
            waves[label] = read_wrdata(folder / file, ["dout"], min_end=end)
        except WaveformError as error:
            raise PlotError(str(error)) from error
    transistors = waves["transistors"]
    try:
        result = measure_link(transistors["time"], transistors["dout"], prbs.prbs7() * 2, 0.0,
                              prbs.UNIT_INTERVAL, first, last)
    except ValueError as error:
        raise PlotError("%s: %s" % (folder / MODEL_FILES["transistors"], error)) from error
    if not math.isfinite(result.latency_ps):
        raise PlotError("%s has no eye to fold" % (folder / MODEL_FILES["transistors"]))
    centres = (np.arange(first, last) + 0.5) * prbs.UNIT_INTERVAL + result.latency_ps * 1e-12

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    limit = 0
    for label, colour in (("transistors", "tab:blue"), ("model", "tab:orange")):
        phase, traces = fold_eye(waves[label]["time"], waves[label]["dout"], centres, prbs.UNIT_INTERVAL)
        draw_eye(axes, phase, traces, colour)
        limit = max(limit, 1.25 * np.max(np.abs(traces)) * 1e3)
    axes.set_ylim(-limit, limit)
    axes.legend(handles=[Line2D([], [], color="tab:blue", label="transistors"),
                         Line2D([], [], color="tab:orange", label="model")], loc="center", fontsize=8)
    axes.set_title("Model eye over the transistors' at 40 mVppd, %s" % corner)
    finish(figure, Path(out) / "model_eye.png",
           "%s. Both folded at the transistors' latency. The model is the Python model of the chain, buffer and loop."
           % name)
    return True


def main():
    if len(sys.argv) != 4:
        print(__doc__)
        return 2
    run, out, name = sys.argv[1:]
    Path(out).mkdir(parents=True, exist_ok=True)

    failures = []
    corner = None
    try:
        plot_gain(run, out, name)
    except PlotError as error:
        failures.append("gain: %s" % error)
    try:
        jitter = read_row(run, JITTER_ROW)
        corner = worst_corner(jitter)
        plot_eye(run, out, name, corner, jitter[corner])
    except PlotError as error:
        failures.append("eye: %s" % error)
    try:
        plot_wake(run, out, name)
    except PlotError as error:
        failures.append("wake: %s" % error)
    if corner is None:
        print("model eye not drawn: no worst corner was chosen")
    else:
        try:
            plot_model_eye(run, out, name, corner)
        except PlotError as error:
            failures.append("model eye: %s" % error)

    for failure in failures:
        print("not drawn: %s" % failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
