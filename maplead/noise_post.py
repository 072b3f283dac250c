# ------------------------------------------------------------------------------
# noise_post.py : noise figures from the noise bench results
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from maplead.noise import (contributions, group, integrate_uv, other_share, pseudo_density, read_figures, read_noise,
                           with_pseudo)

CONDUCTANCES = ("g_pseudo_p", "g_pseudo_n")
MIDBAND_HZ = 100.0

# An extracted cell's devices lose their schematic names and fall into
# "other", so the groups are printed only while that share stays small.
OTHER_SHARE_MAX = 0.10


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m maplead.noise_post",
                                     description="Print vin_uv, vin_sim_uv and pseudo_uv from noise.txt and run.log.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="results folder (default $SIGNOFF_DIR)")
    parser.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP"), help="temperature in C (default $SIGNOFF_TEMP)")
    options = parser.parse_args(arguments)

    try:
        if not options.dir:
            raise ValueError("SIGNOFF_DIR is not set and no --dir was given")
        if options.temp is None:
            raise ValueError("SIGNOFF_TEMP is not set and no --temp was given")
        try:
            temperature = float(options.temp)
        except ValueError:
            raise ValueError(f"temperature {options.temp!r} is not a number") from None

        folder = Path(options.dir)
        frequency, density, transimpedance, gain = read_noise(folder / "noise.txt")
        try:
            log = (folder / "run.log").read_text(errors="replace")
        except OSError as error:
            raise ValueError(f"cannot read {folder / 'run.log'}: {error.strerror or error}") from None
        conductances = read_figures(log, CONDUCTANCES)

        values = list(conductances.values())
        simulated = integrate_uv(frequency, density)
        pseudo = integrate_uv(frequency, pseudo_density(values, temperature, transimpedance, gain))
        total = integrate_uv(frequency, with_pseudo(density, values, temperature, transimpedance, gain))

        devices = contributions(log)
        groups = {}
        if devices:
            midband = float(np.interp(np.log(MIDBAND_HZ), np.log(frequency), gain))
            groups = group(devices, midband)
            share = other_share(groups)
            if share > OTHER_SHARE_MAX:
                print(f"note: noise_post: {100 * share:.0f}% of the device noise has no schematic name,"
                      " so no device groups are printed; take them from a schematic run", file=sys.stderr)
                groups = {}
    except ValueError as error:
        print(f"error: noise_post: {error}", file=sys.stderr)
        return 1

    print(f"vin_uv = {total:.4f}")
    print(f"vin_sim_uv = {simulated:.4f}")
    print(f"pseudo_uv = {pseudo:.4f}")
    for name, value in groups.items():
        print(f"noise_{name}_uv = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
