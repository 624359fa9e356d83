"""Writes the results tables of the README and the datasheet from a sign-off run's spec/values.csv.

usage: python3 doc/results.py RUN_FOLDER "what made the run" README.md [doc/datasheet.md]

Each table goes between the two results markers of its document, one for the
2.5 Gb/s range with the specification's rows and one for the 1.25 Gb/s range
with the range switching. Every row of the configuration is listed at every
corner, with the worst mismatch sample where a row has samples, and a row with
no value says so. The datasheet's tables add the least margin to the limit and
the circuit that made each figure.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "nic_la.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
BEGIN = "<!-- results: written by doc/results.py -->"
END = "<!-- end of results -->"


def rows(config):
    """Every [[spec]] of the configuration and its includes, in order."""
    data = tomllib.loads(config.read_text())
    found = []
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows(ROOT / include)
    return found + data.get("spec", [])


# rows that come with the 1.25 Gb/s range and judge neither range alone
RANGE_ROWS = {"trim_monotonic", "trim_step", "trim_span", "rate_change", "rate_change_order",
              "power_down_clocked"}


def low_range(spec):
    """Rows of the 1.25 Gb/s range: every condition at rate 0, or a row of the range switching."""
    rate = spec.get("at", {}).get("rate")
    rates = rate if isinstance(rate, list) else [rate]
    return spec["name"] in RANGE_ROWS or (rate is not None and all(value == 0 for value in rates))


def split(specs):
    high = [spec for spec in specs if not low_range(spec)]
    low = [spec for spec in specs if low_range(spec)]
    return [("2.5 Gb/s range", high), ("1.25 Gb/s range and range switching", low)]


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append("≥ %g" % spec["min"])
    if "max" in spec:
        parts.append("≤ %g" % spec["max"])
    return " ".join(parts) + (" %s" % spec["unit"] if spec.get("unit") else "")


def worse(spec, a, b):
    if a is None:
        return b
    return max(a, b) if "max" in spec else min(a, b)


def read_values(folder):
    """(row, condition, corner) to the list of values, one per mismatch sample."""
    values = {}
    with open(Path(folder) / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split(" ")
            condition = " ".join(part for part in where[1:] if "=" in part)
            key = (record["row"], condition, where[0])
            values.setdefault(key, []).append(float(record["value"]))
    return values


def table(folder, specs):
    values = read_values(folder)
    lines = ["| Row | Condition | Limit | " + " | ".join(CORNERS) + " | Met |",
             "|---|---|---|" + "---|" * (len(CORNERS) + 1)]
    for spec in specs:
        name = spec["name"]
        conditions = sorted({key[1] for key in values if key[0] == name}) or [""]
        for condition in conditions:
            cells = []
            met = True
            for corner in CORNERS:
                figures = values.get((name, condition, corner), [])
                figure = None
                for value in figures:
                    figure = worse(spec, figure, value)
                    met = met and spec.get("min", value) <= value <= spec.get("max", value)
                if len(figures) > 1:
                    cells.append("%.4g (worst of %d samples)" % (figure, len(figures)))
                else:
                    cells.append("%.4g" % figure if figures else "")
            if not any(cells):
                cells = ["not measured"] + [""] * (len(CORNERS) - 1)
                met = False
            cells.append("yes" if met else "no")
            note = " (stretch)" if spec.get("stretch") else ""
            lines.append("| %s%s | %s | %s | %s |" % (name, note, condition, limit(spec), " | ".join(cells)))
    return "\n".join(lines)


# what each bench simulates
SOURCES = {
    "ac": "transistors, chain extracted",
    "ac_cm": "transistors, chain extracted",
    "link": "transistors, chain extracted",
    "link_cm": "transistors, chain extracted",
    "offset": "transistors, chain extracted",
    "offset_data": "transistors, chain extracted",
    "wake": "transistors, chain extracted",
    "power": "transistors, chain extracted",
    "noise": "transistors, chain extracted, .noise estimate",
    "nic": "transistors, chain extracted",
    "loop": "transistors, chain extracted",
    "startup": "transistors, chain extracted",
    "headroom": "transistors, chain extracted",
    "bias_trip": "transistors, la_bias schematic",
    "trim": "transistors, chain extracted",
    "wake_change": "transistors, chain extracted",
    "model": "model against transistors",
    "model_record": "model",
    "model_loop": "model",
    "sequencer": "RTL and gate netlist, Icarus",
    "flow": "routed layout, OpenROAD",
}


def margin(spec, figure):
    if figure is None:
        return None
    if "max" in spec:
        return spec["max"] - figure
    return figure - spec["min"]


def datasheet_table(folder, specs):
    values = read_values(folder)
    lines = ["| Row | Condition | Limit | " + " | ".join(CORNERS) + " | Least margin | Circuit |",
             "|---|---|---|" + "---|" * (len(CORNERS) + 2)]
    for spec in specs:
        name = spec["name"]
        conditions = sorted({key[1] for key in values if key[0] == name}) or [""]
        for condition in conditions:
            cells = []
            least = None
            for corner in CORNERS:
                figures = values.get((name, condition, corner), [])
                figure = None
                for value in figures:
                    figure = worse(spec, figure, value)
                cells.append("%.4g" % figure if figure is not None else "")
                if figure is not None and (least is None or margin(spec, figure) < least):
                    least = margin(spec, figure)
            note = " (stretch)" if spec.get("stretch") else ""
            source = SOURCES.get(spec["figure"].split(".")[0], "")
            spare = "not measured" if least is None else "%.4g" % least
            lines.append("| %s%s | %s | %s | %s | %s | %s |" % (
                name, note, condition, limit(spec), " | ".join(cells), spare, source))
    return "\n".join(lines)


def bench_times(folder):
    """Bench to (runs, seconds summed, longest run), from each run folder's file times.

    A run starts when signoff writes its run.log.cmd (command.log.cmd for a
    command bench) and ends at the last file written in its folder, so a run's
    time is its wall time.
    """
    times = {}
    for bench in sorted(Path(folder, "spec").iterdir()):
        if not bench.is_dir():
            continue
        for run in sorted(bench.iterdir()):
            if not run.is_dir():
                continue
            starts = [run / name for name in ("run.log.cmd", "command.log.cmd") if (run / name).is_file()]
            if len(starts) != 1:
                raise ValueError("%s has %d command files, expected one" % (run, len(starts)))
            start = starts[0]
            end = max(item.stat().st_mtime for item in run.rglob("*") if item.is_file())
            seconds = end - start.stat().st_mtime
            runs, total, longest = times.get(bench.name, (0, 0.0, 0.0))
            times[bench.name] = (runs + 1, total + seconds, max(longest, seconds))
    if not times:
        raise ValueError("%s holds no bench runs" % folder)
    return times


def times_table(folder):
    lines = ["| Bench | Runs | Summed run time (s) | Longest run (s) |", "|---|---|---|---|"]
    for bench, (runs, total, longest) in sorted(bench_times(folder).items(), key=lambda item: -item[1][1]):
        lines.append("| %s | %d | %.0f | %.0f |" % (bench, runs, total, longest))
    return "\n".join(lines)


def write_between_markers(path, body):
    text = Path(path).read_text()
    if BEGIN not in text or END not in text:
        print("%s has no results markers" % path)
        return False
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    Path(path).write_text(pattern.sub(lambda _: body + END, text))
    return True


def main():
    if len(sys.argv) not in (4, 5):
        print(__doc__)
        return 2
    folder, source, readme = sys.argv[1:4]
    tables = "\n\n".join("%s:\n\n%s" % (title, table(folder, specs)) for title, specs in split(rows(CONFIG)))
    body = "%s\n\n%s\n\n%s\n\nRun time of each bench in that run, from its run folders' file times:\n\n%s\n" % (
        BEGIN, source, tables, times_table(folder))
    if not write_between_markers(readme, body):
        return 1
    if len(sys.argv) == 5:
        tables = "\n\n".join("%s:\n\n%s" % (title, datasheet_table(folder, specs))
                               for title, specs in split(rows(CONFIG)))
        body = "%s\n\n%s\n\n%s\n" % (BEGIN, source, tables)
        if not write_between_markers(sys.argv[4], body):
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
