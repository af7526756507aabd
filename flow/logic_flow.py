#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORES = 2
DERATE = 0.05
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
SETUP_MARKS = ("check_setup begin", "check_setup end")
DONE_MARK = "timing read done"


class FlowError(Exception):
    pass


# reading the flow's results

def read_route_violations(path):
    """Detailed-routing DRC errors plus antenna violations, from the route step's metrics."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no routing metrics at {path}")
    try:
        metrics = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise FlowError(f"unreadable routing metrics {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"routing metrics {path} hold no table")
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"routing metrics {path} lack a count for {key}")
        total += value
    return total


def read_worst_slack(text):
    """Worst of setup and hold slack in ns from an OpenSTA log of report_worst_slack."""
    if DONE_MARK not in text:
        raise FlowError("the timing session stopped before its reports")
    begin, end = (text.find(mark) for mark in SETUP_MARKS)
    if begin < 0 or end < begin:
        raise FlowError("no constraint check in the timing log")
    findings = text[begin + len(SETUP_MARKS[0]):end].strip()
    if findings:
        raise FlowError("the constraints leave paths unchecked: " + " ".join(findings.split()[:12]))
    found = {}
    for side, value in SLACK_LINE.findall(text):
        if side in found:
            raise FlowError(f"two worst {side} slacks in one timing log")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"worst {side} slack is not a number: {value}") from None
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"worst {side} slack {value} means no constrained path")
        found[side] = number
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"no worst {side} slack in the timing log")
    return min(found.values())


# running the flow

def flow_environment():
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    # yosys-abc can hang when TMPDIR is long and there is no terminal
    environment["TMPDIR"] = "/tmp"
    return environment


def flow_make(flow_home, work, targets, log):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "FLOW_VARIANT=base", f"NUM_CORES={CORES}", *targets]
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=flow_environment())
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-25:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"make {' '.join(targets)} failed (exit {result.returncode}), log {log}")


def flow_variables(flow_home, work, names):
    log = work / "variables.log"
    flow_make(flow_home, work, [f"print-{name}" for name in names], log)
    values = {}
    for line in log.read_text().splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not define {', '.join(missing)}")
    return values


def corner_slack(work, corner, libraries, odb, spef):
    script = work / f"timing_{corner}.tcl"
    log = work / f"timing_{corner}.log"
    lines = [f"read_liberty {{{library}}}" for library in libraries]
    lines += [
        f"read_db {{{odb}}}",
        f"read_sdc {{{SDC}}}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {{{spef}}}",
    ]
    for kind in ("-cell_delay", "-net_delay"):
        lines.append(f"set_timing_derate -early {1 - DERATE} {kind}")
        lines.append(f"set_timing_derate -late {1 + DERATE} {kind}")
    lines += [
        "report_checks -path_delay max -format full_clock_expanded -digits 3",
        "report_checks -path_delay min -format full_clock_expanded -digits 3",
        f'puts "{SETUP_MARKS[0]}"',
        "check_setup -verbose",
        f'puts "{SETUP_MARKS[1]}"',
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        f'puts "{DONE_MARK}"',
    ]
    script.write_text("\n".join(lines) + "\n")
    with open(log, "w") as handle:
        command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, cwd=work)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner failed (exit {result.returncode}), log {log}")
    try:
        return read_worst_slack(text)
    except FlowError as error:
        raise FlowError(f"{corner} corner: {error}, log {log}") from None


def run():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the path")

    # the whole run lands here, started afresh
    base = os.environ.get("SIGNOFF_DIR")
    work = Path(base, "orfs") if base else ROOT / "build" / "flow"
    work = work.resolve()
    if work.is_relative_to(Path(flow_home).resolve()):
        raise FlowError(f"work folder {work} lies inside the flow")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    variables = flow_variables(flow_home, work, ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES",
                                                 "RESULTS_DIR", "LOG_DIR"])
    if sorted(variables["CORNERS"]) != ["fast", "slow"]:
        raise FlowError(f"the flow's corners are {variables['CORNERS']}, not slow and fast")
    flow_make(flow_home, work, ["finish"], work / "flow.log")

    results = Path(variables["RESULTS_DIR"][0]).resolve()
    logs = Path(variables["LOG_DIR"][0]).resolve()
    if not (results.is_relative_to(work) and logs.is_relative_to(work)):
        raise FlowError(f"the flow wrote its results outside {work}")
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    violations = read_route_violations(logs / "5_2_route.json")
    slack = {}
    for corner in ("slow", "fast"):
        slack[corner] = corner_slack(work, corner, variables[f"{corner.upper()}_LIB_FILES"], odb, spef)

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")


def main():
    try:
        run()
    except FlowError as error:
        sys.stderr.write(f"logic_flow: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
