# ------------------------------------------------------------------------------
# logic_bench.py : Icarus run and figures of the test control bench
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic" / "test_control_tb.sv"
RTL = ROOT / "rtl" / "test_control.sv"

OUTPUTS = 23
VECTORS = 512
RESET_VECTORS = 6561
KEYS = ("vectors", "checks", "failures", "reset_vectors", "reset_checks", "reset_unknowns", "reset_wrong")


def read_summary(text):
    """Counts of the bench's summary line, checked against each other and the log's detail lines."""
    lines = [line for line in text.splitlines() if line.startswith("logic_summary")]
    if len(lines) != 1:
        raise ValueError(f"expected one logic_summary line, found {len(lines)}")

    counts = {}
    for word in lines[0].split()[1:]:
        key, equals, value = word.partition("=")
        if not equals or not re.fullmatch(r"\d+", value):
            raise ValueError(f"summary field '{word}' is not NAME=COUNT")
        if key in counts:
            raise ValueError(f"summary field {key} is repeated")
        counts[key] = int(value)
    if set(counts) != set(KEYS):
        raise ValueError(f"summary fields are {' '.join(sorted(counts))}, expected {' '.join(sorted(KEYS))}")

    if counts["vectors"] != VECTORS or counts["checks"] != VECTORS * OUTPUTS:
        raise ValueError(f"bench checked {counts['vectors']} vectors and {counts['checks']} outputs,"
                         f" expected {VECTORS} and {VECTORS * OUTPUTS}")
    if counts["reset_vectors"] != RESET_VECTORS or counts["reset_checks"] != RESET_VECTORS * OUTPUTS:
        raise ValueError(f"reset test checked {counts['reset_vectors']} vectors and {counts['reset_checks']} outputs,"
                         f" expected {RESET_VECTORS} and {RESET_VECTORS * OUTPUTS}")
    if counts["failures"] > counts["checks"]:
        raise ValueError(f"{counts['failures']} failures in {counts['checks']} checks")
    if counts["reset_unknowns"] + counts["reset_wrong"] > counts["reset_checks"]:
        raise ValueError(f"{counts['reset_unknowns'] + counts['reset_wrong']} reset failures"
                         f" in {counts['reset_checks']} checks")

    details = {
        "failures": sum(line.startswith("mismatch ") for line in text.splitlines()),
        "reset_unknowns": sum(line.startswith("reset unknown ") for line in text.splitlines()),
        "reset_wrong": sum(line.startswith("reset wrong ") for line in text.splitlines()),
    }
    for key, found in details.items():
        if found != counts[key]:
            raise ValueError(f"summary gives {key}={counts[key]} but the log has {found} such lines")
    return counts


def run(command, log):
    """Runs one tool, appends its output to log, and fails on a non-zero exit."""
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise ValueError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ValueError(f"{command[0]} did not finish within 300 s") from None
    with open(log, "a") as file:
        file.write(f"$ {' '.join(map(str, command))}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise ValueError(f"{command[0]} exited with {result.returncode}; see {log}")
    return result.stdout


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m maplead.logic_bench",
                                     description="Run the test control bench in Icarus and print its figures.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default=str(RTL), help="design under test (default rtl/test_control.sv)")
    options = parser.parse_args(arguments)

    try:
        if not options.dir:
            raise ValueError("SIGNOFF_DIR is not set and no --dir was given")
        folder = Path(options.dir)
        folder.mkdir(parents=True, exist_ok=True)
        log = folder / "logic.log"
        log.write_text("")
        image = folder / "test_control_tb.vvp"
        image.unlink(missing_ok=True)

        run(["iverilog", "-g2012", "-o", str(image), str(BENCH), options.rtl], log)
        counts = read_summary(run(["vvp", "-n", str(image)], log))
    except ValueError as error:
        print(f"error: logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {counts['failures']}   ({counts['checks']} outputs over {counts['vectors']} vectors)")
    print(f"reset_unknowns = {counts['reset_unknowns'] + counts['reset_wrong']}"
          f"   ({counts['reset_unknowns']} x or z, {counts['reset_wrong']} at the wrong level,"
          f" {counts['reset_checks']} outputs over {counts['reset_vectors']} vectors)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
