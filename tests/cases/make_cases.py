# ------------------------------------------------------------------------------
# make_cases.py : writes the post-processing test cases
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
FUNDAMENTAL = 100.0
CIN, CF = 50e-12, 0.5e-12


def write(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" " + "".join(f"{name:<16}" for name in names).rstrip()]
    lines += [" " + "".join(f"{value: .8e} " for value in row).rstrip() for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def transient_times(periods, points_per_period, seed):
    # Uneven steps, with one breakpoint repeated as ngspice does
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, int(periods * points_per_period))
    times = np.concatenate(([0.0], np.cumsum(steps)))
    times *= periods / FUNDAMENTAL / times[-1]
    return np.insert(times, len(times) // 2, times[len(times) // 2])


def thd_cases():
    # Third harmonic 60 dB down, with an offset and a start-up ramp before the last two periods
    times = transient_times(3, 400, seed=1)
    omega = 2 * math.pi * FUNDAMENTAL
    vout = 0.02 + 0.5 * np.sin(omega * times) + 0.5e-3 * np.sin(3 * omega * times + 0.3)
    vout[times < 0.8 / FUNDAMENTAL] *= times[times < 0.8 / FUNDAMENTAL] * FUNDAMENTAL / 0.8
    write(HERE / "thd_h3" / "thd.txt", ["time", "vout"], [times, vout])

    # Harmonics 2 and 3 at -66 dB and -60 dB, read with the fundamental at 50 Hz
    times = transient_times(2.5, 400, seed=2) * 2
    omega = math.pi * FUNDAMENTAL
    vout = 0.25 * np.sin(omega * times) + 0.25e-3 * 10 ** (-6 / 20) * np.sin(2 * omega * times) \
        + 0.25e-3 * np.cos(3 * omega * times)
    write(HERE / "thd_h2h3_50hz" / "thd.txt", ["time", "vout"], [times, vout])

    # One and a half periods, short of the two analysed
    times = transient_times(1.5, 400, seed=3)
    write(HERE / "thd_short" / "thd.txt", ["time", "vout"], [times, np.sin(2 * math.pi * FUNDAMENTAL * times)])


def noise_case():
    # 100 nV/rtHz white, ideal capacitive feedback, 0.1 pS on each side
    frequency = np.logspace(-0.3, 3.3, 181)
    density = np.full_like(frequency, 100e-9)
    transimpedance = 1 / (2 * math.pi * frequency * CF)
    gain = np.full_like(frequency, CIN / CF)
    folder = HERE / "noise_white"
    write(folder / "noise.txt", ["frequency", "inoise", "zt", "gain"], [frequency, density, transimpedance, gain])

    model = "msky130_fd_pr__pfet_01v8_lvt"
    log = [
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "g_pseudo_p = 1.000000e-13",
        "g_pseudo_n = 1.000000e-13",
        "inoise_total = 3.000000e-06",
        f"inoise_total.m.xdut.xota.xip.{model} = 2.000000e-06",
        "onoise_total = 5.000000e-04",
        f"onoise_total.m.xdut.xota.xip.{model} = 3.000000e-04",
        f"onoise_total.m.xdut.xota.xip.{model}.1overf = 2.800000e-04",
        f"onoise_total.m.xdut.xota.xip.{model}.id = 1.077033e-04",
        f"onoise_total.m.xdut.xota.xin.{model} = 4.000000e-04",
        f"onoise_total.m.xdut.xota.xin.{model}.1overf = 4.000000e-04",
        "onoise_total.m.xdut.xota.xsp.msky130_fd_pr__nfet_01v8 = 2.000000e-04",
        "onoise_total.m.xdut.xota.xsp.msky130_fd_pr__nfet_01v8.id = 2.000000e-04",
        "onoise_total_rsp = 6.000000e-05",
        "onoise_total_rsp_thermal = 6.000000e-05",
        "onoise_total_rsp_1overf = 0.000000e+00",
        "onoise_total_rsn = 8.000000e-05",
        "onoise_total_rsn_thermal = 8.000000e-05",
        "onoise_total_rsn_1overf = 0.000000e+00",
        "onoise_total_r.xdut.xbias.xr1.rbody = 1.000000e-05",
        "onoise_total_r.xdut.xbias.xr1.rbody_thermal = 1.000000e-05",
        "onoise_total_c.xdut.xstray.c1 = 5.000000e-05",
        "onoise_total_c.xdut.xstray.c1_x = 5.000000e-05",
    ]
    (folder / "run.log").write_text("\n".join(log) + "\n")

    # The same, with the OTA extracted: its devices renumbered as Magic writes them
    extracted = HERE / "noise_extracted"
    extracted.mkdir(exist_ok=True)
    (extracted / "noise.txt").write_text((folder / "noise.txt").read_text())
    renamed = "\n".join(log).replace(".xip.", ".x0.").replace(".xin.", ".x1.").replace(".xsp.", ".x2.")
    (extracted / "run.log").write_text(renamed + "\n")


if __name__ == "__main__":
    thd_cases()
    noise_case()
