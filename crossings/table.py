"""Collect the crossing runs' row tables into doc/crossings.md."""

import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossings/nic_la.toml")
RUNS = Path("build/crossings")


def crossing_corners():
    return tomllib.loads(CONFIG.read_text())["corner"]


def measured_rows(table):
    rows = []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"{table}: unreadable line: {line}")
        about, limit, worst, unit, where, _, _, status = cells
        # a simulated row with no value is a miss: its run ended without one
        # signoff labels every row of a models configuration "on the schematic",
        # though the chain ran extracted
        status = status.replace(" on the schematic", "")
        rows.append((about, limit, worst or "no value", unit, status))
    return rows


def main(benches, out):
    lines = [
        "# Crossings",
        "",
        "The shortest bench of each block was run once outside CI at the crossings of process, supply,",
        "temperature and passives that the specification's ranges allow and the CI corners leave out.",
        "Slow and cold at 1.62 V is the CI corner ss_cold and is not repeated here.",
        "As in CI, the NIC chain is its layout's extracted netlist and the other blocks are schematics.",
        f"This file is written by `make crossings` (crossings/table.py) from the runs of: {', '.join(benches)}.",
        "",
        "| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    corners = crossing_corners()
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} "
                     f"| {corner.get('res', 'typical')} |")

    missed = []
    for corner in corners:
        rows = []
        for run in (corner["name"], corner["name"] + ".mismatch"):
            table = RUNS / run / "spec" / "table.md"
            if not table.exists():
                sys.exit(f"no run at {corner['name']}: {table} is missing")
            rows += measured_rows(table)
        if not rows:
            sys.exit(f"no row was measured at {corner['name']}")
        lines += ["", f"## {corner['name']}", "", "| Row | Limit | Figure | Unit | Status |", "|---|---|---|---|---|"]
        for about, limit, worst, unit, status in rows:
            lines.append(f"| {about} | {limit} | {worst} | {unit} | {status} |")
            if not status.startswith("met") and "stretch" not in status:
                missed.append(f"{corner['name']}: {about} ({worst} {unit}, {limit})")

    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in missed] or ["No row was missed at any crossing."]
    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[2:], sys.argv[1])
