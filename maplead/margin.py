# ------------------------------------------------------------------------------
# margin.py : least Vds - Vdsat of each block from ngspice show
# ------------------------------------------------------------------------------
"""Reads the tables that `show m : vds vdsat id` prints after an .op and gives,
for each judged block, its least saturation margin in mV.

ngspice prints the device names cut to 20 characters (m.xf.xd.xota.xpb1.ms),
which still holds the block's instance name. Its vds and vdsat are the
magnitudes for either polarity, and vds turns negative when the device runs
with source and drain swapped, as an extracted device can."""

import math
import re
import sys
from pathlib import Path

FIELDS = ("vds", "vdsat", "id")
# Below this a device is not judged. Every finger that carries bias current
# in the judged blocks has 0.1 uA or more at every corner, while the start-up
# branch, which sits in triode once the core runs, has at most 50 nA (row
# startup_current). Extraction renames devices, so the current tells them
# apart, not the name.
LEAST_CURRENT = 75e-9


def read_show(text):
    """{device: {vds, vdsat, id}} from the text of one or more show tables."""
    devices, columns = {}, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            columns = words[1:]
            for name in columns:
                devices.setdefault(name, {})
        elif words[0] in FIELDS and columns:
            if len(words) != len(columns) + 1:
                raise ValueError(f"show table line '{line.strip()}' has {len(words) - 1} values for {len(columns)} devices")
            for name, word in zip(columns, words[1:]):
                try:
                    devices[name][words[0]] = float(word)
                except ValueError:
                    raise ValueError(f"show table value '{word}' of {name} is not a number") from None
    if not devices:
        raise ValueError("no show table of devices was found")
    for name, values in devices.items():
        if missing := [field for field in FIELDS if field not in values or not math.isfinite(values[field])]:
            raise ValueError(f"device {name} lacks {', '.join(missing)}")
    return devices


def block_of(device, prefix):
    """The instance name of the block under prefix (m.xf.xd.xota.xpb1 gives xota), or None."""
    if not device.startswith(prefix):
        return None
    return device[len(prefix):].split(".")[0] or None


def least_margins(devices, blocks, prefix="m.xf.xd.", skip=()):
    """{block: (margin in V, device)} of the least vds - vdsat among the devices that conduct."""
    found = {}
    for name, values in devices.items():
        block = block_of(name, prefix)
        if block not in blocks or any(name.startswith(prefix + part) for part in skip):
            continue
        if abs(values["id"]) < LEAST_CURRENT:
            continue
        margin = abs(values["vds"]) - values["vdsat"]
        if block not in found or margin < found[block][0]:
            found[block] = (margin, name)
    if absent := [block for block in blocks if block not in found]:
        raise ValueError(f"no conducting device of {', '.join(absent)} in the show tables")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        sys.exit("usage: python3 -m maplead.margin LOG BLOCK [BLOCK ...] [--skip BLOCK.DEVICE ...]")
    words = list(argv)
    skip = words[words.index("--skip") + 1:] if "--skip" in words else []
    words = words[:words.index("--skip")] if "--skip" in words else words
    log, blocks = Path(words[0]), words[1:]
    try:
        found = least_margins(read_show(log.read_text()), blocks, skip=skip)
    except (OSError, ValueError) as error:
        sys.exit(f"margin: error: {error}")
    for block in blocks:
        margin, device = found[block]
        print(f"margin_{block.removeprefix('x')}_mv = {margin * 1e3:.2f}   ({device})")
    print(f"least_mv = {min(margin for margin, _ in found.values()) * 1e3:.2f}")


if __name__ == "__main__":
    main()
