# ------------------------------------------------------------------------------
# test_model_fit.py : model parameters from block runs
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from maplead import model_bench
from maplead import model_fit as fit

ROW = {"ap": 50e-12, "an": 0.1e-12, "bp": 5e-12, "bn": 0.01e-12, "xn": 0.02e-12,
       "outp": 0.01e-12, "outn": 0.5e-12, "vss": 0.2e-12}


# ------------------------------------------------------------------------------
# Capacitive feedback
# ------------------------------------------------------------------------------

def test_summing_node_known_answer():
    signal, feedback, total = fit.summing_node(ROW)
    assert signal == pytest.approx(49.9e-12)
    assert feedback == pytest.approx(0.49e-12)
    assert total == pytest.approx(55.86e-12)


def test_gain_with_ideal_ota_is_the_capacitor_ratio():
    assert fit.closed_loop_gain(ROW, 1e12, 2e-12) == pytest.approx(49.9 / 0.49, rel=1e-9)


def test_gain_with_finite_ota():
    # real open-loop gain of 100: 49.9 / (0.49 + 57.86 / 100)
    assert fit.closed_loop_gain(ROW, 100, 2e-12) == pytest.approx(49.9 / (0.49 + 0.5786), rel=1e-9)
    # an integrating OTA leaves its error in quadrature
    assert fit.closed_loop_gain(ROW, -100j, 2e-12) == pytest.approx(49.9 / abs(0.49 + 0.5786j), rel=1e-9)


def test_crossed_ports_fail():
    crossed = dict(ROW, ap=ROW["an"], an=ROW["ap"])
    with pytest.raises(ValueError, match="cross term"):
        fit.summing_node(crossed)


@pytest.mark.parametrize("row", [
    {name: value for name, value in ROW.items() if name != "outn"},
    dict(ROW, vss=float("nan")),
    dict(ROW, bp=-1e-12),
])
def test_garbled_row_fails(row):
    with pytest.raises(ValueError):
        fit.summing_node(row)


def test_poles():
    assert fit.low_pole(1e-12, 0.5e-12) == pytest.approx(1 / math.pi)
    beta = 0.49 / (55.86 + 2)
    assert fit.high_pole(ROW, 2e-12, 1e6) == pytest.approx(beta * 1e6)
    assert fit.noise_gain(ROW, 2e-12) == pytest.approx(57.86 / 49.9)
    with pytest.raises(ValueError):
        fit.low_pole(-1e-12, 0.5e-12)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

FREQUENCY = np.geomspace(1, 1000, 61)


def test_white_flicker_known_answer():
    density = np.sqrt(1e-15 + 1e-13 / FREQUENCY)
    white, flicker = fit.fit_white_flicker(FREQUENCY, density)
    assert white == pytest.approx(1e-15, rel=1e-6)
    assert flicker == pytest.approx(1e-13, rel=1e-6)


@pytest.mark.parametrize("white, flicker", [(1e-15, 0.0), (0.0, 1e-13)])
def test_single_term_in_both_orders(white, flicker):
    density = np.sqrt(white + flicker / FREQUENCY) * (1 + 0.01 * np.sin(FREQUENCY))
    fitted = fit.fit_white_flicker(FREQUENCY, density)
    assert fitted[0] == pytest.approx(white, rel=0.05, abs=1e-18)
    assert fitted[1] == pytest.approx(flicker, rel=0.05, abs=1e-16)


def test_garbled_noise_fails():
    with pytest.raises(ValueError):
        fit.fit_white_flicker(FREQUENCY, np.zeros_like(FREQUENCY))
    with pytest.raises(ValueError):
        fit.fit_white_flicker(FREQUENCY[:2], [1e-8, 1e-8])


def test_pseudo_noise_known_answer():
    # 8kTG at 300 K and 1 pS over (2 pi 10 Hz 50 pF)^2
    density = fit.pseudo_noise(1e-12, 300 - 273.15, 50e-12, [10.0])
    expected = math.sqrt(8 * 1.380649e-23 * 300 * 1e-12) / (2 * math.pi * 10 * 50e-12)
    assert density[0] == pytest.approx(expected)


# ------------------------------------------------------------------------------
# Distortion
# ------------------------------------------------------------------------------

def test_small_cubic_gives_its_third_harmonic():
    # y = x + a3 x^3: HD3 = |a3| A^2 / 4 while it is small
    assert fit.model_thd_db(0.5, -0.004, fit.NO_CLIP, 1.0) == pytest.approx(
        20 * math.log10(0.004 * 0.25 / 4), abs=0.05)


@pytest.mark.parametrize("a3, clip, knee", [(-0.004, 1.05, 6.0), (-0.01, 2.0, 3.3), (0.003, fit.NO_CLIP, 1.0)])
def test_distortion_fit_recovers_known_parameters(a3, clip, knee):
    amplitudes = [0.5, 0.8, 1.0]
    thds = [fit.model_thd_db(amplitude, a3, clip, knee) for amplitude in amplitudes]
    fitted = fit.fit_distortion(amplitudes, thds, sign=1 if a3 > 0 else -1)
    assert fitted[0] == pytest.approx(a3, rel=1e-3)
    assert fitted[1] == pytest.approx(clip, rel=1e-3)
    if clip != fit.NO_CLIP:
        assert fitted[2] == pytest.approx(knee, abs=0.051)


@pytest.mark.parametrize("amplitudes, thds", [
    ([1.0, 0.8, 0.5], [-40, -57, -72]),
    ([0.5, 0.8], [-72, -57]),
    ([0.5, 0.8, 1.0], [-72, -57, 3]),
])
def test_garbled_distortion_fails(amplitudes, thds):
    with pytest.raises(ValueError):
        fit.fit_distortion(amplitudes, thds)


def test_third_harmonic_sign():
    phase = 2 * np.pi * np.arange(1000) / 1000 + 0.3
    assert fit.third_sign(fit.bend(0.5 * np.sin(phase), -0.01, fit.NO_CLIP, 1)) == -1
    assert fit.third_sign(fit.bend(0.5 * np.sin(phase), 0.01, fit.NO_CLIP, 1)) == 1
    assert fit.third_sign(fit.bend(0.5 * np.sin(phase), 0.0, 0.3, 2)) == -1
    with pytest.raises(ValueError):
        fit.third_sign(np.sin(2 * phase))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_top_levels_drop_includes():
    text = model_bench.top_levels()
    assert ".subckt maplead" in text and ".subckt fixture" in text
    assert ".include" not in text.lower()


def test_bench_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_without_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_HEADER"):
        model_bench.prepare(tmp_path)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "thd.txt").write_text("time vout\n0 0\n1e-3 x\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.record_thd(tmp_path / "thd.txt")


def test_missing_figure_fails():
    with pytest.raises(model_bench.BenchError, match="gain_db"):
        model_bench.figures("vout_pp = 1.0\n", ["gain_db"], "gain.sp")


def test_compiled_model_follows_its_equations(tmp_path):
    """The Verilog-A nonlinearity in ngspice gives the THD of the Python one near the clip."""
    if not model_bench.OSDI.is_file() or shutil.which("ngspice") is None:
        pytest.fail("needs make model and ngspice")
    parameters = {"a0": 100.0, "f_low": 0.5, "f_high": 6000.0, "a3": -0.002, "clip": 1.0, "knee": 6.0,
                  "white": 1e-15, "flicker": 1e-13, "g_pseudo": 1e-13, "c_input": 50e-12}
    model_bench.model_card(tmp_path, parameters, 27.0)
    (tmp_path / "maplead.osdi").symlink_to(model_bench.OSDI)
    (tmp_path / "model_thd.sp").write_text((model_bench.DECKS / "model_thd.sp").read_text())
    simulated = model_bench.model_thd(tmp_path, 0.018)
    expected = fit.model_thd_db(100.0 * 0.009, -0.002, 1.0, 6.0)
    assert simulated == pytest.approx(expected, abs=0.5)


def test_compiled_model_noise_and_gain(tmp_path):
    """Midband gain a0 and input noise white + 8kTG/(2 pi f Cin)^2 + both 10 kOhm sources in ngspice."""
    if not model_bench.OSDI.is_file() or shutil.which("ngspice") is None:
        pytest.fail("needs make model and ngspice")
    parameters = {"a0": 100.0, "f_low": 0.05, "f_high": 1e5, "a3": 0.0, "clip": 10.0, "knee": 1.0,
                  "white": 1e-15, "flicker": 4e-14, "g_pseudo": 1e-12, "c_input": 50e-12}
    model_bench.model_card(tmp_path, parameters, 27.0)
    (tmp_path / "maplead.osdi").symlink_to(model_bench.OSDI)
    (tmp_path / "model_ac.sp").write_text((model_bench.DECKS / "model_ac.sp").read_text())
    text = model_bench.ngspice("model_ac.sp", tmp_path, "model_ac.log")
    assert model_bench.figures(text, ["gain_db"], "model_ac.sp")["gain_db"] == pytest.approx(40.0, abs=0.01)

    _, table = model_bench.read_wrdata(tmp_path / "model_noise.txt", columns=2)
    frequency, density = table.T
    kelvin = 300.15
    expected = np.sqrt(1e-15 + 4e-14 / frequency + 2 * 4 * 1.380649e-23 * kelvin * 10e3
                       + fit.pseudo_noise(1e-12, 27.0, 50e-12, frequency) ** 2)
    assert density == pytest.approx(expected, rel=0.01)


# ------------------------------------------------------------------------------
# Share of gmin in the pseudo-resistor conductance
# ------------------------------------------------------------------------------

def test_gmin_share_of_known_parts():
    # 1 pS of device and 3 pS of gmin, then 6 pS at twice gmin
    assert fit.gmin_share(4e-12, 7e-12) == pytest.approx(0.75)
    assert fit.gmin_share(4e-12, 4e-12) == 0.0


def test_gmin_share_refuses_a_falling_or_missing_conductance():
    with pytest.raises(ValueError):
        fit.gmin_share(7e-12, 4e-12)
    with pytest.raises(ValueError):
        fit.gmin_share(-1e-12, 4e-12)
    with pytest.raises(ValueError):
        fit.gmin_share(float("nan"), 4e-12)
