# ------------------------------------------------------------------------------
# model_bench.py : block runs, model fit and model runs at one corner
# ------------------------------------------------------------------------------

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from maplead import read_wrdata
from maplead import model_fit as fit
from maplead.noise import integrate_uv, read_figures
from maplead.thd import HARMONICS, remove_drift, resample_periods, thd_db

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "maplead.osdi"
TOP_LEVELS = (ROOT / "circuits" / "maplead.sp", ROOT / "benches" / "fixture.sp")

# Transistor THD amplitudes, mVpp differential at the electrodes
AMPLITUDES_MVPP = (10, 16, 20)
ONE_PERCENT_DB = -40.0
FUNDAMENTAL_HZ = 100.0
NGSPICE_LIMIT_S = 900


class BenchError(Exception):
    pass


def ngspice(deck, folder, log, defines=()):
    """Run one deck in folder; the figures it printed, or BenchError."""
    command = ["ngspice", "-b"]
    for name, value in defines:
        command += ["-D", f"{name}={value}"]
    command.append(deck)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=NGSPICE_LIMIT_S)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck} did not finish in {NGSPICE_LIMIT_S} s") from None
    text = result.stdout + result.stderr
    (Path(folder) / log).write_text(text)
    errors = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or errors:
        raise BenchError(f"{deck} failed ({errors[0] if errors else f'exit {result.returncode}'}); see {log}")
    return text


def figures(text, names, deck):
    try:
        return read_figures(text, names)
    except ValueError as error:
        raise BenchError(f"{deck}: {error}") from None


def top_levels():
    """maplead and fixture without their includes, which the run's netlist replaces."""
    parts = []
    for path in TOP_LEVELS:
        lines = path.read_text().splitlines(keepends=True)
        parts.append("".join(line for line in lines if not line.lower().lstrip().startswith(".include")))
    return "".join(parts)


def prepare(folder):
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = os.environ.get(variable)
        if not source or not Path(source).is_file():
            raise BenchError(f"${variable} does not name a file")
        target = folder / name
        if target.resolve() != Path(source).resolve():
            target.unlink(missing_ok=True)
            target.symlink_to(Path(source).resolve())
    if not OSDI.is_file():
        raise BenchError(f"{OSDI.relative_to(ROOT)} is missing; run make model")
    (folder / "maplead.osdi").unlink(missing_ok=True)
    (folder / "maplead.osdi").symlink_to(OSDI)
    (folder / "blocks.spice").write_text(top_levels())
    for deck in DECKS.glob("*.sp"):
        (folder / deck.name).write_text(deck.read_text())


def record_thd(path):
    """THD in dB, fundamental amplitude in V and third-harmonic sign of the last two periods, drift removed."""
    try:
        names, table = read_wrdata(path)
        if len(names) < 2:
            raise ValueError(f"{path.name} needs columns time and vout")
        values, rate = resample_periods(table[:, 0], table[:, 1], FUNDAMENTAL_HZ, periods=2)
        values = remove_drift(values, 2)
        amplitude = 2 * abs(np.fft.rfft(values)[2]) / values.size
        return thd_db(values, rate, FUNDAMENTAL_HZ, HARMONICS), amplitude, fit.third_sign(values[values.size // 2:])
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None


def model_card(folder, parameters, temperature):
    lines = [f".temp {temperature:g}", ".model maplead_model maplead"]
    lines += [f"+ {name:<10} = {value:.6g}" for name, value in parameters.items()]
    (folder / "model.spice").write_text("\n".join(lines) + "\n")


def model_thd(folder, vpp):
    ngspice("model_thd.sp", folder, "model_thd.log", [("amplitude", f"{vpp:.6g}")])
    result, _, _ = record_thd(folder / "thd.txt")
    return result


def one_percent_input(folder, estimate):
    """Input Vpp that gives 1% THD in the model, by bisection on ngspice runs around an estimate."""
    low, high = estimate / 1.5, estimate * 1.5
    for _ in range(8):
        if model_thd(folder, low) < ONE_PERCENT_DB:
            break
        low /= 2
    else:
        raise BenchError("model THD stays above 1% down to the smallest input tried")
    for _ in range(8):
        if model_thd(folder, high) > ONE_PERCENT_DB:
            break
        high *= 2
    else:
        raise BenchError("model THD stays below 1% up to the largest input tried")
    for _ in range(12):
        middle = math.sqrt(low * high)
        if model_thd(folder, middle) > ONE_PERCENT_DB:
            high = middle
        else:
            low = middle
        if high / low < 1.002:
            break
    return math.sqrt(low * high)


def run(folder, temperature):
    prepare(folder)
    say = lambda name, value, form=".6g": print(f"{name} = {value:{form}}", flush=True)

    # cap array
    text = ngspice("caps.sp", folder, "caps.log")
    caps = figures(text, [f"xp_{name}" for name in fit.SUMMING_ROW], "caps.sp")
    row = {name: caps[f"xp_{name}"] for name in fit.SUMMING_ROW}
    signal, feedback, total = fit.summing_node(row)
    say("c_input_pf", signal * 1e12, ".5g")
    say("c_feedback_pf", feedback * 1e12, ".5g")
    say("c_summing_pf", total * 1e12, ".5g")

    # OTA open loop, pseudo-resistor
    text = ngspice("ota.sp", folder, "ota.log", [("feedback", f"{feedback:.6g}")])
    ota = figures(text, ["gain_re", "gain_im", "c_ota", "f_unity_hz", "g_pseudo_p", "g_pseudo_n",
                         "g_double_p", "g_double_n"], "ota.sp")
    open_loop = complex(ota["gain_re"], ota["gain_im"])
    conductance = (ota["g_pseudo_p"] + ota["g_pseudo_n"]) / 2
    share = fit.gmin_share(conductance, (ota["g_double_p"] + ota["g_double_n"]) / 2)
    say("g_pseudo_ps", conductance * 1e12, ".4g")
    say("gmin_share", share, ".3f")
    say("ota_gain_db", 20 * math.log10(abs(open_loop)), ".4f")
    say("c_ota_pf", ota["c_ota"] * 1e12, ".4g")
    say("f_unity_hz", ota["f_unity_hz"], ".5g")

    a0 = fit.closed_loop_gain(row, open_loop, ota["c_ota"])
    f_low = fit.low_pole(conductance, feedback)
    f_high = fit.high_pole(row, ota["c_ota"], ota["f_unity_hz"])
    say("a0_db", 20 * math.log10(a0), ".4f")
    say("f_low_hz", f_low, ".4g")
    say("f_high_hz", f_high, ".5g")

    # OTA noise referred to the electrodes
    try:
        _, table = read_wrdata(folder / "ota_noise.txt", columns=3)
    except ValueError as error:
        raise BenchError(str(error)) from None
    frequency, onoise, gain = table.T
    density = fit.noise_gain(row, ota["c_ota"]) * onoise / gain
    white, flicker = fit.fit_white_flicker(frequency, density)
    say("white_nv", math.sqrt(white) * 1e9, ".4g")
    say("flicker_nv_1hz", math.sqrt(flicker) * 1e9, ".4g")

    # transistor THD at three amplitudes
    amplitudes, thds = [], []
    for vpp in AMPLITUDES_MVPP:
        ngspice("thd.sp", folder, f"thd_{vpp}mvpp.log", [("amplitude", f"{vpp}m")])
        (folder / "thd.txt").replace(folder / f"thd_{vpp}mvpp.txt")
        result, _, sign = record_thd(folder / f"thd_{vpp}mvpp.txt")
        if vpp == AMPLITUDES_MVPP[0]:
            third = sign
        amplitudes.append(a0 * vpp * 1e-3 / 2)
        thds.append(result)
        say(f"thd_{vpp}mvpp_db", result, ".3f")
    try:
        a3, clip, knee = fit.fit_distortion(amplitudes, thds, sign=third)
    except ValueError as error:
        raise BenchError(f"distortion fit: {error}") from None
    say("a3", a3, ".5g")
    say("clip_v", clip, ".5g")
    say("knee", knee, ".3g")

    # the model
    parameters = {"a0": a0, "f_low": f_low, "f_high": f_high, "a3": a3, "clip": clip, "knee": knee,
                  "white": white, "flicker": flicker, "g_pseudo": conductance, "c_input": signal}
    model_card(folder, parameters, temperature)

    # whole circuit against the model
    text = ngspice("gain.sp", folder, "gain.log")
    circuit_db = figures(text, ["gain_db"], "gain.sp")["gain_db"]
    text = ngspice("model_ac.sp", folder, "model_ac.log")
    model_db = figures(text, ["gain_db"], "model_ac.sp")["gain_db"]
    say("circuit_gain_db", circuit_db, ".4f")
    say("model_gain_db", model_db, ".4f")
    say("gain_error_db", abs(model_db - circuit_db), ".4f")

    # dynamic range
    try:
        _, table = read_wrdata(folder / "model_noise.txt", columns=2)
        noise_uv = integrate_uv(table[:, 0], table[:, 1])
    except ValueError as error:
        raise BenchError(f"model noise: {error}") from None
    estimate = 2 * 1e-3 * AMPLITUDES_MVPP[-1]
    for amplitude in np.geomspace(amplitudes[0] / 10, 20 * clip, 400):
        if fit.model_thd_db(amplitude, a3, clip, knee) > ONE_PERCENT_DB:
            estimate = 2 * amplitude / a0
            break
    vpp = one_percent_input(folder, estimate)
    say("noise_uv", noise_uv, ".4f")
    say("one_percent_mvpp", vpp * 1e3, ".4g")
    say("dr_db", 20 * math.log10(vpp / (2 * math.sqrt(2)) / (noise_uv * 1e-6)), ".3f")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m maplead.model_bench",
                                     description="Fit the behavioural model from block runs and compare it.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    try:
        if not options.dir:
            raise BenchError("SIGNOFF_DIR is not set and no --dir was given")
        temperature = os.environ.get("SIGNOFF_TEMP")
        if temperature is None:
            raise BenchError("SIGNOFF_TEMP is not set")
        run(Path(options.dir).resolve(), float(temperature))
    except (BenchError, ValueError, OSError) as error:
        print(f"error: model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
