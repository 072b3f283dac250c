# ------------------------------------------------------------------------------
# test_plots.py : readers of the datasheet gain and noise plots
# ------------------------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import gain as gain_plot      # noqa: E402
import noise as noise_plot    # noqa: E402

BOLTZMANN = 1.380649e-23
CIN = 50e-12
EXTRACTED = "".join(f"* {cell}, extracted by Magic\n.subckt {cell} A B\n.ends\n" for cell in gain_plot.CORE_CELLS)


def band_pass_db(frequency, midband_db=40.0, low_hz=0.1, high_hz=5000.0):
    response = 10 ** (midband_db / 20) * (1j * frequency / low_hz) / (1 + 1j * frequency / low_hz) \
        / (1 + 1j * frequency / high_hz)
    return 20 * np.log10(np.abs(response))


def ac_grid():
    return np.logspace(-3, 5, 161)


def exact_corner(start, stop, **poles):
    """-3 dB frequency of the band-pass between two frequencies, by bisection in log frequency."""
    edge = band_pass_db(np.array([100.0]), **poles)[0] - 3
    below = band_pass_db(np.array([start]), **poles)[0] < edge
    for _ in range(100):
        middle = math.sqrt(start * stop)
        if (band_pass_db(np.array([middle]), **poles)[0] < edge) == below:
            start = middle
        else:
            stop = middle
    return start


def write_run(folder, title="* run at tt, 1.8 V, 27 C", cells=EXTRACTED):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"{title}\n.temp 27\n")
    (folder / "cells.spice").write_text(cells)
    return folder


def write_ac_run(folder, response, frequency=None, log=None, **run):
    frequency = ac_grid() if frequency is None else frequency
    write_run(folder, **run)
    rows = "".join(f" {f:.10e} {r:.10e}\n" for f, r in zip(frequency, response))
    (folder / "ac_curve.txt").write_text(" frequency response\n" + rows)
    if log is None:
        gain, lower, upper = gain_plot.corners(frequency, response)
        log = (f"gain_db = {gain:.6e}\nf_high_hz = {upper:.6e}\n"
               f"f_low_hz = {gain_plot.LOWEST_HZ if lower is None else lower:.6e}\n")
    (folder / "run.log").write_text(log)
    return folder


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------

def test_band_pass_gives_its_gain_and_both_corners():
    frequency = ac_grid()
    gain, lower, upper = gain_plot.corners(frequency, band_pass_db(frequency))
    assert gain == pytest.approx(40.0, abs=0.01)
    assert lower == pytest.approx(0.1, rel=0.01)
    assert upper == pytest.approx(5000.0, rel=0.01)


def test_corners_follow_the_poles():
    frequency = ac_grid()
    poles = {"midband_db": 34.0, "low_hz": 0.5, "high_hz": 800.0}
    gain, lower, upper = gain_plot.corners(frequency, band_pass_db(frequency, **poles))
    assert gain == pytest.approx(band_pass_db(np.array([100.0]), **poles)[0], abs=1e-9)
    assert lower == pytest.approx(exact_corner(1e-3, 100, **poles), rel=0.003)
    assert upper == pytest.approx(exact_corner(100, 1e5, **poles), rel=0.003)


def test_lower_corner_is_the_first_rise_and_upper_the_last_fall():
    frequency = ac_grid()
    notch = 10 * np.exp(-((np.log10(frequency) - 1) / 0.1) ** 2)
    _, lower, upper = gain_plot.corners(frequency, band_pass_db(frequency) - notch)
    assert lower == pytest.approx(0.1, rel=0.01)
    assert upper == pytest.approx(5000.0, rel=0.01)


def test_no_lower_corner_above_the_first_point():
    frequency = ac_grid()
    gain, lower, upper = gain_plot.corners(frequency, band_pass_db(frequency, low_hz=1e-5))
    assert lower is None
    line = gain_plot.summary("tt", 1.8, 27, (gain, lower, upper))
    assert "below 0.001 Hz" in line


def test_no_upper_corner_fails():
    frequency = ac_grid()
    with pytest.raises(ValueError, match="no upper"):
        gain_plot.corners(frequency, band_pass_db(frequency, high_hz=1e7))


def test_run_folder_is_read_and_checked(tmp_path):
    title = "* run at ss, 1.62 V, 0 C, res high, cap high"
    folder = write_ac_run(tmp_path / "ss_cold", band_pass_db(ac_grid()), title=title)
    run = gain_plot.load(folder)
    assert (run["corner"], run["vdd"], run["temperature"]) == ("ss_cold", 1.62, 0.0)
    assert run["figures"][2] == pytest.approx(5000.0, rel=0.01)
    line = gain_plot.summary(run["corner"], run["vdd"], run["temperature"], run["figures"])
    assert line.startswith("ss_cold ") and "1.62 V" in line and "39.998 dB at 100 Hz" in line


@pytest.mark.parametrize("name, factor", [("f_high_hz", 2.0), ("f_low_hz", 0.5), ("gain_db", 1.01)])
def test_curve_from_another_run_fails(tmp_path, name, factor):
    frequency = ac_grid()
    gain, lower, upper = gain_plot.corners(frequency, band_pass_db(frequency))
    figures = {"gain_db": gain, "f_high_hz": upper, "f_low_hz": lower}
    figures[name] *= factor
    log = "".join(f"{key} = {value:.6e}\n" for key, value in figures.items())
    folder = write_ac_run(tmp_path / "tt", band_pass_db(frequency), log=log)
    with pytest.raises(ValueError, match="not from this run"):
        gain_plot.load(folder)


def test_missing_lower_corner_bound_in_the_log_fails(tmp_path):
    frequency = ac_grid()
    response = band_pass_db(frequency, low_hz=1e-5)
    gain, _, upper = gain_plot.corners(frequency, response)
    log = f"gain_db = {gain:.6e}\nf_high_hz = {upper:.6e}\nf_low_hz = 2e-3\n"
    with pytest.raises(ValueError, match="f_low_hz"):
        gain_plot.load(write_ac_run(tmp_path / "tt", response, log=log))


@pytest.mark.parametrize("curve, message", [
    ("", "empty"),
    (" frequency response\n", "no data"),
    (" frequency response\n 1e-3 1.0\n 1e-2 oops\n", "not numeric"),
    (" frequency response\n 1e-3 1.0\n 1e-2 nan\n", "NaN"),
    (" frequency response gain\n 1e-3 1.0 1.0\n", "expected 2"),
    (" frequency gain\n 1e-3 1.0\n 1e-2 2.0\n", "expected frequency response"),
    (" frequency response\n 1e-2 1.0\n 1e-3 2.0\n", "increasing"),
    (" frequency response\n 0 1.0\n 1e-3 2.0\n", "positive"),
])
def test_garbled_curve_fails(tmp_path, curve, message):
    folder = write_ac_run(tmp_path / "tt", band_pass_db(ac_grid()))
    (folder / "ac_curve.txt").write_text(curve)
    with pytest.raises(ValueError, match=message):
        gain_plot.load(folder)


@pytest.mark.parametrize("missing", ["ac_curve.txt", "run.log", "run.sp", "cells.spice"])
def test_missing_file_fails(tmp_path, missing):
    folder = write_ac_run(tmp_path / "tt", band_pass_db(ac_grid()))
    (folder / missing).unlink()
    with pytest.raises(ValueError, match=f"cannot read .*{missing}"):
        gain_plot.load(folder)


@pytest.mark.parametrize("title", ["* Maplead ac: midband gain", "* run at tt, 1.8 V", "* run at tt, high V, 27 C"])
def test_bad_title_fails(tmp_path, title):
    folder = write_ac_run(tmp_path / "tt", band_pass_db(ac_grid()), title=title)
    with pytest.raises(ValueError, match="run.sp"):
        gain_plot.load(folder)


def test_schematic_core_fails(tmp_path):
    cells = EXTRACTED.replace("* ota, extracted by Magic", "* ota")
    folder = write_ac_run(tmp_path / "tt", band_pass_db(ac_grid()), cells=cells)
    with pytest.raises(ValueError, match="no extracted ota"):
        gain_plot.load(folder)


def test_main_fails_with_a_message_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "gain.png"
    assert gain_plot.main([str(tmp_path / "absent"), "--out", str(out)]) == 1
    assert "error: gain: cannot read" in capsys.readouterr().err
    assert not out.exists()


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def pseudo_nv(frequency, temperature_c, conductance=2e-13):
    return 1e9 * math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * conductance) / (2 * math.pi * frequency * CIN)


def integrated_uv(temperature_c, conductance=2e-13):
    pseudo = 1e6 * math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * conductance * (1 - 1e-3)
                             / (2 * math.pi * CIN) ** 2)
    return math.hypot(0.1 * math.sqrt(999), pseudo)


def noise_run(tmp_path, temperature_c=27, vin_uv=None, corner="tt"):
    folder = write_run(tmp_path / corner, title=f"* run at tt, 1.8 V, {temperature_c} C")
    for name in ("noise.txt", "run.log"):
        shutil.copy(CASES / "noise_white" / name, folder / name)
    vin_uv = integrated_uv(temperature_c) if vin_uv is None else vin_uv
    (folder / "post.log").write_text(f"vin_uv = {vin_uv:.4f}\nvin_sim_uv = 3.1607\n")
    return folder


def test_white_case_gives_the_density_with_the_pseudo_term(tmp_path):
    run = noise_plot.load(noise_run(tmp_path))
    frequency, density = run["frequency"], 1e9 * run["density"]
    one_hz = int(np.argmin(np.abs(frequency - 1.0)))
    assert density[one_hz] == pytest.approx(math.hypot(100, pseudo_nv(frequency[one_hz], 27)), rel=1e-3)
    low, high = (1e9 * value for value in run["quoted"])
    assert low == pytest.approx(math.hypot(100, pseudo_nv(10, 27)), rel=1e-3)
    assert high == pytest.approx(math.hypot(100, pseudo_nv(1000, 27)), rel=1e-3)
    assert run["integrated"] == pytest.approx(integrated_uv(27), rel=1e-3)


def test_pseudo_term_follows_the_title_temperature(tmp_path):
    cold = noise_plot.load(noise_run(tmp_path, 0, corner="ss_cold"))
    hot = noise_plot.load(noise_run(tmp_path, 70, corner="ff_hot"))
    cold_excess = (1e9 * cold["quoted"][0]) ** 2 - 100 ** 2
    hot_excess = (1e9 * hot["quoted"][0]) ** 2 - 100 ** 2
    assert hot_excess / cold_excess == pytest.approx(343.15 / 273.15, rel=1e-3)
    assert (cold["corner"], hot["corner"]) == ("ss_cold", "ff_hot")


def test_summary_quotes_both_densities_and_the_integral(tmp_path):
    line = noise_plot.summary(noise_plot.load(noise_run(tmp_path)))
    expected = f"{math.hypot(100, pseudo_nv(10, 27)):.1f} nV/rtHz at 10 Hz"
    assert line.startswith("tt ") and expected in line
    assert f"{integrated_uv(27):.3f} uVrms" in line


def test_density_between_grid_points_is_log_log():
    frequency = np.array([1.0, 10.0, 100.0])
    density = np.sqrt(1e-14 / frequency)
    assert noise_plot.density_at(frequency, density, 3.0) == pytest.approx(math.sqrt(1e-14 / 3.0), rel=1e-12)
    with pytest.raises(ValueError, match="outside"):
        noise_plot.density_at(frequency, density, 200.0)


@pytest.mark.parametrize("vin_uv", [integrated_uv(27) * 1.01, 0.1 * math.sqrt(999)])
def test_figure_other_than_the_posts_fails(tmp_path, vin_uv):
    with pytest.raises(ValueError, match="not the one the post integrated"):
        noise_plot.load(noise_run(tmp_path, vin_uv=vin_uv))


@pytest.mark.parametrize("missing", ["noise.txt", "run.log", "post.log", "run.sp", "cells.spice"])
def test_missing_noise_file_fails(tmp_path, missing):
    folder = noise_run(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(ValueError, match=f"cannot read .*{missing}"):
        noise_plot.load(folder)


@pytest.mark.parametrize("name, text, message", [
    ("noise.txt", " frequency inoise zt gain\n 1 1e-7 1e9 100\n 2 1e-7 oops 100\n", "not numeric"),
    ("run.log", "g_pseudo_p = 1e-13\n", "g_pseudo_n"),
    ("post.log", "vin_uv = failed\n", "not a number"),
    ("post.log", "vin_sim_uv = 3.1607\n", "vin_uv"),
])
def test_garbled_noise_run_fails(tmp_path, name, text, message):
    folder = noise_run(tmp_path)
    (folder / name).write_text(text)
    with pytest.raises(ValueError, match=message):
        noise_plot.load(folder)


def test_noise_main_fails_with_a_message(tmp_path, capsys):
    folder = noise_run(tmp_path)
    (folder / "post.log").unlink()
    out = tmp_path / "noise.png"
    assert noise_plot.main([str(folder), "--out", str(out)]) == 1
    assert "error: noise: cannot read" in capsys.readouterr().err
    assert not out.exists()
