# ------------------------------------------------------------------------------
# test_thd.py : THD code and thd_post
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from maplead import read_wrdata
from maplead import thd_post
from maplead.thd import resample_periods, thd_db

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RATE = 100e3
FUNDAMENTAL = 100.0


def tone(levels_db=(), periods=3, rate=RATE, fundamental=FUNDAMENTAL, offset=0.0):
    """Unit sine plus harmonics given as {order: level in dB}, with a phase on each."""
    time = np.arange(int(round(periods * rate / fundamental))) / rate
    omega = 2 * math.pi * fundamental
    signal = offset + np.sin(omega * time)
    for order, level in dict(levels_db).items():
        signal += 10 ** (level / 20) * np.sin(order * omega * time + 0.1 * order)
    return signal


# ------------------------------------------------------------------------------
# thd_db
# ------------------------------------------------------------------------------

def test_pure_sine_reads_below_minus_100_db():
    assert thd_db(tone(offset=0.3), RATE, FUNDAMENTAL) < -100


def test_third_harmonic_at_minus_60_db():
    assert thd_db(tone({3: -60}), RATE, FUNDAMENTAL) == pytest.approx(-60, abs=0.1)


def test_double_amplitude_reads_6_db_higher():
    single = thd_db(tone({3: -60}), RATE, FUNDAMENTAL)
    double = thd_db(tone({3: -60 + 20 * math.log10(2)}), RATE, FUNDAMENTAL)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.01)


def test_two_harmonics_add_as_root_sum_square():
    expected = 10 * math.log10(10 ** (-66 / 10) + 10 ** (-60 / 10))
    assert thd_db(tone({2: -66, 3: -60}), RATE, FUNDAMENTAL) == pytest.approx(expected, abs=0.01)


def test_harmonic_above_the_count_is_ignored():
    assert thd_db(tone({5: -60}), RATE, FUNDAMENTAL, harmonics=4) < -100


def test_partial_period_at_the_start_is_dropped():
    signal = tone({3: -60}, periods=2.37)
    assert thd_db(signal, RATE, FUNDAMENTAL) == pytest.approx(-60, abs=0.1)


def test_rate_with_fractional_points_a_period():
    rate = 100e3 / 3
    signal = tone({2: -50}, periods=4, rate=rate)
    assert thd_db(signal, rate, FUNDAMENTAL) == pytest.approx(-50, abs=0.01)


@pytest.mark.parametrize("values, message", [
    (None, "missing"),
    ([], "empty"),
    (["a", "b", "c"], "not numeric"),
    (np.full(3000, np.nan), "NaN"),
    (np.sin(np.arange(500) / 100), "shorter than one period"),
])
def test_bad_record_fails_with_a_message(values, message):
    with pytest.raises(ValueError, match=message):
        thd_db(values, RATE, FUNDAMENTAL)


def test_too_few_points_a_period_fails():
    with pytest.raises(ValueError, match="too few"):
        thd_db(tone(rate=1500), 1500, FUNDAMENTAL, harmonics=10)


def test_no_fundamental_fails():
    with pytest.raises(ValueError, match="no fundamental"):
        thd_db(np.zeros(3000), RATE, FUNDAMENTAL)


# ------------------------------------------------------------------------------
# resample_periods
# ------------------------------------------------------------------------------

def test_resampled_transient_keeps_the_harmonic():
    generator = np.random.default_rng(5)
    times = np.concatenate(([0], np.cumsum(generator.uniform(5e-6, 15e-6, 3000))))
    omega = 2 * math.pi * FUNDAMENTAL
    values = np.sin(omega * times) + 1e-3 * np.sin(3 * omega * times)
    uniform, rate = resample_periods(times, values, FUNDAMENTAL, periods=2)
    assert uniform.size == 2 * rate / FUNDAMENTAL
    assert thd_db(uniform, rate, FUNDAMENTAL) == pytest.approx(-60, abs=0.1)


def test_repeated_time_points_are_accepted():
    times = np.linspace(0, 0.03, 3001)
    times = np.insert(times, 1500, times[1500])
    values = np.sin(2 * math.pi * FUNDAMENTAL * times)
    resample_periods(times, values, FUNDAMENTAL)


@pytest.mark.parametrize("times, values, message", [
    (np.linspace(0, 0.015, 2000), np.zeros(2000), "shorter than 2 periods"),
    (np.linspace(0, 0.03, 30), np.zeros(30), "too few"),
    (np.linspace(0.03, 0, 3000), np.zeros(3000), "not increasing"),
    (np.linspace(0, 0.03, 3000), np.zeros(2999), "points"),
    (np.linspace(0, 0.03, 3000), np.full(3000, np.nan), "NaN"),
])
def test_bad_transient_fails_with_a_message(times, values, message):
    with pytest.raises(ValueError, match=message):
        resample_periods(times, values, FUNDAMENTAL, periods=2)


# ------------------------------------------------------------------------------
# thd_post
# ------------------------------------------------------------------------------

def run_post(capsys, *arguments):
    code = thd_post.main(list(arguments))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figure(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " = "))
    return float(line.split("=")[1])


def test_post_reads_the_third_harmonic(capsys):
    code, out, _ = run_post(capsys, "--dir", str(CASES / "thd_h3"))
    assert code == 0
    assert figure(out, "thd_db") == pytest.approx(-60, abs=0.05)


def test_post_takes_another_fundamental(capsys):
    expected = 10 * math.log10(10 ** (-66 / 10) + 10 ** (-60 / 10))
    code, out, _ = run_post(capsys, "--dir", str(CASES / "thd_h2h3_50hz"), "--fundamental", "50")
    assert code == 0
    assert figure(out, "thd_db") == pytest.approx(expected, abs=0.05)


def test_post_fails_on_a_short_record(capsys):
    code, out, err = run_post(capsys, "--dir", str(CASES / "thd_short"))
    assert code != 0 and "thd_db" not in out and "shorter" in err


def test_post_fails_on_a_missing_file(capsys, tmp_path):
    code, out, err = run_post(capsys, "--dir", str(tmp_path))
    assert code != 0 and "thd_db" not in out and "thd.txt" in err


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time vout\n", "no data"),
    (" time vout\n 0 0.1\n 1e-5 oops\n", "not numeric"),
    (" time vout\n 0 0.1 0.2\n", "values for 2 columns"),
    (" 0 0.1\n 1e-5 0.2\n", "header"),
])
def test_post_fails_on_garbled_data(capsys, tmp_path, text, message):
    (tmp_path / "thd.txt").write_text(text)
    code, out, err = run_post(capsys, "--dir", str(tmp_path))
    assert code != 0 and "thd_db" not in out and message in err


def write_record(folder, periods_clean, periods_distorted, level_db=-40):
    """Distorted periods first, clean periods after, 400 points a period of 100 Hz."""
    rate = 400 * FUNDAMENTAL
    time = np.arange(int((periods_clean + periods_distorted) * 400)) / rate
    signal = np.sin(2 * math.pi * FUNDAMENTAL * time)
    early = time < periods_distorted / FUNDAMENTAL
    signal[early] += 10 ** (level_db / 20) * np.sin(3 * 2 * math.pi * FUNDAMENTAL * time[early])
    lines = [" time vout"] + [f" {t:.9e} {v:.9e}" for t, v in zip(time, signal)]
    (folder / "early.txt").write_text("\n".join(lines) + "\n")
    return periods_distorted / FUNDAMENTAL


def test_post_reads_the_periods_before_end(capsys, tmp_path):
    end = write_record(tmp_path, periods_clean=4, periods_distorted=3)
    code, out, _ = run_post(capsys, "--dir", str(tmp_path), "--file", "early.txt", "--end", f"{end}", "--name", "early_thd_db")
    assert code == 0
    assert figure(out, "early_thd_db") == pytest.approx(-40, abs=0.1)
    code, out, _ = run_post(capsys, "--dir", str(tmp_path), "--file", "early.txt", "--name", "late_thd_db")
    assert code == 0
    assert figure(out, "late_thd_db") < -100


@pytest.mark.parametrize("end", ["-1", "1", "0.005"])
def test_post_fails_on_an_end_outside_the_record_or_too_early(capsys, tmp_path, end):
    write_record(tmp_path, periods_clean=4, periods_distorted=3)
    code, out, err = run_post(capsys, "--dir", str(tmp_path), "--file", "early.txt", "--end", end)
    assert code != 0 and "thd_db" not in out and err


def test_post_runs_as_a_module():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "thd_h3"))
    environment.pop("THD_FUNDAMENTAL_HZ", None)
    done = subprocess.run([sys.executable, "-m", "maplead.thd_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "thd_db") == pytest.approx(-60, abs=0.05)


def test_post_module_fails_without_signoff_dir():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "maplead.thd_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


def test_reader_gives_names_and_columns():
    names, table = read_wrdata(CASES / "thd_h3" / "thd.txt")
    assert names == ["time", "vout"] and table.shape[1] == 2


# ------------------------------------------------------------------------------
# Drift removal
# ------------------------------------------------------------------------------

def test_drift_removal_restores_the_periodic_record():
    from maplead.thd import remove_drift
    phase = 2 * np.pi * np.arange(2000) / 1000
    tone = np.sin(phase) + 1e-3 * np.sin(3 * phase)
    drifting = tone + 0.02 * np.arange(2000) / 2000 + 0.5
    assert np.allclose(remove_drift(drifting, 2), tone + 0.5, atol=1e-12)
    assert thd_db(remove_drift(drifting, 2), 1000, 1.0) == pytest.approx(-60.0, abs=1e-6)
    assert thd_db(drifting, 1000, 1.0) > -55


def test_drift_removal_needs_whole_periods():
    from maplead.thd import remove_drift
    with pytest.raises(ValueError):
        remove_drift(np.zeros(1001), 2)
    with pytest.raises(ValueError):
        remove_drift(np.zeros(1000), 1)
