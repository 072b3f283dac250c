#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gain.py : datasheet plot of differential gain against frequency
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from maplead import read_wrdata              # noqa: E402
from maplead.noise import read_figures       # noqa: E402
from maplead.thd import as_record            # noqa: E402

NETLIST = "extracted core, other cells schematic"
CORE_CELLS = ("cap_array", "ota", "cmfb", "bias")
MIDBAND_HZ = 100.0
GAIN_LIMITS_DB = (39.0, 40.5)
BAND_EDGES_HZ = (2.0, 1000.0)
LOWEST_HZ = 1e-3
FIGURE_INCHES = (6, 4)
DPI = 100

# The deck hands its -3 dB level to meas as text of six digits, which moves
# its corners by about 1e-5 from those of the curve.
AGREEMENT = 1e-4


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def run_conditions(folder):
    """Corner (the run folder's name), supply in V and temperature in C from the title line of a run's deck."""
    path = Path(folder) / "run.sp"
    try:
        with path.open() as deck:
            title = deck.readline()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror or error}") from None
    found = re.match(r"\*\s*run at \w+, (\S+) V, (\S+) C(,.*)?$", title.strip())
    if not found:
        raise ValueError(f"{path} does not start with '* run at PROCESS, VDD V, TEMP C'")
    try:
        vdd, temperature = float(found.group(1)), float(found.group(2))
    except ValueError:
        raise ValueError(f"{path} title has no numeric supply or temperature: {title.strip()}") from None
    return Path(folder).resolve().name, vdd, temperature


def check_extracted(folder):
    """Fails unless every core cell of the run's netlist came from its layout, as the plot titles say."""
    text = read_log(folder, "cells.spice")
    schematic = [cell for cell in CORE_CELLS
                 if not re.search(rf"(?m)^\*\s*{cell}, extracted by Magic\s*$", text)]
    if schematic:
        raise ValueError(f"{Path(folder) / 'cells.spice'} holds no extracted {', '.join(schematic)};"
                         " run the bench without --schematic")


def read_log(folder, name="run.log"):
    path = Path(folder) / name
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror or error}") from None


def grid(frequency, name):
    frequency = as_record(frequency, name)
    if frequency.size < 2:
        raise ValueError(f"{name} needs at least two points")
    if np.any(frequency <= 0):
        raise ValueError(f"{name} must be positive")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return frequency


def read_curve(folder):
    """Frequency in Hz and differential gain in dB from the ac bench's ac_curve.txt."""
    path = Path(folder) / "ac_curve.txt"
    names, table = read_wrdata(path, columns=2)
    if names != ["frequency", "response"]:
        raise ValueError(f"{path} has columns {' '.join(names)}, expected frequency response")
    frequency = grid(table[:, 0], f"{path} frequency")
    response = as_record(table[:, 1], f"{path} response")
    return frequency, response


# ------------------------------------------------------------------------------
# Figures from the curve
# ------------------------------------------------------------------------------

def at_frequency(frequency, values, point):
    """Value at one frequency, linear between grid points as ngspice's meas takes it."""
    if not frequency[0] <= point <= frequency[-1]:
        raise ValueError(f"{point:g} Hz is outside the curve's {frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    return float(np.interp(point, frequency, values))


def crossings(frequency, values, level, rising):
    """Frequencies where the curve crosses a level in one direction, linear between grid points."""
    above = values > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    found = []
    for index in edges:
        if bool(above[index + 1]) != rising:
            continue
        low, high = values[index], values[index + 1]
        share = (level - low) / (high - low)
        found.append(float(frequency[index] + share * (frequency[index + 1] - frequency[index])))
    return found


def corners(frequency, response):
    """Gain at 100 Hz in dB, and the lower (None below the curve) and upper -3 dB frequencies."""
    gain = at_frequency(frequency, response, MIDBAND_HZ)
    edge = gain - 3
    upper = crossings(frequency, response, edge, rising=False)
    if not upper:
        raise ValueError(f"no upper -3 dB corner below {frequency[-1]:g} Hz")
    lower = None
    if response[0] < edge:
        lower = crossings(frequency, response, edge, rising=True)[0]
    return gain, lower, upper[-1]


def check_against_log(figures, log):
    """Fails unless the curve's figures agree with those the deck printed in the same run."""
    printed = read_figures(log, ("gain_db", "f_high_hz", "f_low_hz"))
    gain, lower, upper = figures
    pairs = [("gain_db", gain, printed["gain_db"]), ("f_high_hz", upper, printed["f_high_hz"]),
             ("f_low_hz", LOWEST_HZ if lower is None else lower, printed["f_low_hz"])]
    for name, curve, deck in pairs:
        if not math.isclose(curve, deck, rel_tol=AGREEMENT):
            raise ValueError(f"{name} is {curve:.7g} from ac_curve.txt but {deck:.7g} in run.log;"
                             " the curve is not from this run")


def summary(corner, vdd, temperature, figures):
    gain, lower, upper = figures
    low = f"below {LOWEST_HZ:g} Hz" if lower is None else f"{lower:.4g} Hz"
    return (f"{corner:<8} {vdd:.2f} V {temperature:3.0f} C   gain {gain:.3f} dB at {MIDBAND_HZ:g} Hz,"
            f" -3 dB at {low} and {upper:.5g} Hz")


def load(folder):
    """Conditions, curve and figures of one run folder, checked against its log."""
    corner, vdd, temperature = run_conditions(folder)
    check_extracted(folder)
    frequency, response = read_curve(folder)
    figures = corners(frequency, response)
    check_against_log(figures, read_log(folder))
    return {"corner": corner, "vdd": vdd, "temperature": temperature, "frequency": frequency,
            "response": response, "figures": figures}


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(runs, out):
    # matplotlib is imported here, so that the readers and their tests run without it
    try:
        import matplotlib
    except ImportError:
        raise SystemExit("error: gain: matplotlib is missing (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    for run in runs:
        axes.semilogx(run["frequency"], run["response"], linewidth=1.2,
                      label=f"{run['corner']}, {run['vdd']:g} V, {run['temperature']:g} C")
    for limit in GAIN_LIMITS_DB:
        axes.axhline(limit, color="0.4", linestyle="--", linewidth=0.7)
    for edge in BAND_EDGES_HZ:
        axes.axvline(edge, color="0.75", linestyle=":", linewidth=0.8)
    axes.text(BAND_EDGES_HZ[0] * 1.15, 1.5, "band 2 Hz to 1 kHz", color="0.45", fontsize=7)
    axes.text(LOWEST_HZ * 1.3, GAIN_LIMITS_DB[1] + 0.8, "limits 39.0 dB and 40.5 dB", color="0.35", fontsize=7)

    axes.set_xlim(LOWEST_HZ, 1e5)
    axes.set_ylim(0, 45)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.set_title(f"Maplead differential gain\n{NETLIST}", fontsize=10)
    axes.grid(True, which="major", color="0.9", linewidth=0.6)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI, metadata={"Description": "generated by doc/gain.py (make plots)"})
    plt.close(figure)


def plot_main(arguments, name, description, contents, load, summary, plot):
    """Command line shared by the datasheet plots: read every run folder, print a summary line each, plot."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("runs", nargs="+", help=f"run folders holding {contents}")
    parser.add_argument("--out", required=True, help="PNG to write")
    options = parser.parse_args(arguments)

    try:
        runs = [load(folder) for folder in options.runs]
    except ValueError as error:
        print(f"error: {name}: {error}", file=sys.stderr)
        return 1

    for run, folder in zip(runs, options.runs):
        print(summary(run) + f"   ({folder})")
    plot(runs, options.out)
    print(f"wrote {options.out}")
    return 0


def main(arguments=None):
    return plot_main(arguments, "gain", "Plot gain against frequency from ac bench run folders.",
                     "ac_curve.txt, run.log and run.sp", load,
                     lambda run: summary(run["corner"], run["vdd"], run["temperature"], run["figures"]), plot)


if __name__ == "__main__":
    sys.exit(main())
