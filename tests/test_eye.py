import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nicla import prbs
from nicla.eye import measure_link, zero_crossings
from nicla.waveform import WaveformError, read_wrdata

CASES = ROOT / "tests" / "cases"
TRAIN = json.loads((CASES / "edge_train.json").read_text())
UNIT = TRAIN["unit_ps"] * 1e-12
START = 10e-9


def edge_offsets(bits, early, late, every):
    """Offset of each transition: late on every n-th one, early otherwise."""
    offsets, count = {}, 0
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            offsets[index] = late if count % every == 0 else early
            count += 1
    return offsets


def edge_train(bits, latency, offsets, amplitude=None, tau=None, step=1e-12):
    amplitude = TRAIN["amplitude_mv"] * 1e-3 / 2 if amplitude is None else amplitude
    tau = TRAIN["edge_tau_ps"] * 1e-12 if tau is None else tau
    end = START + (len(bits) + 6) * UNIT
    time = np.arange(0.0, end, step)
    level = 2.0 * bits[0] - 1.0
    diff = np.full_like(time, level * amplitude)
    for index in range(1, len(bits)):
        change = 2.0 * bits[index] - 2.0 * bits[index - 1]
        if change:
            centre = START + index * UNIT + latency + offsets.get(index, 0.0)
            near = slice(np.searchsorted(time, centre - 30 * tau), np.searchsorted(time, centre + 30 * tau))
            diff[near] += change * amplitude * 0.5 * (1 + np.tanh((time[near] - centre) / tau))
            diff[near.stop:] += change * amplitude
    return time, diff


def pattern():
    return prbs.prbs7() * 3


def measure(time, diff, bits, **options):
    first, last = 127, 3 * 127
    return measure_link(time, diff, bits, START, UNIT, first, last, **options)


@pytest.mark.parametrize("latency_ui", TRAIN["latencies_ui"])
def test_known_jitter(latency_ui):
    bits = pattern()
    offsets = edge_offsets(bits, TRAIN["early_ps"] * 1e-12, TRAIN["late_ps"] * 1e-12, TRAIN["late_every"])
    time, diff = edge_train(bits, latency_ui * UNIT, offsets)
    result = measure(time, diff, bits)
    assert result.errors == 0
    assert result.jitter_ps == pytest.approx(TRAIN["jitter_pp_ps"], abs=0.5)
    assert result.swing_mvpp == pytest.approx(TRAIN["amplitude_mv"], rel=0.02)


def test_no_jitter_reads_near_zero():
    bits = pattern()
    time, diff = edge_train(bits, 0.3 * UNIT, {})
    assert measure(time, diff, bits).jitter_ps < 0.5


@pytest.mark.parametrize("where", ["first", "last"])
def test_worst_edge_in_either_order(where):
    bits = pattern()
    edges = [index for index in range(128, 3 * 127 - 1) if bits[index] != bits[index - 1]]
    outlier = edges[0] if where == "first" else edges[-1]
    time, diff = edge_train(bits, 0.3 * UNIT, {outlier: 15e-12})
    assert measure(time, diff, bits).jitter_ps == pytest.approx(15.0, abs=0.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_early_and_late_edges_both_count(sign):
    bits = pattern()
    edges = [index for index in range(128, 3 * 127 - 1) if bits[index] != bits[index - 1]]
    offsets = {edges[10]: sign * 9e-12, edges[40]: -sign * 3e-12}
    time, diff = edge_train(bits, 0.3 * UNIT, offsets)
    assert measure(time, diff, bits).jitter_ps == pytest.approx(12.0, abs=0.5)


def test_swapped_bits_are_two_errors():
    bits = pattern()
    received = list(bits)
    index = next(i for i in range(200, 300) if bits[i] != bits[i + 1])
    received[index], received[index + 1] = received[index + 1], received[index]
    time, diff = edge_train(received, 0.3 * UNIT, {})
    assert measure(time, diff, bits).errors == 2


def test_inverted_output_fails_most_bits():
    bits = pattern()
    time, diff = edge_train(bits, 0.3 * UNIT, {})
    result = measure(time, -diff, bits)
    assert result.errors >= result.bits // 3


def test_stuck_output_is_all_errors():
    bits = pattern()
    time = np.arange(0.0, START + (len(bits) + 6) * UNIT, 5e-12)
    result = measure(time, np.full_like(time, 0.3), bits)
    assert result.errors == result.bits
    assert np.isnan(result.jitter_ps)


def test_ready_never_high_is_all_errors():
    bits = pattern()
    time, diff = edge_train(bits, 0.3 * UNIT, {})
    result = measure(time, diff, bits, ready=np.zeros_like(time), ready_threshold=0.9)
    assert result.errors == result.bits


def test_ready_late_is_all_errors():
    bits = pattern()
    time, diff = edge_train(bits, 0.3 * UNIT, {})
    ready = np.where(time > START + 200 * UNIT, 1.8, 0.0)
    result = measure(time, diff, bits, ready=ready, ready_threshold=0.9)
    assert result.errors == result.bits


def test_short_waveform_is_refused():
    bits = pattern()
    time, diff = edge_train(bits, 0.3 * UNIT, {})
    keep = time < START + 300 * UNIT
    with pytest.raises(ValueError):
        measure(time[keep], diff[keep], bits)


def test_zero_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([-1.0, 1.0, 3.0, -1.0])
    assert zero_crossings(time, signal) == pytest.approx([0.5, 2.75])


def test_zero_crossing_on_a_sample():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([-1.0, 0.0, 1.0, 2.0])
    assert zero_crossings(time, signal) == pytest.approx([1.0])


def test_reads_good_record():
    wave = read_wrdata(CASES / "wrdata_short.txt", ["dout", "ready"], min_end=9e-9)
    assert len(wave["time"]) == 10
    assert wave["dout"][3] == pytest.approx(0.25)


@pytest.mark.parametrize("name", ["wrdata_truncated.txt", "wrdata_garbled.txt", "no_such_file.txt"])
def test_bad_record_fails(name):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / name, ["dout", "ready"])


def test_record_ending_early_fails():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "wrdata_short.txt", ["dout", "ready"], min_end=20e-9)


def test_missing_column_fails():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "wrdata_short.txt", ["dout", "fast"])


def write_record(path, time, diff, ready):
    with open(path, "w") as out:
        out.write("time dout ready\n")
        for row in zip(time, diff, ready):
            out.write("%.9e %.6e %.4f\n" % row)


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "link_post.py")],
                          capture_output=True, text=True, env=env)


def bench_record(folder, invert=False, cut=None):
    bits = prbs.sent_bits()
    global START
    saved, START = START, prbs.DATA_START
    try:
        time, diff = edge_train(bits, 150e-12, {}, step=2e-12)
    finally:
        START = saved
    keep = time > prbs.DATA_START - 20e-9
    time, diff = time[keep], diff[keep]
    if cut is not None:
        time, diff = time[time < cut], diff[time < cut]
    write_record(folder / "link.dat", time, -diff if invert else diff, np.full_like(time, 1.8))


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_post_scores_clean_record(tmp_path):
    bench_record(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    values = figures(done.stdout)
    assert int(values["errors"]) == 0
    assert float(values["jitter_ps"]) < 1.0


def test_post_counts_inverted_record(tmp_path):
    bench_record(tmp_path, invert=True)
    values = figures(run_post(tmp_path).stdout)
    assert int(values["errors"]) >= 2 * 127 // 3


def test_post_fails_on_truncated_record(tmp_path):
    bench_record(tmp_path, cut=prbs.DATA_START + 200 * prbs.UNIT_INTERVAL)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "errors" not in figures(done.stdout)
