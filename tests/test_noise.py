# ------------------------------------------------------------------------------
# test_noise.py : noise integration, pseudo-resistor term and noise_post
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from maplead import noise_post
from maplead.noise import (BOLTZMANN, contributions, group, integrate_uv, other_share, pseudo_density,
                           read_figures, read_noise, with_pseudo)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CIN, CF = 50e-12, 0.5e-12


def grid(low=1.0, high=1000.0, per_decade=50):
    return np.logspace(math.log10(low), math.log10(high), int(round(per_decade * math.log10(high / low))) + 1)


def pseudo_closed_form_uv(conductance, temperature_c, low=1.0, high=1000.0):
    kelvin = temperature_c + 273.15
    return 1e6 * math.sqrt(4 * BOLTZMANN * kelvin * conductance * (1 / low - 1 / high) / (2 * math.pi * CIN) ** 2)


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def test_white_density_integrates_to_density_times_root_bandwidth():
    frequency = grid()
    assert integrate_uv(frequency, np.full_like(frequency, 20e-9)) == pytest.approx(
        20e-3 * math.sqrt(999), rel=0.005)


def test_white_density_on_a_linear_grid():
    frequency = np.linspace(1, 1000, 37)
    assert integrate_uv(frequency, np.full_like(frequency, 1e-6)) == pytest.approx(math.sqrt(999), rel=1e-9)


def test_flicker_density_integrates_to_root_k_ln_1000():
    frequency = grid()
    k = 1e-12
    assert integrate_uv(frequency, np.sqrt(k / frequency)) == pytest.approx(
        1e6 * math.sqrt(k * math.log(1000)), rel=0.005)


@pytest.mark.parametrize("shape", ["white", "flicker"])
def test_band_is_cut_at_the_limits(shape):
    inside, wide = grid(), grid(0.1, 1e5, per_decade=50) * 1.013
    density = (lambda f: np.full_like(f, 1e-8)) if shape == "white" else (lambda f: np.sqrt(1e-14 / f))
    assert integrate_uv(wide, density(wide)) == pytest.approx(integrate_uv(inside, density(inside)), rel=0.002)


def test_narrow_grid_fails():
    frequency = grid(2, 1000)
    with pytest.raises(ValueError, match="does not cover"):
        integrate_uv(frequency, np.ones_like(frequency))


@pytest.mark.parametrize("frequency, density, message", [
    (None, [1, 1], "missing"),
    ([], [], "empty"),
    (["one", "two"], [1, 1], "not numeric"),
    ([1, 1000], ["a", "b"], "not numeric"),
    ([1, 1000], [1, np.nan], "NaN"),
    ([-1, 1000], [1, 1], "positive"),
    ([1, 1000, 500, 2000], [1, 1, 1, 1], "increasing"),
    ([1, 1000, 1000], [1, 1, 1], "increasing"),
    ([1, 1000], [1, -1], "negative"),
    ([1, 1000], [1, 1, 1], "points"),
])
def test_bad_input_fails(frequency, density, message):
    with pytest.raises(ValueError, match=message):
        integrate_uv(frequency, density)


# ------------------------------------------------------------------------------
# Pseudo-resistor term
# ------------------------------------------------------------------------------

def feedback(frequency):
    return 1 / (2 * math.pi * frequency * CF), np.full_like(frequency, CIN / CF)


@pytest.mark.parametrize("temperature", [0.0, 27.0, 70.0])
def test_pseudo_term_matches_the_closed_form(temperature):
    frequency = grid(per_decade=200)
    transimpedance, gain = feedback(frequency)
    conductance = 2e-13
    density = pseudo_density([conductance], temperature, transimpedance, gain)
    assert integrate_uv(frequency, density) == pytest.approx(
        pseudo_closed_form_uv(conductance, temperature), rel=0.001)


def test_two_sides_add_in_power():
    frequency = grid(per_decade=200)
    transimpedance, gain = feedback(frequency)
    both = integrate_uv(frequency, pseudo_density([1e-13, 3e-13], 27, transimpedance, gain))
    assert both == pytest.approx(math.hypot(pseudo_closed_form_uv(1e-13, 27), pseudo_closed_form_uv(3e-13, 27)),
                                 rel=0.001)


def test_doubling_conductance_doubles_the_power_exactly():
    frequency = grid()
    transimpedance, gain = feedback(frequency)
    single = integrate_uv(frequency, pseudo_density([1e-13], 27, transimpedance, gain))
    double = integrate_uv(frequency, pseudo_density([2e-13], 27, transimpedance, gain))
    assert (double / single) ** 2 == pytest.approx(2, rel=1e-12)


def test_term_adds_in_power_to_the_simulated_density():
    frequency = grid()
    transimpedance, gain = feedback(frequency)
    simulated = np.full_like(frequency, 50e-9)
    total = integrate_uv(frequency, with_pseudo(simulated, [1e-13], 27, transimpedance, gain))
    parts = math.hypot(integrate_uv(frequency, simulated),
                       integrate_uv(frequency, pseudo_density([1e-13], 27, transimpedance, gain)))
    assert total == pytest.approx(parts, rel=0.001)


@pytest.mark.parametrize("conductances, temperature, message", [
    ([-1e-13], 27, "negative"),
    ([np.nan], 27, "NaN"),
    ([1e-13], -300, "not physical"),
])
def test_bad_pseudo_input_fails(conductances, temperature, message):
    frequency = grid()
    transimpedance, gain = feedback(frequency)
    with pytest.raises(ValueError, match=message):
        pseudo_density(conductances, temperature, transimpedance, gain)


def test_zero_gain_fails():
    with pytest.raises(ValueError, match="gain is zero"):
        pseudo_density([1e-13], 27, [1.0, 1.0], [1.0, 0.0])


# ------------------------------------------------------------------------------
# Readers and device groups
# ------------------------------------------------------------------------------

def test_reader_gives_four_columns():
    frequency, density, transimpedance, gain = read_noise(CASES / "noise_white" / "noise.txt")
    assert frequency.size == density.size == transimpedance.size == gain.size > 100


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" frequency inoise zt gain\n", "no data"),
    (" frequency inoise zt gain\n 1 1e-8 1e9 100\n 2 1e-8 bad 100\n", "not numeric"),
    (" frequency inoise zt gain\n 1 1e-8 1e9 100\n 2 1e-8 nan 100\n", "NaN"),
    (" frequency inoise zt zt gain\n 1 1e-8 1e9 0 100\n", "expected 4"),
    (" frequency inoise zt gain\n 1 1e-8 1e9 100\n 0.5 1e-8 1e9 100\n", "increasing"),
    (" frequency inoise zt gain\n -1 1e-8 1e9 100\n 2 1e-8 1e9 100\n", "positive"),
])
def test_garbled_noise_file_fails(tmp_path, text, message):
    (tmp_path / "noise.txt").write_text(text)
    with pytest.raises(ValueError, match=message):
        read_noise(tmp_path / "noise.txt")


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_noise(tmp_path / "noise.txt")


def test_figures_take_the_last_value():
    assert read_figures("g_pseudo_p = 1e-13\ng_pseudo_p = 2.5e-13\n", ["g_pseudo_p"]) == {"g_pseudo_p": 2.5e-13}


@pytest.mark.parametrize("text, message", [
    ("g_pseudo_n = 1e-13\n", "no line"),
    ("g_pseudo_p = failed\n", "not a number"),
    ("g_pseudo_p = nan\n", "not finite"),
])
def test_bad_figures_fail(text, message):
    with pytest.raises(ValueError, match=message):
        read_figures(text, ["g_pseudo_p"])


def test_contributions_keep_device_totals_only():
    devices = contributions((CASES / "noise_white" / "run.log").read_text())
    assert devices["xdut.xota.xip.msky130_fd_pr__pfet_01v8_lvt"] == 3e-4
    assert devices["rsp"] == 6e-5
    assert devices["xdut.xbias.xr1.rbody"] == 1e-5
    assert not any(name.endswith(("_thermal", ".id", ".1overf")) for name in devices)
    assert len(devices) == 7


def test_groups_add_in_power_and_refer_to_the_input():
    groups = group({"xdut.xota.xip.m": 3e-4, "xdut.xota.xin.m": 4e-4, "rsp": 1e-4, "xdut.xq": 2e-4}, 100)
    assert groups["input_pair"] == pytest.approx(5.0)
    assert groups["source_resistors"] == pytest.approx(1.0)
    assert groups["other"] == pytest.approx(2.0)
    assert groups["cmfb"] == 0


@pytest.mark.parametrize("device, expected", [
    ("xf.xd.xota.xip.msky130_fd_pr__pfet_01v8_lvt", "input_pair"),
    ("xf.xd.xota.xin.msky130_fd_pr__pfet_01v8_lvt", "input_pair"),
    ("xf.xd.xota.xsn.msky130_fd_pr__nfet_01v8", "folding_sinks"),
    ("xf.xd.xota.xtp.msky130_fd_pr__nfet_01v8", "folding_sinks"),
    ("xf.xd.xota.xrdp.rbody", "folding_sinks"),
    ("xf.xd.xota.xpsn.msky130_fd_pr__pfet_01v8_lvt", "pmos_sources"),
    ("xf.xd.xota.xncp.msky130_fd_pr__nfet_01v8", "cascodes"),
    ("xf.xd.xota.xpcn.msky130_fd_pr__pfet_01v8_lvt", "cascodes"),
    ("xf.xd.xota.xnb1.msky130_fd_pr__nfet_01v8", "bias"),
    ("xf.xd.xota.xrdb3.rbody", "bias"),
    ("xf.xd.xbias.xr1.rbody", "bias"),
    ("xf.xd.xcmfb.xsao.msky130_fd_pr__pfet_01v8_lvt", "cmfb"),
    ("xf.xd.xswp.xeln.msky130_fd_pr__nfet_01v8_lvt", "switches"),
    ("xf.xd.xprn.xwl1.dsky130_fd_pr__model__parasitic__diode_pd2nw", "switches"),
    ("xf.xd.xatb.xnn.msky130_fd_pr__nfet_01v8_lvt", "switches"),
    ("xf.rep", "source_resistors"),
    ("xf.ren", "source_resistors"),
    ("rsp", "source_resistors"),
    ("xrsn.rbody", "source_resistors"),
    ("xf.xd.xrld.xsw1.msky130_fd_pr__pfet_01v8_lvt", "modes"),
    ("xf.xd.xlo.xpu.msky130_fd_pr__pfet_01v8", "modes"),
    ("xf.xlod.x1.msky130_fd_pr__nfet_01v8", "other"),
    ("xf.rbp", "other"),
    ("xf.xd.xota.xt.msky130_fd_pr__pfet_01v8_lvt", "other"),
    ("xf.xd.xcap.c1", "other"),
])
def test_group_patterns(device, expected):
    groups = group({device: 1e-4}, 100)
    assert groups[expected] == pytest.approx(1.0)


# ------------------------------------------------------------------------------
# noise_post
# ------------------------------------------------------------------------------

def run_post(capsys, *arguments):
    code = noise_post.main(list(arguments))
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def test_post_on_the_white_case(capsys):
    code, figures, _ = run_post(capsys, "--dir", str(CASES / "noise_white"), "--temp", "27")
    simulated = 0.1 * math.sqrt(999)
    pseudo = pseudo_closed_form_uv(2e-13, 27)
    assert code == 0
    assert figures["vin_sim_uv"] == pytest.approx(simulated, rel=0.001)
    assert figures["pseudo_uv"] == pytest.approx(pseudo, rel=0.005)
    assert figures["vin_uv"] == pytest.approx(math.hypot(simulated, pseudo), rel=0.001)
    assert figures["noise_input_pair_uv"] == pytest.approx(5.0)
    assert figures["noise_folding_sinks_uv"] == pytest.approx(2.0)
    assert figures["noise_source_resistors_uv"] == pytest.approx(1.0)


def test_post_drops_the_groups_of_an_extracted_cell(capsys):
    code, figures, err = run_post(capsys, "--dir", str(CASES / "noise_extracted"), "--temp", "27")
    _, schematic, _ = run_post(capsys, "--dir", str(CASES / "noise_white"), "--temp", "27")
    assert code == 0
    assert figures["vin_uv"] == pytest.approx(schematic["vin_uv"])
    assert not any(name.startswith("noise_") for name in figures)
    assert "no schematic name" in err


@pytest.mark.parametrize("groups, share", [
    ({"input_pair": 3.0, "other": 4.0}, 0.64),
    ({"other": 3.0, "input_pair": 4.0}, 0.36),
    ({"input_pair": 3.0}, 0.0),
])
def test_other_share_is_a_power_share(groups, share):
    assert other_share(groups) == pytest.approx(share)


def test_other_share_of_nothing_fails():
    with pytest.raises(ValueError, match="no device noise"):
        other_share({"input_pair": 0.0, "other": 0.0})


def test_post_follows_the_temperature(capsys):
    _, cold, _ = run_post(capsys, "--dir", str(CASES / "noise_white"), "--temp", "0")
    _, hot, _ = run_post(capsys, "--dir", str(CASES / "noise_white"), "--temp", "70")
    assert (hot["pseudo_uv"] / cold["pseudo_uv"]) ** 2 == pytest.approx(343.15 / 273.15, rel=1e-3)


def test_post_fails_on_a_missing_noise_file(capsys, tmp_path):
    (tmp_path / "run.log").write_text("g_pseudo_p = 1e-13\ng_pseudo_n = 1e-13\n")
    code, figures, err = run_post(capsys, "--dir", str(tmp_path), "--temp", "27")
    assert code != 0 and not figures and "noise.txt" in err


def test_post_fails_on_a_missing_log(capsys, tmp_path):
    (tmp_path / "noise.txt").write_text((CASES / "noise_white" / "noise.txt").read_text())
    code, figures, err = run_post(capsys, "--dir", str(tmp_path), "--temp", "27")
    assert code != 0 and not figures and "run.log" in err


def test_post_fails_on_a_missing_conductance(capsys, tmp_path):
    (tmp_path / "noise.txt").write_text((CASES / "noise_white" / "noise.txt").read_text())
    (tmp_path / "run.log").write_text("g_pseudo_p = 1e-13\n")
    code, figures, err = run_post(capsys, "--dir", str(tmp_path), "--temp", "27")
    assert code != 0 and not figures and "g_pseudo_n" in err


@pytest.mark.parametrize("temperature", [None, "warm"])
def test_post_fails_on_a_bad_temperature(capsys, monkeypatch, temperature):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    arguments = ["--dir", str(CASES / "noise_white")] + ([] if temperature is None else ["--temp", temperature])
    code, figures, err = run_post(capsys, *arguments)
    assert code != 0 and not figures
    assert "temperature" in err or "SIGNOFF_TEMP" in err


def test_post_runs_as_a_module():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "noise_white"), SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, "-m", "maplead.noise_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "vin_uv = " in done.stdout and "pseudo_uv = " in done.stdout


def test_garbled_contribution_fails():
    with pytest.raises(ValueError, match="not a number"):
        contributions("onoise_total_rsp = oops\nonoise_total_rsp_thermal = 1e-5\n")
