#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# figures.py : datasheet table of every row at three corners
# ------------------------------------------------------------------------------
"""Writes the electrical characteristics table of the datasheet from the run
folders of one `signoff run` of each configuration (build/signoff/NAME)."""

import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")

# Where a bench's figure comes from, beside the netlist column of values.csv
SOURCES = {"model": "model", "logic": "RTL", "flow": "routed"}

# benches with no corners, whose one run signoff files under tt
ONE_RUN = ("logic", "flow")
# Every bench simulates the core extracted and the other cells from their
# schematics, and signoff names such a run after its schematic.
EXTRACTED = "extracted core"


class FiguresError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration and run
# ------------------------------------------------------------------------------

def read_rows(config):
    """{row: spec entry} of a configuration, the rows of its included files first."""
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FiguresError(f"{path}: {error}") from None
    rows = {}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        rows.update(read_rows(ROOT / name))
    for entry in data.get("spec", []):
        rows[entry["name"]] = entry
    if not rows:
        raise FiguresError(f"{config} holds no [[spec]] row")
    return rows


def read_run(folder):
    """(report, [(row, where, value, unit, netlist)]) of one run folder."""
    folder = Path(folder)
    try:
        report = json.loads((folder / "report.json").read_text())
        with open(folder / "spec" / "values.csv", newline="") as handle:
            records = list(csv.DictReader(handle))
    except (OSError, json.JSONDecodeError) as error:
        raise FiguresError(f"{folder}: {error}") from None
    values = []
    for record in records:
        try:
            values.append((record["row"], record["where"], float(record["value"]), record["unit"], record["netlist"]))
        except (KeyError, TypeError, ValueError):
            raise FiguresError(f"{folder}/spec/values.csv: unreadable line {record}") from None
    if not values:
        raise FiguresError(f"{folder}/spec/values.csv holds no figure")
    return report, values


def statuses(report):
    """{row: status} from the report's spec items, and for stretch rows from
    its notes, which signoff writes as "stretch row NAME, met ..." or "missed"."""
    try:
        spec = report["checks"]["spec"]
        found = {item["name"]: item["status"] for item in spec["items"]}
        notes = spec.get("notes", [])
    except (KeyError, TypeError):
        raise FiguresError("the report has no spec check") from None
    for note in notes:
        if note.startswith("stretch row ") and "," in note:
            name, _, rest = note[len("stretch row "):].partition(",")
            found[name] = "pass" if rest.strip().startswith("met") else "fail"
    return found


# ------------------------------------------------------------------------------
# Worst figure
# ------------------------------------------------------------------------------

def margin(value, entry):
    """Distance of a value inside its limits, negative outside."""
    distances = []
    if "min" in entry:
        distances.append(value - entry["min"])
    if "max" in entry:
        distances.append(entry["max"] - value)
    if not distances:
        raise FiguresError(f"row {entry['name']} has no limit")
    return min(distances)


def worst(values, entry):
    """The value of least margin."""
    if not values:
        raise FiguresError(f"row {entry['name']} has no value")
    return min(values, key=lambda value: margin(value, entry))


def corner_of(where):
    corner = where.split()[0] if where.split() else ""
    return corner if corner in CORNERS else None


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def number(value):
    """Four significant digits, thousands grouped above 10,000."""
    return f"{value:,.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


def limit_text(entry):
    unit = f" {entry['unit']}" if entry.get("unit") else ""
    if "min" in entry and "max" in entry:
        return f"{entry['min']:g} to {entry['max']:g}{unit}"
    if "min" in entry:
        return f"at least {entry['min']:g}{unit}"
    return f"at most {entry['max']:g}{unit}"


def status_text(status, entry, pending):
    if status == "pass":
        text = "met"
    elif entry["name"] in pending:
        text = "unmet, listed in signoff/pending"
    else:
        text = "unmet"
    return f"stretch, {text}" if entry.get("stretch") else text


def table_rows(config, folder, pending=()):
    """One list of cells a row: name, limit, tt, ss_cold, ff_hot, source, status."""
    rows = read_rows(config)
    report, values = read_run(folder)
    status = statuses(report)
    grouped = {}
    for name, where, value, _, netlist in values:
        grouped.setdefault(name, []).append((where, value, netlist))
    lines = []
    for name, entry in rows.items():
        if name not in grouped:
            raise FiguresError(f"row {name} has no figure in {folder}")
        if name not in status:
            raise FiguresError(f"row {name} has no status in {folder}")
        bench = entry["figure"].split(".")[0]
        cells = []
        if unknown := [where for where, _, _ in grouped[name] if corner_of(where) is None]:
            raise FiguresError(f"row {name} has a figure at an unknown corner '{unknown[0]}'")
        for corner in CORNERS:
            found = [value for where, value, _ in grouped[name] if corner_of(where) == corner]
            cells.append(number(worst(found, entry)) if found else "")
        if bench in ONE_RUN:
            cells = [f"{cells[0]} (one run)", "", ""]
        if bench in SOURCES:
            source = SOURCES[bench]
        else:
            source = EXTRACTED
        lines.append([name, limit_text(entry), *cells, source, status_text(status[name], entry, pending)])
    return lines


def pending_rows(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FiguresError(str(error)) from None
    keys = [line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")]
    return {key.split(":")[-1] for key in keys if key.count(":") == 2 and ":spec:" in key}


def rst_table(lines):
    out = [".. list-table::", "   :header-rows: 1", "   :widths: 20 18 12 12 12 14 12", ""]
    header = ["Row", "Limit", "tt", "ss_cold", "ff_hot", "Source", "Status"]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(out) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="the run that made the folders, for the file's header")
    parser.add_argument("--out", required=True)
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("runs", nargs="+", help="CONFIG=FOLDER, one a configuration")
    options = parser.parse_args(arguments)
    try:
        pending = pending_rows(options.pending)
        parts = [f".. Generated by doc/figures.py from {options.run}; do not edit.\n"]
        for pair in options.runs:
            config, _, folder = pair.partition("=")
            if not folder:
                raise FiguresError(f"'{pair}' is not CONFIG=FOLDER")
            name = Path(config).stem
            parts.append(f"\n.. rubric:: {name}\n\n")
            parts.append(rst_table(table_rows(config, folder, pending)))
    except FiguresError as error:
        print(f"error: figures: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text("".join(parts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
