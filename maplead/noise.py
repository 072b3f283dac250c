# ------------------------------------------------------------------------------
# noise.py : integrated input noise and pseudo-resistor term
# ------------------------------------------------------------------------------

import math
import re

import numpy as np

from maplead import read_wrdata
from maplead.thd import as_record

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
BAND_HZ = (1.0, 1000.0)

# Device groups of the noise report, first match wins. A device matches on its
# instance path (xf.xd.xota.xip.msky130_fd_pr__pfet_01v8_lvt), so the OTA's
# devices are told apart by their instance names in the OTA netlist.
GROUPS = [
    ("source_resistors", r"^(x\w*\.)?x?r(e|s|src|t)[pn]?(\.|$)"),
    ("modes",            r"(^|\.)x(rld|lo)\."),
    ("switches",         r"(^|\.)x(sw|pr|atb|input_switches|pseudo|restore)\w*\."),
    ("cmfb",             r"(^|\.)xcmfb\w*\."),
    ("bias",             r"(^|\.)xbias\w*\.|(^|\.)xota\w*\.x(pb|nb|rb|rdb)\w*\."),
    ("input_pair",       r"(^|\.)xota\w*\.x(i[pn]|in_[pn]|pair\w*)\."),
    ("folding_sinks",    r"(^|\.)xota\w*\.x(s[pn]|t[pn]|rd[pn]|sink\w*|fold\w*)\."),
    ("pmos_sources",     r"(^|\.)xota\w*\.x(ps[pn]|src\w*)\."),
    ("cascodes",         r"(^|\.)xota\w*\.x(nc[pn]|pc[pn]|cas\w*)\."),
]
OTHER = "other"


def _frequency(frequency):
    frequency = as_record(frequency, "frequency")
    if frequency.size < 2:
        raise ValueError("frequency grid needs at least two points")
    if np.any(frequency <= 0):
        raise ValueError("frequency must be positive")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be strictly increasing")
    return frequency


def _log_interp(point, frequency, density):
    """Density at one frequency, linear in log-log between the grid points around it."""
    upper = int(np.searchsorted(frequency, point))
    if frequency[upper] == point:
        return density[upper]
    lower = upper - 1
    if density[lower] <= 0 or density[upper] <= 0:
        return np.interp(point, frequency[lower:upper + 1], density[lower:upper + 1])
    slope = math.log(density[upper] / density[lower]) / math.log(frequency[upper] / frequency[lower])
    return density[lower] * (point / frequency[lower]) ** slope


def integrate_uv(frequency, density, band=BAND_HZ):
    """uVrms of a density in V/rtHz over the band, trapezoid on the power density."""
    frequency = _frequency(frequency)
    density = as_record(density, "density")
    if density.size != frequency.size:
        raise ValueError(f"density has {density.size} points but frequency has {frequency.size}")
    if np.any(density < 0):
        raise ValueError("density must not be negative")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"frequency grid {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not cover"
                         f" {low:g} Hz to {high:g} Hz")
    low, high = max(low, frequency[0]), min(high, frequency[-1])

    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([_log_interp(low, frequency, density)], density[inside],
                             [_log_interp(high, frequency, density)]))
    power = values ** 2
    return 1e6 * math.sqrt(float(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2))


def pseudo_density(conductances, temperature_c, transimpedance, gain):
    """Input-referred density in V/rtHz of the thermal noise 4kTG of each pseudo-resistor."""
    transimpedance = as_record(transimpedance, "transimpedance")
    gain = as_record(gain, "gain")
    if transimpedance.size != gain.size:
        raise ValueError(f"transimpedance has {transimpedance.size} points but gain has {gain.size}")
    if np.any(gain == 0):
        raise ValueError("gain is zero at some frequency")
    conductances = as_record(conductances, "conductance")
    if np.any(conductances < 0):
        raise ValueError("conductance must not be negative")
    kelvin = float(temperature_c) + KELVIN
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise ValueError(f"temperature {temperature_c!r} C is not physical")
    current = 4 * BOLTZMANN * kelvin * float(np.sum(conductances))
    return np.sqrt(current) * np.abs(transimpedance) / np.abs(gain)


def with_pseudo(density, conductances, temperature_c, transimpedance, gain):
    """Simulated input density with the pseudo-resistor term added in power."""
    density = as_record(density, "density")
    extra = pseudo_density(conductances, temperature_c, transimpedance, gain)
    if extra.size != density.size:
        raise ValueError(f"density has {density.size} points but the transfer has {extra.size}")
    return np.sqrt(density ** 2 + extra ** 2)


def read_noise(path):
    """Frequency, input density, transimpedance and gain from the noise bench's wrdata file."""
    _, table = read_wrdata(path, columns=4)
    frequency, density, transimpedance, gain = table.T
    _frequency(frequency)
    for values, name in ((density, "inoise"), (transimpedance, "zt"), (gain, "gain")):
        as_record(values, f"{path} column {name}")
    return frequency, density, transimpedance, gain


def read_figures(text, names):
    """The last value of each 'name = number' line of a log, for the given names."""
    found = {}
    for name in names:
        values = re.findall(rf"(?mi)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not values:
            raise ValueError(f"no line '{name} = ...' in the log")
        try:
            found[name] = float(values[-1])
        except ValueError:
            raise ValueError(f"'{name} = {values[-1]}' is not a number") from None
        if not math.isfinite(found[name]):
            raise ValueError(f"'{name} = {values[-1]}' is not finite")
    return found


def contributions(text):
    """{device: output Vrms} of the device totals in ngspice's noise2 'print all' lines."""
    lines = dict(re.findall(r"(?m)^\s*onoise_total[._](\S+)\s*=\s*(\S+)", text))

    # A device total has sub-sources (_thermal, .1overf, .id ...) named after it.
    totals = {}
    for name, value in lines.items():
        if any(other != name and other.startswith(name) and other[len(name)] in "._" for other in lines):
            try:
                volts = float(value)
            except ValueError:
                raise ValueError(f"noise of {name} is not a number: {value}") from None
            totals[re.sub(r"^[a-z]\.(?=x)", "", name.lower())] = volts
    return totals


def group(devices, gain, groups=GROUPS):
    """{group: input-referred uVrms} of device output totals, root-sum-square within each group."""
    if not math.isfinite(gain) or gain <= 0:
        raise ValueError(f"midband gain must be positive, not {gain!r}")
    power = {name: 0.0 for name, _ in groups} | {OTHER: 0.0}
    for device, volts in devices.items():
        name = next((name for name, pattern in groups if re.search(pattern, device)), OTHER)
        power[name] += volts ** 2
    return {name: 1e6 * math.sqrt(total) / gain for name, total in power.items()}


def other_share(groups):
    """Share of the grouped noise power that fell into no named group."""
    total = sum(value ** 2 for value in groups.values())
    if total <= 0:
        raise ValueError("no device noise to group")
    return groups.get(OTHER, 0.0) ** 2 / total
