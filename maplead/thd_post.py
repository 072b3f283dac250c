# ------------------------------------------------------------------------------
# thd_post.py : THD figure from the thd bench transient
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from maplead import read_wrdata
from maplead.thd import HARMONICS, resample_periods, thd_db

PERIODS = 2


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m maplead.thd_post",
                                     description="Print thd_db from thd.txt in $SIGNOFF_DIR.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="folder of thd.txt (default $SIGNOFF_DIR)")
    parser.add_argument("--fundamental", default=os.environ.get("THD_FUNDAMENTAL_HZ", "100"),
                        help="fundamental in Hz (default $THD_FUNDAMENTAL_HZ or 100)")
    parser.add_argument("--file", default="thd.txt", help="wrdata file in that folder (default thd.txt)")
    parser.add_argument("--end", type=float, help="analyse the periods that end at this time in s (default: the record's end)")
    parser.add_argument("--name", default="thd_db", help="name of the printed figure (default thd_db)")
    options = parser.parse_args(arguments)

    try:
        if not options.dir:
            raise ValueError("SIGNOFF_DIR is not set and no --dir was given")
        fundamental = float(options.fundamental)
        names, table = read_wrdata(Path(options.dir) / options.file)
        if len(names) < 2:
            raise ValueError(f"{options.file} needs columns time and vout, found {' '.join(names)}")
        if options.end is not None:
            if not table[0, 0] < options.end <= table[-1, 0]:
                raise ValueError(f"--end {options.end:g} s lies outside the record, {table[0, 0]:g} s to {table[-1, 0]:g} s")
            table = table[table[:, 0] <= options.end]
        column = names.index("vout") if "vout" in names else 1
        values, sample_rate = resample_periods(table[:, 0], table[:, column], fundamental, periods=PERIODS)
        result = thd_db(values, sample_rate, fundamental, HARMONICS)
        amplitude = 2 * abs(np.fft.rfft(values)[PERIODS]) / values.size
    except ValueError as error:
        print(f"error: thd_post: {error}", file=sys.stderr)
        return 1

    print(f"{options.name} = {result:.3f}")
    print(f"{options.name.removesuffix('_db')}_fundamental_v = {amplitude:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
