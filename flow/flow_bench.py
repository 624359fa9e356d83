#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from run_flow import RUN, StaleRun, check_current, results

ROOT = Path(__file__).resolve().parents[1]
SDC = ROOT / "flow" / "orfs" / "constraint.sdc"

# the build-time run that the transistor benches simulate
FLOW_RUN = ROOT / "build" / "flow"

# every clock buffer hangs below the gate, so with en low nothing switches
CLOCK_GATE_PIN = "clock_gate/CLK"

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

# The inputs en, bias_ok, rate and trim have no input delay on purpose, so that one check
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
foreach pin [get_pins -of_objects [get_nets clk]] {{
    puts "clock port load [get_full_name $pin]"
}}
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
    loads = re.findall(r"^clock port load (\S+)$", text, re.M)
    if not loads:
        raise ReportError("no load found on the clock port")
    return {
        "setup": float(only_match(rf"worst slack max ({NUMBER})", text, "setup slack")),
        "hold": float(only_match(rf"worst slack min ({NUMBER})", text, "hold slack")),
        "electrical": sum(int(only_match(rf"max {kind} violation count (\d+)", text, kind))
                          for kind in ("slew", "fanout", "cap")),
        "clock_loads": loads,
    }


def cells_above_gate(loads):
    """Clock port loads other than the gate, and one more if the gate is not among them."""
    return sum(pin != CLOCK_GATE_PIN for pin in loads) + (CLOCK_GATE_PIN not in loads)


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


def time_corner(work, liberty):
    routed = results(FLOW_RUN)
    script = work / f"sta_{Path(liberty).stem}.tcl"
    log = script.with_suffix(".log")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    script.write_text(SESSION.format(liberty=kit / liberty, odb=routed / "6_final.odb", sdc=SDC,
                                     spef=routed / "6_final.spef"))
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
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    work.mkdir(parents=True, exist_ok=True)

    try:
        record = check_current(FLOW_RUN)
    except StaleRun as error:
        fail(str(error))
    print(f"flow run of {FLOW_RUN} took {record.get('seconds', '?')} s at build time")

    logs = FLOW_RUN / "orfs" / "logs" / RUN
    try:
        route = read_metrics((logs / "5_2_route.json").read_text(), ROUTE_METRICS)
        finish = read_metrics((logs / "6_report.json").read_text(), FINISH_METRICS)
        slack = {}
        electrical = 0
        above_gate = 0
        for corner, files in LIBERTY.items():
            sessions = []
            for liberty in files:
                session = time_corner(work, liberty)
                print(f"{Path(liberty).stem}: setup {session['setup']} ns, hold {session['hold']} ns, "
                      f"slew, fanout and cap violations {session['electrical']}")
                sessions.append(session)
                electrical += session["electrical"]
                above_gate = max(above_gate, cells_above_gate(session["clock_loads"]))
            slack[corner] = worst_slack(sessions)
    except (OSError, ReportError) as error:
        fail(str(error))

    print("violations: route drc {}, antenna nets {}, flow slew, cap and fanout {}, "
          "timing sessions {}, clock cells above the gate {}".format(
              *route.values(), sum(finish.values()), electrical, above_gate))
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"violations = {sum(route.values()) + sum(finish.values()) + electrical + above_gate}")


if __name__ == "__main__":
    main()
