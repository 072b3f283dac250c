# ------------------------------------------------------------------------------
# model_fit.py : behavioural model parameters from block runs
# ------------------------------------------------------------------------------

import math

import numpy as np

from maplead.noise import BOLTZMANN, KELVIN
from maplead.thd import HARMONICS, as_record, thd_db

# Ports of the cap array seen from XP, and their differential-mode weight when
# AP = +vin/2, AN = -vin/2, OUTN = -vout/2, OUTP = +vout/2 and XN = -vx.
SUMMING_ROW = ("ap", "an", "bp", "bn", "xn", "outp", "outn", "vss")


def _finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value!r}")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return value


def summing_node(row):
    """Signal, feedback and total capacitance of one summing node, from its row of the cap array.

    row maps the names of SUMMING_ROW to the capacitance in F between the
    summing node and that port. The cross terms (AN, OUTP) carry the other
    side's signal, so they count against the input and feedback capacitors.
    """
    missing = [name for name in SUMMING_ROW if name not in row]
    if missing:
        raise ValueError(f"cap array row lacks {', '.join(missing)}")
    values = {name: _finite(row[name], f"capacitance to {name}") for name in SUMMING_ROW}
    if any(value < 0 for value in values.values()):
        raise ValueError("a capacitance of the cap array is negative")
    signal = values["ap"] - values["an"]
    feedback = values["outn"] - values["outp"]
    if signal <= 0 or feedback <= 0:
        raise ValueError("input or feedback capacitor is not larger than its cross term")

    # XN moves against XP, so their coupling counts twice
    total = sum(values.values()) + values["xn"]
    return signal, feedback, total


def closed_loop_gain(row, open_loop, c_ota):
    """Midband gain |vout/vin| of the capacitive-feedback amplifier, V/V.

    open_loop is the OTA's complex differential gain at the same frequency and
    c_ota its differential-mode input capacitance on one side, in F.
    """
    signal, feedback, total = summing_node(row)
    open_loop = complex(open_loop)
    if not (math.isfinite(open_loop.real) and math.isfinite(open_loop.imag)) or abs(open_loop) == 0:
        raise ValueError(f"open-loop gain {open_loop!r} is not usable")
    c_ota = _finite(c_ota, "OTA input capacitance")
    if c_ota < 0:
        raise ValueError("OTA input capacitance is negative")
    return abs(signal / (feedback + (total + c_ota) / open_loop))


def feedback_factor(row, c_ota):
    """beta, the share of the output that the capacitors return to the summing node."""
    _, feedback, total = summing_node(row)
    return feedback / (total + _finite(c_ota, "OTA input capacitance"))


def noise_gain(row, c_ota):
    """Input-referred noise of the OTA over its own input noise, (Ctotal + Cota)/Csignal."""
    signal, _, total = summing_node(row)
    return (total + _finite(c_ota, "OTA input capacitance")) / signal


def high_pole(row, c_ota, f_unity):
    """Upper pole in Hz, beta times the OTA's unity-gain frequency under its load."""
    return feedback_factor(row, c_ota) * _positive(f_unity, "unity-gain frequency")


def gmin_share(conductance, doubled):
    """Share of a conductance that the simulator's gmin adds, from the same
    conductance at twice gmin, taken as linear in gmin. Above one half, f_low
    and the pseudo-resistor noise are bounds set by the simulator."""
    conductance = _positive(conductance, "pseudo-resistor conductance")
    doubled = _positive(doubled, "pseudo-resistor conductance at twice gmin")
    if doubled < conductance * (1 - 1e-6):
        raise ValueError("the conductance fell when gmin was doubled")
    return min(1.0, max(0.0, (doubled - conductance) / conductance))


def low_pole(conductance, c_feedback):
    """Lower pole in Hz of the pseudo-resistor's conductance across Cf."""
    return _positive(conductance, "pseudo-resistor conductance") / (
        2 * math.pi * _positive(c_feedback, "feedback capacitance"))


def fit_white_flicker(frequency, density):
    """(white V^2/Hz, flicker V^2 at 1 Hz) of white + flicker/f, least squares in relative power."""
    frequency = as_record(frequency, "frequency")
    density = as_record(density, "density")
    if frequency.size != density.size or frequency.size < 3:
        raise ValueError("noise fit needs at least three points of frequency and density")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise ValueError("noise fit needs positive frequency and density")
    power = density ** 2
    basis = np.column_stack((np.ones_like(frequency), 1 / frequency)) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    if white < 0 or flicker < 0:
        # one term is absent, so fit the other alone
        fits = []
        for column in (0, 1):
            value = float(np.sum(basis[:, column]) / np.sum(basis[:, column] ** 2))
            error = float(np.sum((basis[:, column] * value - 1) ** 2))
            fits.append((error, column, value))
        _, column, value = min(fits)
        white, flicker = (value, 0.0) if column == 0 else (0.0, value)
    return float(white), float(flicker)


def pseudo_noise(conductance, temperature_c, c_input, frequency):
    """Input-referred density in V/rtHz of both pseudo-resistors, 8kTG/(2 pi f Cin)^2."""
    kelvin = _finite(temperature_c, "temperature") + KELVIN
    frequency = as_record(frequency, "frequency")
    power = 8 * BOLTZMANN * kelvin * _positive(conductance, "pseudo-resistor conductance")
    return np.sqrt(power) / (2 * math.pi * frequency * _positive(c_input, "input capacitance"))


# ------------------------------------------------------------------------------
# Distortion
# ------------------------------------------------------------------------------

POINTS = 1024


def bend(linear, a3, clip, knee):
    """The model's static nonlinearity on the linear differential output, as in maplead.va."""
    linear = np.asarray(linear, dtype=float)
    bent = linear + a3 * linear ** 3
    size = np.abs(bent) / clip
    saturated = np.sign(bent) * clip * np.tanh(np.maximum(size, 1e-300) ** knee) ** (1 / knee)
    return np.where(size > 1e-3, saturated, bent)


def model_thd_db(amplitude, a3, clip, knee, harmonics=HARMONICS):
    """THD in dB of the nonlinearity driven by a sine of this linear output amplitude (V peak)."""
    phase = 2 * math.pi * np.arange(POINTS) / POINTS
    values = bend(amplitude * np.sin(phase), a3, clip, knee)
    return thd_db(values, POINTS, 1.0, harmonics)


def third_sign(values):
    """+1 where the third harmonic expands the peaks of a one-period record, -1 where it compresses them."""
    values = as_record(values, "record")
    spectrum = np.fft.rfft(values - np.mean(values))
    if spectrum.size < 4 or np.argmax(np.abs(spectrum)) != 1:
        raise ValueError("record is too short, or its largest tone is not the fundamental of one period")
    relative = spectrum[3] * np.conj(spectrum[1]) ** 3
    if relative == 0:
        raise ValueError("record has no third harmonic")

    # A compressing cubic puts H3 in phase with sin(3 wt + 3 phi), which the
    # FFT shows at angle(X3) - 3 angle(X1) = pi.
    return 1 if relative.real > 0 else -1


def _bisect(function, low, high, steps=40):
    """Root of an increasing function on a log axis between low and high."""
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


NO_CLIP = 1e3
KNEE_STEPS = (2.0, 0.5, 0.1)
LARGEST_KNEE = 40.0


def fit_distortion(amplitudes, thd_dbs, sign=-1):
    """(a3, clip, knee) that give the measured THD at three or more linear output amplitudes.

    amplitudes are the linear differential output peaks (gain times input) in
    ascending order. The cubic matches the lowest amplitude and the clip level
    the highest, and the knee is chosen for the ones between. A clip that the
    record does not show is left at NO_CLIP.
    """
    amplitudes = as_record(amplitudes, "amplitudes")
    thd_dbs = as_record(thd_dbs, "THD")
    if amplitudes.size != thd_dbs.size or amplitudes.size < 3:
        raise ValueError("distortion fit needs THD at three or more amplitudes")
    if np.any(amplitudes <= 0) or np.any(np.diff(amplitudes) <= 0):
        raise ValueError("amplitudes must be positive and ascending")
    if np.any(thd_dbs >= 0):
        raise ValueError("THD must be below 0 dB")
    if sign not in (1, -1):
        raise ValueError("sign must be +1 or -1")
    low, high = amplitudes[0], amplitudes[-1]

    def cubic_for(clip, knee):
        # |a3| from negligible to a 10% third harmonic at the lowest amplitude
        error = lambda size: model_thd_db(low, sign * size, clip, knee) - thd_dbs[0]
        top = 0.4 / low ** 2
        if error(top) < 0:
            raise ValueError("THD at the lowest amplitude is above what a cubic gives")
        return sign * _bisect(error, 1e-12 / low ** 2, top)

    def clip_for(a3, knee):
        error = lambda clip: thd_dbs[-1] - model_thd_db(high, a3, clip, knee)
        if error(NO_CLIP) < 0:
            return NO_CLIP
        return _bisect(error, high / 100, NO_CLIP)

    def fit(knee):
        clip = NO_CLIP
        for _ in range(12):
            a3 = cubic_for(clip, knee)
            previous, clip = clip, clip_for(a3, knee)
            if abs(clip / previous - 1) < 1e-6:
                break
        a3 = cubic_for(clip, knee)
        error = sum((model_thd_db(amplitude, a3, clip, knee) - value) ** 2
                    for amplitude, value in zip(amplitudes, thd_dbs))
        return error, a3, clip, knee

    # knees on a coarse grid, then finer steps around the best
    best = None
    for knee in np.arange(1.0, LARGEST_KNEE + 1e-9, KNEE_STEPS[0]):
        result = fit(float(knee))
        if best is None or result[0] < best[0] - 1e-9:
            best = result
        if result[2] == NO_CLIP:
            break
    if best[2] != NO_CLIP:
        for coarse, step in zip(KNEE_STEPS, KNEE_STEPS[1:]):
            centre = best[3]
            for knee in np.arange(centre - coarse + step, centre + coarse - step / 2, step):
                if 1.0 <= knee <= LARGEST_KNEE:
                    result = fit(float(knee))
                    if result[0] < best[0] - 1e-9:
                        best = result
    _, a3, clip, knee = best
    return float(a3), float(clip), float(knee)
