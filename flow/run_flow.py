#!/usr/bin/env python3
"""Take la_seq through the stock OpenROAD flow and write its whole routed netlist."""

import hashlib
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "orfs" / "config.mk"
INPUTS = ("rtl/la_seq.sv", "flow/orfs/config.mk", "flow/orfs/constraint.sdc")
RUN = "sky130hd/la_seq/base"
RECORD = "run.json"
NETLIST = "la_seq.v"

# OpenROAD's own 6_final.v leaves out the cells that have no logic, so the
# netlist for the transistor benches is written again from the final database
WRITE_NETLIST = """read_db {odb}
write_verilog {netlist}
"""


class StaleRun(Exception):
    pass


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def results(work):
    return Path(work) / "orfs" / "results" / RUN


def check_current(work):
    """The run in work, refused if it is missing, unfinished or made from other inputs."""
    record_path = Path(work) / RECORD
    if not record_path.is_file():
        raise StaleRun(f"no flow run in {work}; make flow writes it")
    try:
        record = json.loads(record_path.read_text())
        made = record["inputs"]
    except (ValueError, KeyError, TypeError):
        made = None
    if not isinstance(made, dict):
        raise StaleRun(f"{record_path} is not a flow record")
    finished = record_path.stat().st_mtime
    for name in INPUTS:
        path = ROOT / name
        if path.stat().st_mtime > finished:
            raise StaleRun(f"{name} is newer than the flow run in {work}")
        if made.get(name) != digest(path):
            raise StaleRun(f"{name} has changed since the flow run in {work}")
    for path in (results(work) / "6_final.odb", Path(work) / NETLIST):
        if not path.is_file():
            raise StaleRun(f"the flow run in {work} has no {path.name}")
    return record


def run(command, log):
    with open(log, "w") as stream:
        status = subprocess.run([str(part) for part in command], stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(True)[-30:])
        sys.exit(f"run_flow: {command[0]} exited with {status}, see {log}\n{tail}")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: run_flow.py WORK")
    work = Path(sys.argv[1]).resolve()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            sys.exit(f"run_flow: {name} is not set")

    # the record goes first, so that a failed run leaves none
    home = work / "orfs"
    (work / RECORD).unlink(missing_ok=True)
    (work / NETLIST).unlink(missing_ok=True)
    shutil.rmtree(home, ignore_errors=True)
    home.mkdir(parents=True)
    inputs = {name: digest(ROOT / name) for name in INPUTS}

    start = time.monotonic()
    run(["make", "-j1", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={home}", "NUM_CORES=1"], work / "flow.log")

    script = work / "write_netlist.tcl"
    script.write_text(WRITE_NETLIST.format(odb=results(work) / "6_final.odb", netlist=work / NETLIST))
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", script],
        work / "write_netlist.log")
    seconds = time.monotonic() - start

    (work / RECORD).write_text(json.dumps({"inputs": inputs, "seconds": round(seconds)}, indent=1) + "\n")
    print(f"flow run took {seconds:.0f} s")


if __name__ == "__main__":
    main()
