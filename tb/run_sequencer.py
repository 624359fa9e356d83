#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

from run_flow import NETLIST, StaleRun, check_current

FLOW_RUN = ROOT / "build" / "flow"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = CELLS / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = (CELLS / "verilog/primitives.v", CELLS / "verilog/sky130_fd_sc_hd.v")

SEEDS = (1, 2, 3, 4)
CYCLES = 20000
RESET_CASES = 9

# The kit's timing views give every path zero delay, so flops feeding flops
# would race. The functional views need UNIT_DELAY, and 1 ns per flop is far
# inside the 20 ns clock. The RTL instantiates the clock gate and the setting
# registers from the kit, so it runs on the same views.
CELL_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")

RANDOM_FIELDS = ("seed", "cycles", "failures", "unknown", "glitches_low", "glitches_high",
                 "spanning", "ready_cycles", "en_drops_at_ready", "bias_drops_at_ready",
                 "rate_changes_at_ready", "trim_changes_at_ready", "changes_in_settle",
                 "changes_en_low", "changes_near_en_rise")
RANDOM_COVERAGE = ("glitches_low", "glitches_high", "spanning", "ready_cycles",
                   "en_drops_at_ready", "bias_drops_at_ready", "rate_changes_at_ready",
                   "trim_changes_at_ready", "changes_in_settle", "changes_en_low",
                   "changes_near_en_rise")
RESET_FIELDS = ("cases", "checks", "failures", "unknown", "released", "changes", "restarts")


class BenchError(Exception):
    pass


def parse_result(text, bench, fields):
    lines = [line for line in text.splitlines() if line.startswith("result ")]
    if len(lines) != 1:
        raise BenchError(f"{bench} bench: {len(lines)} result lines, expected one")

    values = {}
    for item in lines[0].split()[1:]:
        key, sep, value = item.partition("=")
        if not sep or key in values:
            raise BenchError(f"{bench} bench: garbled result item {item!r}")
        values[key] = value
    if values.pop("bench", None) != bench:
        raise BenchError(f"{bench} bench: result line of another bench")
    if set(values) != set(fields):
        raise BenchError(f"{bench} bench: result fields {sorted(values)}, expected {sorted(fields)}")

    result = {}
    for field in fields:
        try:
            result[field] = int(values[field])
        except ValueError:
            raise BenchError(f"{bench} bench: {field} is {values[field]!r}") from None
    if not 0 <= result["unknown"] <= result["failures"]:
        raise BenchError(f"{bench} bench: {result['unknown']} unknown of {result['failures']} failures")
    return result


def read_random(text, seed, cycles):
    result = parse_result(text, "random", RANDOM_FIELDS)
    if result["seed"] != seed or result["cycles"] != cycles:
        raise BenchError(f"random bench: ran seed {result['seed']} for {result['cycles']} clocks, "
                         f"asked for seed {seed} for {cycles}")
    missing = [field for field in RANDOM_COVERAGE if result[field] <= 0]
    if missing:
        raise BenchError(f"random bench, seed {seed}: no {', '.join(missing)}")
    return result


def read_reset(text, cases):
    result = parse_result(text, "reset", RESET_FIELDS)
    if result["cases"] != cases or result["checks"] <= 0:
        raise BenchError(f"reset bench: {result['cases']} cases and {result['checks']} checks")
    if result["released"] != cases:
        raise BenchError(f"reset bench: the model reached ready in {result['released']} of {cases} cases")
    if result["changes"] <= 0 or result["restarts"] <= 0:
        raise BenchError(f"reset bench: {result['changes']} setting changes and {result['restarts']} restarts")
    return result


def run(command, log, cwd=ROOT):
    try:
        done = subprocess.run([str(part) for part in command], cwd=cwd,
                              capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-10:])
        raise BenchError(f"{command[0]} exited {done.returncode}, see {log}\n{tail}")
    return done.stdout


def synthesise(out):
    folder = out / "seq"
    folder.mkdir(parents=True, exist_ok=True)
    if not LIBERTY.is_file():
        raise BenchError(f"no Liberty at {LIBERTY}")
    for source in (LIBERTY, ROOT / "rtl/la_seq.sv"):
        link = folder / source.name
        link.unlink(missing_ok=True)
        link.symlink_to(source)

    netlist = folder / "la_seq.v"
    netlist.unlink(missing_ok=True)
    run(["yosys", "-q", "-l", "yosys.log", "-s", ROOT / "flow/la_seq.ys"], folder / "yosys.out", cwd=folder)
    if not netlist.is_file():
        raise BenchError(f"yosys wrote no {netlist}")
    return netlist


def routed():
    """The whole routed netlist of the build-time flow, which the transistor benches simulate."""
    try:
        check_current(FLOW_RUN)
    except StaleRun as error:
        return None, str(error)
    return FLOW_RUN / NETLIST, None


def compile_bench(out, name, top, sources, defines=()):
    image = out / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-s", top, "-o", image, *sources], out / f"{name}.compile.log")
    return image


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set")
    out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    out.mkdir(parents=True, exist_ok=True)

    model = ROOT / "tb/la_seq_model.sv"
    random_bench = ROOT / "tb/la_seq_bench.sv"
    reset_bench = ROOT / "tb/la_seq_reset_bench.sv"
    designs = [
        ("rtl", ROOT / "rtl/la_seq.sv"),
        ("gates", synthesise(out)),
    ]

    # a routed netlist that is missing or older than the RTL is one failure
    total = 0
    netlist, problem = routed()
    if netlist is None:
        total += 1
        print(f"routed: not run, {problem}")
    else:
        designs.append(("routed", netlist))

    for design, source in designs:
        sources = [source, *CELL_MODELS]
        image = compile_bench(out, f"{design}_random", "la_seq_bench",
                              [random_bench, model, *sources], CELL_DEFINES)
        for seed in SEEDS:
            text = run(["vvp", "-n", image, f"+seed={seed}", f"+cycles={CYCLES}"],
                       out / f"{design}_random_{seed}.log")
            result = read_random(text, seed, CYCLES)
            total += result["failures"]
            print(f"{design} random seed {seed}: {CYCLES} clocks, "
                  f"{result['failures']} failures ({result['unknown']} unknown)")

        image = compile_bench(out, f"{design}_reset", "la_seq_reset_bench",
                              [reset_bench, model, *sources], CELL_DEFINES)
        text = run(["vvp", "-n", image], out / f"{design}_reset.log")
        result = read_reset(text, RESET_CASES)
        total += result["failures"]
        print(f"{design} reset: {result['cases']} ramps, {result['checks']} checks, "
              f"{result['failures']} failures ({result['unknown']} unknown), "
              f"{result['changes']} setting changes, {result['restarts']} restarts")

    print(f"failures = {total}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"sequencer bench: {error}", file=sys.stderr)
        sys.exit(1)
