#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# thd.py : datasheet plot of THD against input amplitude, model
# ------------------------------------------------------------------------------

import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from maplead import model_bench              # noqa: E402
from maplead.noise import read_figures       # noqa: E402

LOWEST_MVPP = 1.0
POINTS = 10
TOP_POINTS = 8
FIGURE_INCHES = (6, 4)
DPI = 100
LIMIT_DB = -60.0


def corner_run(folder):
    """Figures that the model bench printed in one run folder, and the folder's corner name."""
    folder = Path(folder)
    try:
        text = (folder / "command.log").read_text()
    except OSError as error:
        raise ValueError(f"cannot read {folder / 'command.log'}: {error.strerror or error}") from None
    names = ["one_percent_mvpp", "dr_db"] + [f"thd_{vpp}mvpp_db" for vpp in model_bench.AMPLITUDES_MVPP]
    if not (folder / "model.spice").is_file():
        raise ValueError(f"{folder} holds no model.spice")
    return folder.resolve().name, read_figures(text, names)


def sweep(folder, work, one_percent_mvpp):
    """(input mVpp, model THD dB) from LOWEST_MVPP to the 1% point, each an ngspice run of the model."""
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(folder / "model.spice", work / "model.spice")
    (work / "model_thd.sp").write_text((model_bench.DECKS / "model_thd.sp").read_text())
    (work / "maplead.osdi").unlink(missing_ok=True)
    (work / "maplead.osdi").symlink_to(model_bench.OSDI)
    # closer steps in the top octave, where the output clips
    amplitudes = np.union1d(np.geomspace(LOWEST_MVPP, one_percent_mvpp, POINTS),
                            np.linspace(one_percent_mvpp / 2, one_percent_mvpp, TOP_POINTS))
    amplitudes = np.union1d(amplitudes, [vpp for vpp in model_bench.AMPLITUDES_MVPP if vpp < one_percent_mvpp])
    try:
        results = [model_bench.model_thd(work, vpp * 1e-3) for vpp in amplitudes]
    except model_bench.BenchError as error:
        raise ValueError(str(error)) from None
    return amplitudes, np.array(results)


def draw(curves, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    figure, axes = plot.subplots(figsize=FIGURE_INCHES, dpi=DPI)
    for (corner, figures, amplitudes, results), colour in zip(curves, ("C0", "C1", "C2")):
        axes.semilogx(amplitudes, results, color=colour, label=f"{corner}, model")
        points = model_bench.AMPLITUDES_MVPP
        axes.semilogx(points, [figures[f"thd_{vpp}mvpp_db"] for vpp in points], "o", color=colour,
                      label=f"{corner}, transistors")
    axes.axhline(LIMIT_DB, color="grey", linewidth=0.8, linestyle="--")
    axes.axvline(10, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("input amplitude (mVpp differential, 100 Hz)")
    axes.set_ylabel("THD (dB)")
    axes.set_title("THD against amplitude, model from block runs (extracted core)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="THD against amplitude from the model bench's runs.")
    parser.add_argument("runs", nargs="+", help="run folders of the model bench, one a corner")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--work", default="build/plots/thd_sweep", help="folder for the model runs")
    options = parser.parse_args(arguments)

    try:
        curves = []
        for folder in options.runs:
            corner, figures = corner_run(folder)
            amplitudes, results = sweep(Path(folder), Path(options.work) / corner, figures["one_percent_mvpp"])
            curves.append((corner, figures, amplitudes, results))
            steps = ", ".join(f"{vpp:.3g} mVpp {result:.1f} dB" for vpp, result in zip(amplitudes, results))
            transistors = ", ".join(f"{vpp} mVpp {figures[f'thd_{vpp}mvpp_db']:.1f} dB"
                                    for vpp in model_bench.AMPLITUDES_MVPP)
            beside = ", ".join(f"{vpp} mVpp {results[np.isclose(amplitudes, vpp)][0]:.1f} dB"
                               for vpp in model_bench.AMPLITUDES_MVPP if np.any(np.isclose(amplitudes, vpp)))
            print(f"{corner}: model {steps}; model {beside}; transistors {transistors};"
                  f" 1% at {figures['one_percent_mvpp']:.4g} mVpp, DR {figures['dr_db']:.2f} dB ({folder})")
        draw(curves, options.out)
    except ValueError as error:
        print(f"error: thd: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
