import itertools
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots
from nicla import prbs
from nicla.eye import measure_link

CASES = ROOT / "tests" / "cases"
UNIT = prbs.UNIT_INTERVAL
EXTRACTED = ".subckt la_chain vdd vss inp inn\nX0 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
SCHEMATIC = ".subckt la_chain vdd vss inp inn\nxin vdd vss inp inn la_stage_in\n.ends\n"


def nrz(bits, start, latency, amplitude=0.45, tau=15e-12, step=2e-12, end=None, late=None):
    """Differential output with tanh edges centred on the bit boundaries, delayed by latency.

    late maps a bit index to the extra delay of the edge that starts it.
    """
    late = late or {}
    end = start + (len(bits) + 6) * UNIT if end is None else end
    time = np.arange(0.0, end, step)
    diff = np.full_like(time, (2.0 * bits[0] - 1.0) * amplitude)
    for index in range(1, len(bits)):
        change = 2.0 * (bits[index] - bits[index - 1])
        if change:
            centre = start + index * UNIT + latency + late.get(index, 0.0)
            near = slice(np.searchsorted(time, centre - 30 * tau), np.searchsorted(time, centre + 30 * tau))
            diff[near] += change * amplitude * 0.5 * (1 + np.tanh((time[near] - centre) / tau))
            diff[near.stop:] += change * amplitude
    return time, diff


def write_columns(path, names, columns):
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in zip(*columns):
            out.write(" ".join("%.9e" % value for value in row) + "\n")


def write_values(folder, lines):
    path = Path(folder) / "spec"
    path.mkdir(parents=True, exist_ok=True)
    (path / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


# gain curves

def test_reads_ac_columns_by_name():
    curve = plots.read_ac(CASES / "plots_ac.dat", ["gain_nonic", "gain"])
    assert len(curve["frequency"]) == 9
    assert curve["frequency"][-1] == pytest.approx(50e9)
    assert curve["gain"][0] == pytest.approx(39.0, abs=1e-6)
    assert curve["gain_nonic"][0] == pytest.approx(30.0, abs=1e-3)


@pytest.mark.parametrize("name", ["plots_ac_short.dat", "plots_ac_truncated.dat", "no_such_file.dat",
                                  "wrdata_short.txt"])
def test_bad_ac_file_fails(name):
    with pytest.raises(plots.PlotError):
        plots.read_ac(CASES / name, ["gain", "gain_nonic"])


def test_ac_file_without_a_column_fails():
    with pytest.raises(plots.PlotError):
        plots.read_ac(CASES / "plots_ac.dat", ["gain", "gain_cm"])


def test_garbled_ac_file_fails(tmp_path):
    lines = (CASES / "plots_ac.dat").read_text().splitlines()
    lines[4] = lines[4].replace("e+01", "e+0x", 1)
    (tmp_path / "ac.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_ac(tmp_path / "ac.dat", ["gain", "gain_nonic"])


@pytest.mark.parametrize("text, source", [(EXTRACTED, "extracted"), (SCHEMATIC, "schematic")])
def test_chain_source(tmp_path, text, source):
    (tmp_path / "cells.spice").write_text("* cells\n" + text)
    assert plots.chain_source(tmp_path) == source


def test_chain_source_without_the_chain_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt la_outbuf a b\n.ends\n")
    with pytest.raises(plots.PlotError):
        plots.chain_source(tmp_path)


# worst corner for the eye

@pytest.mark.parametrize("order", list(itertools.permutations(plots.CORNERS)))
def test_worst_corner_in_any_order(order):
    jitter = {"tt": 1.2, "ss_cold": 2.7, "ss_hot": 2.8, "ff_cold": 1.1}
    assert plots.worst_corner(jitter, list(order)) == "ss_hot"


def test_worst_corner_follows_the_values():
    assert plots.worst_corner({"tt": 1.2, "ss_cold": 2.8, "ss_hot": 2.7, "ff_cold": 1.1}) == "ss_cold"
    assert plots.worst_corner({"tt": 3.0, "ss_cold": 2.8, "ss_hot": 2.7, "ff_cold": 1.1}) == "tt"


def test_worst_corner_needs_every_corner():
    with pytest.raises(plots.PlotError):
        plots.worst_corner({"tt": 1.2, "ss_cold": 2.8, "ss_hot": 2.7})


def test_reads_one_row_at_each_corner(tmp_path):
    write_values(tmp_path, ["jitter_300,ss_hot vin=0.3,9.9,ps,schematic",
                            "jitter_40,tt vin=0.04,1.192,ps,schematic",
                            "jitter_40,ss_hot vin=0.04,2.753,ps,schematic",
                            "swing_40,ss_hot vin=0.04,903.1,mV,schematic"])
    assert plots.read_row(tmp_path, "jitter_40") == {"tt": 1.192, "ss_hot": 2.753}


@pytest.mark.parametrize("line", ["jitter_40,tt vin=0.04,nan,ps,schematic",
                                  "jitter_40,tt vin=0.04,,ps,schematic",
                                  "jitter_40,tt vin=0.04,1.2x,ps,schematic",
                                  "jitter_40"])
def test_unreadable_row_fails(tmp_path, line):
    write_values(tmp_path, ["jitter_40,ss_hot vin=0.04,2.753,ps,schematic", line])
    with pytest.raises(plots.PlotError):
        plots.read_row(tmp_path, "jitter_40")


def test_absent_row_or_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_row(tmp_path, "jitter_40")
    write_values(tmp_path, ["swing_40,ss_hot vin=0.04,903.1,mV,schematic"])
    with pytest.raises(plots.PlotError):
        plots.read_row(tmp_path, "jitter_40")


# eye folding

def test_fold_is_centred_on_each_bit():
    time = np.arange(0.0, 20 * UNIT, 1e-12)
    diff = np.sin(np.pi * time / UNIT)
    centres = (np.arange(2, 10) + 0.5) * UNIT
    phase, traces = plots.fold_eye(time, diff, centres, UNIT)
    middle = np.argmin(np.abs(phase))
    assert phase[0] == pytest.approx(-UNIT) and phase[-1] == pytest.approx(UNIT)
    assert np.abs(traces[:, middle]) == pytest.approx(np.ones(8), abs=1e-4)
    assert np.sign(traces[:, middle]) == pytest.approx(np.where(np.arange(2, 10) % 2, -1.0, 1.0))


@pytest.mark.parametrize("latency", [150e-12, 300e-12, 700e-12])
def test_link_eye_folds_at_the_measured_latency(tmp_path, latency):
    bits = prbs.sent_bits()
    first, last = prbs.measured_range()
    time, diff = nrz(bits, prbs.DATA_START, latency)
    keep = time > prbs.DATA_START - 20e-9
    write_columns(tmp_path / "link.dat", ["time", "dout", "ready"],
                  [time[keep], diff[keep], np.full(np.count_nonzero(keep), 1.8)])
    result, phase, traces = plots.link_eye(tmp_path, 1.8)
    assert result.latency_ps == pytest.approx(latency * 1e12, abs=2)
    sent = np.asarray(bits[first:last], dtype=float) * 2 - 1
    middle = np.argmin(np.abs(phase))
    assert traces[:, middle] == pytest.approx(0.45 * sent, abs=0.01)

    # half a bit either side is the crossing wherever the next bit differs
    edge = np.argmin(np.abs(phase - UNIT / 2))
    changes = np.asarray(bits[first + 1:last]) != np.asarray(bits[first:last - 1])
    assert np.abs(traces[:-1][changes, edge]) == pytest.approx(np.zeros(np.count_nonzero(changes)), abs=0.02)
    assert np.abs(traces[:-1][~changes, edge]) == pytest.approx(np.full(np.count_nonzero(~changes), 0.45), abs=0.01)


def test_link_eye_on_a_short_record_fails(tmp_path):
    bits = prbs.sent_bits()
    time, diff = nrz(bits, prbs.DATA_START, 200e-12, step=5e-12, end=prbs.DATA_START + 300 * UNIT)
    keep = time > prbs.DATA_START - 20e-9
    write_columns(tmp_path / "link.dat", ["time", "dout", "ready"],
                  [time[keep], diff[keep], np.full(np.count_nonzero(keep), 1.8)])
    with pytest.raises(plots.PlotError):
        plots.link_eye(tmp_path, 1.8)


def test_link_eye_with_ready_low_fails(tmp_path):
    bits = prbs.sent_bits()
    time, diff = nrz(bits, prbs.DATA_START, 200e-12, step=5e-12)
    keep = time > prbs.DATA_START - 20e-9
    write_columns(tmp_path / "link.dat", ["time", "dout", "ready"],
                  [time[keep], diff[keep], np.zeros(np.count_nonzero(keep))])
    with pytest.raises(plots.PlotError):
        plots.link_eye(tmp_path, 1.8)


# whole script on a made-up run

def made_up_run(folder):
    spec = folder / "spec"
    for corner in plots.CORNERS:
        ac = spec / "ac" / corner
        ac.mkdir(parents=True)
        (ac / "ac.dat").write_text((CASES / "plots_ac.dat").read_text())
        (ac / "cells.spice").write_text(EXTRACTED)

    bits = prbs.sent_bits()
    first, last = prbs.measured_range()
    link = spec / "link" / "ss_cold_vin_0.04"
    link.mkdir(parents=True)
    edge = next(index for index in range(first + 10, last) if bits[index] != bits[index - 1])
    time, diff = nrz(bits, prbs.DATA_START, 250e-12, step=5e-12, late={edge: 8e-12})
    keep = time > prbs.DATA_START - 20e-9
    write_columns(link / "link.dat", ["time", "dout", "ready"],
                  [time[keep], diff[keep], np.full(np.count_nonzero(keep), 1.62)])
    (link / "cells.spice").write_text(EXTRACTED)
    jitter = measure_link(time[keep], diff[keep], bits, prbs.DATA_START, UNIT, first, last).jitter_ps
    assert jitter == pytest.approx(8.0, abs=0.5)
    write_values(folder, ["jitter_40,tt vin=0.04,1.192,ps,schematic",
                          "jitter_40,ss_cold vin=0.04,%.3f,ps,schematic" % jitter,
                          "jitter_40,ss_hot vin=0.04,2.753,ps,schematic",
                          "jitter_40,ff_cold vin=0.04,1.061,ps,schematic"])

    wake = spec / "wake" / "tt"
    wake.mkdir(parents=True)
    time = np.arange(0.0, 2.6e-6, 1e-9)
    step = lambda at: np.where(time > at, 1.8, 0.0)
    dout_en = np.where(time < 200e-9, 0.3, 0.3 * np.exp(-(time - 200e-9) / 30e-9))
    dout_ramp = np.where(time < 900e-9, 0.3, 0.3 * np.exp(-(time - 900e-9) / 30e-9))
    vdd_ramp = np.clip((time - 50e-9) / 1e-6, 0, 1) * 1.8
    write_columns(wake / "wake.dat",
                  ["time", "dout_en", "ready_en", "ok_en", "dout_ramp", "ready_ramp", "ok_ramp", "vdd_ramp"],
                  [time, dout_en, step(600e-9), step(200e-9), dout_ramp, step(1.4e-6), step(900e-9), vdd_ramp])
    (wake / "cells.spice").write_text(EXTRACTED)


def run_script(run, out):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), str(run), str(out), "made-up run"],
                          capture_output=True, text=True)


def test_script_draws_three_plots_and_says_the_model_eye_is_missing(tmp_path):
    made_up_run(tmp_path / "run")
    result = run_script(tmp_path / "run", tmp_path / "out")
    assert result.returncode == 0, result.stdout + result.stderr
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["eye.png", "gain.png", "wake.png"]
    assert "model eye not drawn" in result.stdout
    assert "ss_cold_vin_0.04" in result.stdout


@pytest.mark.parametrize("damage", ["ac", "link", "wake", "values", "jitter"])
def test_script_fails_on_a_missing_or_cut_file(tmp_path, damage):
    made_up_run(tmp_path / "run")
    spec = tmp_path / "run" / "spec"
    if damage == "ac":
        (spec / "ac" / "ss_hot" / "ac.dat").unlink()
    elif damage == "link":
        path = spec / "link" / "ss_cold_vin_0.04" / "link.dat"
        text = path.read_text()
        path.write_text(text[: len(text) // 2])
    elif damage == "wake":
        path = spec / "wake" / "tt" / "wake.dat"
        text = path.read_text()
        path.write_text(text[: len(text) - 40])
    elif damage == "values":
        (spec / "values.csv").unlink()
    else:
        # a waveform from another run than the table
        text = (spec / "values.csv").read_text()
        (spec / "values.csv").write_text(text.replace("ss_cold vin=0.04,", "ss_cold vin=0.04,1"))
    result = run_script(tmp_path / "run", tmp_path / "out")
    assert result.returncode != 0
    assert "not drawn" in result.stderr


def write_model_eyes(folder, cut=False):
    bits = prbs.sent_bits()
    model = folder / "spec" / "model" / "ss_cold_vin_0.04"
    model.mkdir(parents=True)
    for file, latency in (("eye_transistors.dat", 250e-12), ("eye_model.dat", 254e-12)):
        time, diff = nrz(bits, 0.0, latency, step=5e-12)
        if cut:
            time, diff = time[: time.size // 2], diff[: time.size // 2]
        write_columns(model / file, ["time", "dout"], [time, diff])


def test_model_eye_is_drawn_where_its_files_exist(tmp_path):
    made_up_run(tmp_path / "run")
    write_model_eyes(tmp_path / "run")
    result = run_script(tmp_path / "run", tmp_path / "out")
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "out" / "model_eye.png").exists()
    assert "model eye not drawn" not in result.stdout


def test_cut_model_eye_fails(tmp_path):
    made_up_run(tmp_path / "run")
    write_model_eyes(tmp_path / "run", cut=True)
    result = run_script(tmp_path / "run", tmp_path / "out")
    assert result.returncode != 0
    assert "model eye" in result.stderr
