#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py : short benches at the crossings of the ranges
# ------------------------------------------------------------------------------
"""Writes build/crossings/crossings.toml, the sign-off configuration with the
crossing corners added, runs the short benches there with `signoff sim`, and
prints the worst figure of each row at each crossing."""

import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "maplead.toml"
FOLDER = ROOT / "build" / "crossings"

# name, process, vdd, temp, passives
CROSSINGS = [
    ("ss_hot_low",     "ss", 1.62, 70, "typ"),
    ("ff_hot_low",     "ff", 1.62, 70, "low"),
    ("fs_hot_low",     "fs", 1.62, 70, "low"),
    ("sf_hot_low",     "sf", 1.62, 70, "typ"),
    ("sf_cold_low",    "sf", 1.62, 0,  "typ"),
    ("fs_cold_low",    "fs", 1.62, 0,  "typ"),
    ("ss_cold_lowrc",  "ss", 1.62, 0,  "low"),
    ("ff_hot_highrc",  "ff", 1.98, 70, "high"),
]
BENCHES = ["ac", "thd", "stab", "startup", "margin", "testmode", "noise"]


def corner_text(name, process, vdd, temp, passives):
    lines = ["", "[[corner]]", f'name    = "{name}"', f'process = "{process}"', f"vdd     = {vdd}", f"temp    = {temp}"]
    if passives != "typ":
        lines += [f'res     = "{passives}"', f'cap     = "{passives}"']
    return "\n".join(lines) + "\n"


def write_config():
    text = CONFIG.read_text()
    anchor = 'include = "signoff/maplead.limits.toml"\n'
    if anchor not in text:
        sys.exit(f"crossings: {CONFIG} has no line {anchor.strip()!r}")
    corners = "".join(corner_text(*crossing) for crossing in CROSSINGS)
    FOLDER.mkdir(parents=True, exist_ok=True)
    target = FOLDER / "crossings.toml"
    target.write_text(text.replace(anchor, anchor + corners, 1))
    return target


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the short benches at the crossings.")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(arguments)

    config = write_config()
    out = FOLDER / "run"
    names = ",".join(crossing[0] for crossing in CROSSINGS)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *BENCHES, "--corner", names, "-j", str(options.jobs), "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (FOLDER / "sim.log").write_text(done.stdout + done.stderr)
    values = out / "spec" / "values.csv"
    if done.returncode != 0 or not values.is_file():
        sys.exit(f"crossings: signoff sim failed (exit {done.returncode}); see {FOLDER / 'sim.log'}")

    rows = {}
    for record in csv.DictReader(values.open()):
        corner = record["where"].split()[0]
        rows.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    print("| row | " + " | ".join(crossing[0] for crossing in CROSSINGS) + " |")
    print("| --- " * (len(CROSSINGS) + 1) + "|")
    for row, corners in rows.items():
        cells = []
        for crossing in CROSSINGS:
            found = corners.get(crossing[0])
            cells.append("" if not found else " / ".join(f"{value:.4g}" for value in sorted(set(found))))
        print(f"| {row} | " + " | ".join(cells) + " |")
    verdicts = [line for line in done.stdout.splitlines() if line.startswith("row ")]
    print("\n".join(verdicts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
