# ------------------------------------------------------------------------------
# test_rld_loop.py : reader of the datasheet RLD loop gain plot
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import rld_loop    # noqa: E402

EXTRACTED = "".join(f"* {cell}, extracted by Magic\n.subckt {cell} A B\n.ends\n"
                    for cell in ("cap_array", "ota", "cmfb", "bias"))

# second poles of the four body cases, case 4 the worst
SECOND_POLES_HZ = {1: 40e3, 2: 25e3, 3: 30e3, 4: 12e3}


def loop_grid():
    return np.logspace(0, 6, 241)


def two_pole(frequency, dc_db=70.0, first_hz=3.0, second_hz=20e3):
    """Loop gain in dB and continuous phase in degrees of A0/((1 + s/p1)(1 + s/p2))."""
    loop = 10 ** (dc_db / 20) / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))
    phase = -np.degrees(np.arctan(frequency / first_hz) + np.arctan(frequency / second_hz))
    return 20 * np.log10(np.abs(loop)), phase


def exact_two_pole(dc_db=70.0, first_hz=3.0, second_hz=20e3):
    """Phase margin, crossover and gain at 50 Hz of the two-pole loop, in closed form."""
    gain = 10 ** (dc_db / 20)

    # |T| = 1 is a quadratic in f squared
    a = 1 / (first_hz * second_hz) ** 2
    b = 1 / first_hz ** 2 + 1 / second_hz ** 2
    c = 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))

    phase_margin = 180 - math.degrees(math.atan(crossover / first_hz) + math.atan(crossover / second_hz))
    mains = dc_db - 10 * math.log10((1 + (50 / first_hz) ** 2) * (1 + (50 / second_hz) ** 2))
    return phase_margin, crossover, mains


def write_curve(folder, case, frequency, magnitude, phase):
    rows = "".join(f" {f:.10e} {m:.10e} {p:.10e}\n" for f, m, p in zip(frequency, magnitude, phase))
    (folder / f"rld_loop_{case}.txt").write_text(" frequency loop_db loop_deg\n" + rows)


def printed_log(figures):
    lines = []
    for case, (phase_margin, crossover, mains) in figures.items():
        lines += [f"pm_{case} = {phase_margin:.10e}", f"fc_{case}_hz = {crossover:.10e}",
                  f"gain50_{case}_db = {mains:.10e}"]
    return "\n".join(lines) + "\n"


def write_run(folder, poles=None, title="* run at tt, 1.8 V, 27 C", log=None):
    """A run folder with one two-pole loop per body case and the figures the deck would print."""
    poles = SECOND_POLES_HZ if poles is None else poles
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"{title}\n.temp 27\n")
    (folder / "cells.spice").write_text(EXTRACTED)

    frequency = loop_grid()
    figures = {}
    for case, second_hz in poles.items():
        magnitude, phase = two_pole(frequency, second_hz=second_hz)
        write_curve(folder, case, frequency, magnitude, phase)
        figures[case] = rld_loop.margin(frequency, magnitude, phase)
    (folder / "run.log").write_text(printed_log(figures) if log is None else log)
    return folder


# ------------------------------------------------------------------------------
# Margin of one curve
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("poles", [
    {"dc_db": 70.0, "first_hz": 3.0, "second_hz": 20e3},
    {"dc_db": 60.0, "first_hz": 10.0, "second_hz": 2e3},
    {"dc_db": 40.0, "first_hz": 100.0, "second_hz": 200e3},
])
def test_two_pole_loop_gives_its_exact_margin(poles):
    frequency = loop_grid()
    phase_margin, crossover, mains = rld_loop.margin(frequency, *two_pole(frequency, **poles))
    exact_margin, exact_crossover, exact_mains = exact_two_pole(**poles)
    assert phase_margin == pytest.approx(exact_margin, abs=0.02)
    assert crossover == pytest.approx(exact_crossover, rel=0.001)
    assert mains == pytest.approx(exact_mains, abs=0.002)


def test_second_pole_near_the_crossover_gives_its_exact_margin():
    # the exact margin is 45.84 degrees
    frequency = loop_grid()
    poles = {"dc_db": 70.0, "first_hz": 3.0, "second_hz": 7e3}
    phase_margin, _, _ = rld_loop.margin(frequency, *two_pole(frequency, **poles))
    exact_margin = exact_two_pole(**poles)[0]
    assert phase_margin == pytest.approx(exact_margin, abs=0.02)


def resonant(frequency):
    """The two-pole loop with a resonance that lifts it above 0 dB again around 55 kHz."""
    magnitude, phase = two_pole(frequency)
    bump = 30 * np.exp(-((np.log10(frequency) - math.log10(55e3)) / 0.15) ** 2)
    return magnitude + bump, phase


def test_crossover_is_the_last_fall_through_0_db():
    frequency = loop_grid()
    magnitude, phase = resonant(frequency)
    assert len(rld_loop.crossings(frequency, magnitude, 0.0, rising=False)) == 2

    # last fall by bisection in log frequency
    low, high = 55e3, 1e6
    for _ in range(100):
        middle = math.sqrt(low * high)
        if resonant(np.array([middle]))[0][0] > 0:
            low = middle
        else:
            high = middle
    last_phase = resonant(np.array([low]))[1][0]

    phase_margin, crossover, _ = rld_loop.margin(frequency, magnitude, phase)
    assert crossover == pytest.approx(low, rel=0.002)
    assert phase_margin == pytest.approx(180 + last_phase, abs=0.05)
    assert phase_margin < exact_two_pole()[0] - 20


def test_loop_that_never_falls_through_0_db_fails():
    frequency = loop_grid()
    magnitude, phase = two_pole(frequency, dc_db=150.0)
    with pytest.raises(ValueError, match="never falls through 0 dB"):
        rld_loop.margin(frequency, magnitude, phase)


def test_loop_that_starts_above_50_hz_fails():
    frequency = np.logspace(2, 6, 161)
    with pytest.raises(ValueError, match="outside"):
        rld_loop.margin(frequency, *two_pole(frequency))


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("poles, worst", [
    ({1: 12e3, 2: 25e3, 3: 30e3, 4: 40e3}, 1),
    ({1: 40e3, 2: 30e3, 3: 25e3, 4: 12e3}, 4),
    ({1: 30e3, 2: 12e3, 3: 40e3, 4: 25e3}, 2),
])
def test_worst_case_is_the_smallest_margin(tmp_path, poles, worst):
    run = rld_loop.load(write_run(tmp_path / "tt", poles))
    assert run["worst"] == worst
    margins = {case: run["cases"][case]["figures"][0] for case in poles}
    assert margins[worst] == min(margins.values())
    assert all(margins[case] > margins[worst] + 1 for case in poles if case != worst)


def test_worst_of_no_case_fails():
    with pytest.raises(ValueError, match="no body case"):
        rld_loop.worst_case({})


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def test_run_folder_is_read_and_summarised(tmp_path):
    folder = write_run(tmp_path / "ss_cold", title="* run at ss, 1.62 V, 0 C")
    run = rld_loop.load(folder)
    assert (run["corner"], run["vdd"], run["temperature"]) == ("ss_cold", 1.62, 0.0)

    exact_margin, exact_crossover, exact_mains = exact_two_pole(second_hz=SECOND_POLES_HZ[4])
    line = rld_loop.summary(run)
    assert line.startswith("ss_cold ") and "1.62 V" in line and "worst case 4 (390 kOhm, 100 pF)" in line
    assert f"PM {exact_margin:.1f}" in line
    assert f"loop gain {exact_mains:.2f} dB at 50 Hz" in line
    assert run["cases"][4]["figures"][1] == pytest.approx(exact_crossover, rel=0.001)


@pytest.mark.parametrize("case, name, factor", [
    (1, "pm_1", 1.01), (4, "pm_4", -1.0), (2, "fc_2_hz", 2.0), (3, "gain50_3_db", 0.999),
])
def test_curve_from_another_run_fails(tmp_path, case, name, factor):
    frequency = loop_grid()
    figures = {number: rld_loop.margin(frequency, *two_pole(frequency, second_hz=second_hz))
               for number, second_hz in SECOND_POLES_HZ.items()}
    changed = list(figures[case])
    changed[rld_loop.printed_names(case).index(name)] *= factor
    figures[case] = tuple(changed)
    folder = write_run(tmp_path / "tt", log=printed_log(figures))
    with pytest.raises(ValueError, match=f"{name} .* not from this run"):
        rld_loop.load(folder)


def test_swapped_curves_fail(tmp_path):
    folder = write_run(tmp_path / "tt")
    one, two = (folder / "rld_loop_1.txt").read_text(), (folder / "rld_loop_2.txt").read_text()
    (folder / "rld_loop_1.txt").write_text(two)
    (folder / "rld_loop_2.txt").write_text(one)
    with pytest.raises(ValueError, match="pm_1 .* not from this run"):
        rld_loop.load(folder)


def test_log_as_the_deck_prints_it_agrees(tmp_path):
    # ngspice prints a vector to six significant digits
    frequency = loop_grid()
    figures = {number: rld_loop.margin(frequency, *two_pole(frequency, second_hz=second_hz))
               for number, second_hz in SECOND_POLES_HZ.items()}
    log = "".join(f"{name} = {float(f'{value:.5e}'):.10e}\n" for case, values in figures.items()
                  for name, value in zip(rld_loop.printed_names(case), values))
    assert rld_loop.load(write_run(tmp_path / "tt", log=log))["worst"] == 4


@pytest.mark.parametrize("missing", ["rld_loop_1.txt", "rld_loop_3.txt", "run.log", "run.sp", "cells.spice"])
def test_missing_file_fails(tmp_path, missing):
    folder = write_run(tmp_path / "tt")
    (folder / missing).unlink()
    with pytest.raises(ValueError, match=f"cannot read .*{missing}"):
        rld_loop.load(folder)


@pytest.mark.parametrize("curve, message", [
    ("", "empty"),
    (" frequency loop_db loop_deg\n", "no data"),
    (" frequency loop_db loop_deg\n 1 70 -90\n 2 oops -90\n", "not numeric"),
    (" frequency loop_db loop_deg\n 1 70 -90\n 2 64 nan\n", "NaN"),
    (" frequency loop_db\n 1 70\n 2 64\n", "expected 3"),
    (" frequency loop_db loop_phase\n 1 70 -90\n 2 64 -90\n", "expected frequency loop_db loop_deg"),
    (" frequency loop_db loop_deg\n 2 70 -90\n 1 64 -90\n", "increasing"),
    (" frequency loop_db loop_deg\n 0 70 -90\n 1 64 -90\n", "positive"),
    (" frequency loop_db loop_deg\n 1 70 -90\n 2 64 -90 0\n", "line 3 has 4 values"),
])
def test_garbled_curve_fails(tmp_path, curve, message):
    folder = write_run(tmp_path / "tt")
    (folder / "rld_loop_2.txt").write_text(curve)
    with pytest.raises(ValueError, match=message):
        rld_loop.load(folder)


@pytest.mark.parametrize("drop, text, message", [
    ("fc_3_hz", "", "fc_3_hz"),
    ("pm_2", "pm_2 = failed\n", "not a number"),
    ("gain50_4_db", "gain50_4_db = nan\n", "not finite"),
])
def test_garbled_log_fails(tmp_path, drop, text, message):
    folder = write_run(tmp_path / "tt")
    log = (folder / "run.log").read_text()
    kept = "".join(line + "\n" for line in log.splitlines() if not line.startswith(f"{drop} ="))
    (folder / "run.log").write_text(kept + text)
    with pytest.raises(ValueError, match=message):
        rld_loop.load(folder)


def test_schematic_core_fails(tmp_path):
    folder = write_run(tmp_path / "tt")
    (folder / "cells.spice").write_text(EXTRACTED.replace("* bias, extracted by Magic", "* bias"))
    with pytest.raises(ValueError, match="no extracted bias"):
        rld_loop.load(folder)


@pytest.mark.parametrize("title", ["* Maplead rld_pm: right-leg drive loop gain", "* run at tt, 1.8 V"])
def test_bad_title_fails(tmp_path, title):
    with pytest.raises(ValueError, match="run.sp"):
        rld_loop.load(write_run(tmp_path / "tt", title=title))


def test_main_fails_with_a_message_and_writes_nothing(tmp_path, capsys):
    folder = write_run(tmp_path / "tt")
    (folder / "rld_loop_4.txt").unlink()
    out = tmp_path / "rld_loop.png"
    assert rld_loop.main([str(folder), "--out", str(out)]) == 1
    assert "error: rld_loop: cannot read" in capsys.readouterr().err
    assert not out.exists()
