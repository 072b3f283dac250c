# ------------------------------------------------------------------------------
# thd.py : total harmonic distortion of a coherent record
# ------------------------------------------------------------------------------

import math

import numpy as np

HARMONICS = 10
POINTS_PER_PERIOD = 1000


def as_record(values, name="record"):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return number


def thd_db(values, sample_rate, fundamental_hz, harmonics=HARMONICS):
    """THD in dB of harmonics 2..harmonics over the fundamental, on the last whole periods of a uniform record."""
    values = as_record(values)
    sample_rate = _positive(sample_rate, "sample rate")
    fundamental_hz = _positive(fundamental_hz, "fundamental")
    if int(harmonics) != harmonics or harmonics < 2:
        raise ValueError(f"harmonics must be an integer of at least 2, not {harmonics!r}")
    harmonics = int(harmonics)

    points_per_period = sample_rate / fundamental_hz
    if points_per_period <= 2 * harmonics:
        raise ValueError(f"{points_per_period:g} points a period are too few for harmonic {harmonics}"
                         f" (more than {2 * harmonics} needed)")
    available = int(math.floor(values.size / points_per_period + 1e-9))
    if available < 1:
        raise ValueError(f"record of {values.size} points is shorter than one period ({points_per_period:g} points)")

    # Take the most periods that span a whole number of samples, so that
    # every harmonic falls exactly on a bin and no window is needed.
    for periods in range(available, 0, -1):
        length = periods * points_per_period
        if abs(length - round(length)) < 1e-6 * max(1.0, points_per_period):
            break
    else:
        raise ValueError(f"no whole number of periods of {fundamental_hz:g} Hz spans a whole number of samples"
                         f" at {sample_rate:g} Hz")
    length = int(round(length))
    spectrum = np.abs(np.fft.rfft(values[-length:]))

    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise ValueError("the record has no fundamental")
    distortion = math.sqrt(sum(spectrum[order * periods] ** 2 for order in range(2, harmonics + 1)))
    if distortion == 0:
        return -math.inf
    return 20 * math.log10(distortion / fundamental)


def resample_periods(times, values, fundamental_hz, periods=2, points_per_period=POINTS_PER_PERIOD,
                     harmonics=HARMONICS):
    """Uniform samples and their rate over the last whole periods of a transient, by linear interpolation."""
    times = as_record(times, "time record")
    values = as_record(values, "value record")
    fundamental_hz = _positive(fundamental_hz, "fundamental")
    if times.size != values.size:
        raise ValueError(f"time record has {times.size} points but value record has {values.size}")
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a positive integer, not {periods!r}")
    if int(points_per_period) != points_per_period or points_per_period <= 2 * harmonics:
        raise ValueError(f"points_per_period must be an integer above {2 * harmonics}, not {points_per_period!r}")
    steps = np.diff(times)
    if np.any(steps < 0):
        raise ValueError("time record is not increasing")

    # ngspice repeats a time point at breakpoints; keep the last value of each.
    keep = np.append(steps > 0, True)
    times, values = times[keep], values[keep]

    span = periods / fundamental_hz
    start = times[-1] - span
    if start < times[0] - 1e-12 * span:
        raise ValueError(f"record of {times[-1] - times[0]:g} s is shorter than {periods} periods of"
                         f" {fundamental_hz:g} Hz ({span:g} s)")
    inside = np.count_nonzero(times >= start)
    if inside < periods * (2 * harmonics + 1):
        raise ValueError(f"only {inside} points in the last {periods} periods, too few for harmonic {harmonics}")

    count = int(periods * points_per_period)
    sample_rate = fundamental_hz * points_per_period
    grid = start + np.arange(count) / sample_rate
    return np.interp(grid, times, values), sample_rate


def remove_drift(values, periods):
    """A record of whole periods less the straight drift that its first and last periods differ by.

    A high-pass pole far below the tone settles slowly from the start of a
    transient, and its decay reads as a ramp that leaks into every harmonic
    bin. A periodic signal repeats exactly, so the difference between the
    first and last periods is the drift alone.
    """
    values = as_record(values)
    if int(periods) != periods or periods < 2:
        raise ValueError(f"drift needs two or more periods, not {periods!r}")
    periods = int(periods)
    if values.size % periods:
        raise ValueError(f"record of {values.size} points is not {periods} whole periods")
    length = values.size // periods
    slope = np.mean(values[-length:] - values[:length]) / (values.size - length)
    return values - slope * np.arange(values.size)
