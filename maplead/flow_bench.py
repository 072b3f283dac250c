# ------------------------------------------------------------------------------
# flow_bench.py : stock OpenROAD flow of test_control and its figures
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "test_control" / "config.mk"
REPORT = ROOT / "flow" / "test_control" / "report.tcl"

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
RULES = ("max_slew", "max_capacitance", "max_fanout", "antenna")
ROUTE_DRC = "detailedroute__route__drc_errors"
FLOW_MINUTES = 20


def read_report(text):
    """{"slack": {corner: {check: ns}}, "rule": {rule: count}} from the flow_report lines of report.tcl."""
    found = {"slack": {}, "rule": {}}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "flow_report":
            continue
        if len(words) == 5 and words[1] == "slack":
            corner, check, value = words[2], words[3], words[4]
            if check not in CHECKS:
                raise ValueError(f"unknown check in '{line.strip()}'")
            try:
                slack = float(value)
            except ValueError:
                raise ValueError(f"slack '{value}' of {corner} {check} is not a number") from None
            if not math.isfinite(slack):
                raise ValueError(f"slack of {corner} {check} is {value}")
            if check in found["slack"].setdefault(corner, {}):
                raise ValueError(f"slack of {corner} {check} is reported twice")
            found["slack"][corner][check] = slack
        elif len(words) == 4 and words[1] == "rule":
            rule, value = words[2], words[3]
            if not value.isdigit():
                raise ValueError(f"count '{value}' of {rule} is not a whole number")
            if rule in found["rule"]:
                raise ValueError(f"count of {rule} is reported twice")
            found["rule"][rule] = int(value)
        else:
            raise ValueError(f"unreadable report line '{line.strip()}'")
    return found


def read_route_drc(path):
    """Routing DRC count from the detailed router's metrics file."""
    try:
        metrics = json.loads(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error.msg}") from None
    value = metrics.get(ROUTE_DRC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ValueError(f"{path} has no count {ROUTE_DRC}")
    return value


def figures(report, route_drc, corners=CORNERS):
    """violations and the worst of setup and hold slack at each corner."""
    if missing := [f"{corner} {check}" for corner in corners for check in CHECKS
                   if check not in report["slack"].get(corner, {})]:
        raise ValueError(f"the report lacks the slack of {', '.join(missing)}")
    if extra := sorted(set(report["slack"]) - set(corners)):
        raise ValueError(f"the report has slack of unknown corners {', '.join(extra)}")
    if missing := [rule for rule in RULES if rule not in report["rule"]]:
        raise ValueError(f"the report lacks the count of {', '.join(missing)}")

    result = {"violations": route_drc + sum(report["rule"][rule] for rule in RULES)}
    for corner in corners:
        result[f"slack_{corner}_ns"] = min(report["slack"][corner][check] for check in CHECKS)
    return result


def run(command, log, minutes):
    """Runs one make step from the project root into log, and fails on a non-zero exit."""
    with open(log, "a") as file:
        file.write(f"$ {' '.join(map(str, command))}\n")
        file.flush()
        try:
            result = subprocess.run(command, cwd=ROOT, stdout=file, stderr=subprocess.STDOUT, timeout=60 * minutes)
        except FileNotFoundError:
            raise ValueError(f"{command[0]} is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise ValueError(f"{' '.join(map(str, command[:4]))} did not finish within {minutes} minutes") from None
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-15:])
        raise ValueError(f"{' '.join(map(str, command[:4]))} exited with {result.returncode}; see {log}\n{tail}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m maplead.flow_bench",
                                     description="Run the stock OpenROAD flow on test_control and print its figures.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES") or len(os.sched_getaffinity(0))),
                        help="flow threads (default $NUM_CORES, else the cores this process may use)")
    options = parser.parse_args(arguments)

    try:
        if not options.dir:
            raise ValueError("SIGNOFF_DIR is not set and no --dir was given")
        if not os.environ.get("FLOW_HOME"):
            raise ValueError("FLOW_HOME is not set")
        folder = Path(options.dir).resolve()
        work = folder / "orfs"
        log = folder / "flow.log"
        folder.mkdir(parents=True, exist_ok=True)
        log.write_text("")

        # Results of an earlier run in the same folder would let make skip steps.
        shutil.rmtree(work, ignore_errors=True)

        make = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
                f"WORK_HOME={work}", f"NUM_CORES={options.cores}"]
        start = time.monotonic()
        run(make, log, FLOW_MINUTES)
        wall = time.monotonic() - start

        report_log = folder / "report.log"
        report_log.write_text("")
        run(make + ["run", f"RUN_SCRIPT={REPORT}", "RUN_LOG_NAME_STEM=7_figures"], report_log, 5)
        report = read_report(report_log.read_text())
        route_drc = read_route_drc(work / "logs" / "sky130hd" / "test_control" / "base" / "5_2_route.json")
        result = figures(report, route_drc)
    except ValueError as error:
        print(f"error: flow_bench: {error}", file=sys.stderr)
        return 1

    rules = ", ".join(f"{rule} {report['rule'][rule]}" for rule in RULES)
    print(f"violations = {result['violations']}   (route DRC {route_drc}, {rules})")
    for corner in CORNERS:
        checks = ", ".join(f"{check} {report['slack'][corner][check]:.4f}" for check in CHECKS)
        print(f"slack_{corner}_ns = {result[f'slack_{corner}_ns']:.4f}   ({checks})")
    print(f"flow wall time {wall:.1f} s on {options.cores} core{'s' if options.cores != 1 else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
