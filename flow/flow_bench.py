#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "orfs" / "config.mk"
SDC = ROOT / "flow" / "orfs" / "constraint.sdc"
RUN = "sky130hd/la_seq/base"

# Each corner is timed at both ends of the temperature range. At 1.60 V the
# slow cells are slower cold, and at 1.95 V the fast registers are quickest
# cold while most fast gates are quickest hot. The first of each pair is the
# one that the flow repairs (config.mk).
LIBERTY = {
    "slow": ["sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib"],
    "fast": ["sky130_fd_sc_hd__ff_n40C_1v95.lib", "sky130_fd_sc_hd__ff_100C_1v95.lib"],
}

ROUTE_METRICS = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
FINISH_METRICS = ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                  "finish__timing__drv__max_fanout"]

# The inputs en and bias_ok have no input delay on purpose, so that one check
# of check_setup is left out. The violation counts crash OpenSTA unless
# report_check_types has run first.
SESSION = """read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
"""

NUMBER = r"-?\d+(?:\.\d+)?"


class ReportError(Exception):
    pass


def only_match(pattern, text, what):
    found = re.findall(rf"^{pattern}$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def read_session(text):
    check = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if check is None:
        raise ReportError("check_setup output not found")
    if check.group(1).strip():
        raise ReportError("check_setup: " + check.group(1).strip().splitlines()[0])
    return {
        "setup": float(only_match(rf"worst slack max ({NUMBER})", text, "setup slack")),
        "hold": float(only_match(rf"worst slack min ({NUMBER})", text, "hold slack")),
        "electrical": sum(int(only_match(rf"max {kind} violation count (\d+)", text, kind))
                          for kind in ("slew", "fanout", "cap")),
    }


def worst_slack(sessions):
    if not sessions:
        raise ReportError("no timing session")
    return min(min(session["setup"], session["hold"]) for session in sessions)


def read_metrics(text, keys):
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise ReportError(f"metrics: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError("metrics: not an object")
    counts = {}
    for key in keys:
        value = metrics.get(key)
        if type(value) is not int or value < 0:
            raise ReportError(f"metrics: {key} is {value!r}")
        counts[key] = value
    return counts


def fail(message, log=None):
    print(f"flow_bench: {message}", file=sys.stderr)
    if log is not None and log.exists():
        print("".join(log.read_text(errors="replace").splitlines(True)[-30:]), file=sys.stderr)
    sys.exit(1)


def run_flow(work):
    home = work / "orfs"
    shutil.rmtree(home, ignore_errors=True)
    home.mkdir(parents=True)
    log = work / "flow.log"
    command = ["make", "-j1", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={home.resolve()}", "NUM_CORES=1"]
    start = time.monotonic()
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        fail(f"flow exited with {status}", log)
    print(f"flow run took {time.monotonic() - start:.0f} s")
    return home


def time_corner(home, work, liberty):
    results = home / "results" / RUN
    script = work / f"sta_{Path(liberty).stem}.tcl"
    log = script.with_suffix(".log")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    script.write_text(SESSION.format(liberty=kit / liberty, odb=results / "6_final.odb", sdc=SDC,
                                     spef=results / "6_final.spef"))
    with open(log, "w") as stream:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                 str(script)], stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        fail(f"timing with {liberty} exited with {status}", log)
    return read_session(log.read_text())


def main():
    work = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(work) or str(work) == ".":
        fail("give a run folder or set SIGNOFF_DIR")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    work.mkdir(parents=True, exist_ok=True)

    home = run_flow(work)

    try:
        route = read_metrics((home / "logs" / RUN / "5_2_route.json").read_text(), ROUTE_METRICS)
        finish = read_metrics((home / "logs" / RUN / "6_report.json").read_text(), FINISH_METRICS)
        slack = {}
        electrical = 0
        for corner, files in LIBERTY.items():
            sessions = []
            for liberty in files:
                session = time_corner(home, work, liberty)
                print(f"{Path(liberty).stem}: setup {session['setup']} ns, hold {session['hold']} ns, "
                      f"slew, fanout and cap violations {session['electrical']}")
                sessions.append(session)
                electrical += session["electrical"]
            slack[corner] = worst_slack(sessions)
    except (OSError, ReportError) as error:
        fail(str(error))

    print("violations: route drc {}, antenna nets {}, flow slew, cap and fanout {}, "
          "timing sessions {}".format(*route.values(), sum(finish.values()), electrical))
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"violations = {sum(route.values()) + sum(finish.values()) + electrical}")


if __name__ == "__main__":
    main()
