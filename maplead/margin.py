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


# ------------------------------------------------------------------------------
# Series stacks
# ------------------------------------------------------------------------------

def read_subckts(text):
    """{subckt: (ports, [(instance, drain, gate, source, bulk)])} of the MOS devices in a SPICE netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subckts, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ValueError(f"netlist line '{line.strip()[:60]}' names no subcircuit")
            current = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            subckts[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] in "xm" and any("fet" in word.lower() for word in words[1:7]):
            if len(words) < 6:
                raise ValueError(f"device line '{line.strip()[:60]}' has fewer than four terminals")
            subckts[current][1].append((words[0].lower(), *words[1:5]))
    if not subckts:
        raise ValueError("no subcircuit was found in the netlist")
    return subckts


def stack_inner_devices(ports, devices):
    """Instances of a subcircuit that sit inside a series stack, away from its output end.

    A stack is a chain of devices with one gate, joined by nets that no other
    terminal and no port touches. Its inner fingers run in triode by design,
    so of each chain only the finger at the end away from the bulk rail is
    judged, as for one long device. Extracted devices may have source and
    drain swapped, so both diffusions count alike."""
    touches = {}
    for instance, drain, gate, source, bulk in devices:
        for net in (drain, source):
            touches.setdefault(net, []).append(("diffusion", instance, gate))
        touches.setdefault(gate, []).append(("gate", instance, gate))
        touches.setdefault(bulk, []).append(("bulk", instance, gate))

    inner_nets = set()
    for net, where in touches.items():
        diffusions = [entry for entry in where if entry[0] == "diffusion"]
        others = [entry for entry in where if entry[0] == "gate"]
        if (net not in ports and len(diffusions) == 2 and not others
                and diffusions[0][1] != diffusions[1][1] and diffusions[0][2] == diffusions[1][2]):
            inner_nets.add(net)

    inner = set()
    for instance, drain, gate, source, bulk in devices:
        terminals = [net for net in (drain, source) if net in inner_nets]
        if len(terminals) == 2:
            inner.add(instance)
        elif len(terminals) == 1:
            outer = source if drain in inner_nets else drain
            if outer == bulk:
                inner.add(instance)
    return inner


def stack_skips(netlist_text, blocks):
    """Skip entries (block.instance) for the inner stack fingers of each block, whose subcircuit is the block's name less its x."""
    subckts = read_subckts(netlist_text)
    skips = []
    for block in blocks:
        cell = block.removeprefix("x").lower()
        if cell not in subckts:
            raise ValueError(f"the netlist holds no subcircuit {cell} for block {block}")
        ports, devices = subckts[cell]
        skips += [f"{block}.{instance}." for instance in sorted(stack_inner_devices(ports, devices))]
    return skips


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def least_margins(devices, blocks, prefix="m.xf.xd.", skip=()):
    """{block: (margin in V, device)} of the least vds - vdsat among the devices that conduct."""
    found = {}
    for name, values in devices.items():
        block = block_of(name, prefix)
        if block not in blocks or any(name.lower().startswith(prefix + part) for part in skip):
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
        sys.exit("usage: python3 -m maplead.margin LOG BLOCK [BLOCK ...] [--netlist FILE] [--skip BLOCK.DEVICE ...]")
    words = list(argv)
    skip = words[words.index("--skip") + 1:] if "--skip" in words else []
    words = words[:words.index("--skip")] if "--skip" in words else words
    netlist = None
    if "--netlist" in words:
        at = words.index("--netlist")
        if at + 1 >= len(words):
            sys.exit("margin: error: --netlist needs a file")
        netlist = Path(words[at + 1])
        words = words[:at] + words[at + 2:]
    log, blocks = Path(words[0]), words[1:]
    try:
        if netlist is not None:
            stacked = stack_skips(netlist.read_text(), blocks)
            for entry in stacked:
                print(f"stack finger not judged: {entry.rstrip('.')}")
            skip = skip + stacked
        found = least_margins(read_show(log.read_text()), blocks, skip=skip)
    except (OSError, ValueError) as error:
        sys.exit(f"margin: error: {error}")
    for block in blocks:
        margin, device = found[block]
        print(f"margin_{block.removeprefix('x')}_mv = {margin * 1e3:.2f}   ({device})")
    print(f"least_mv = {min(margin for margin, _ in found.values()) * 1e3:.2f}")


if __name__ == "__main__":
    main()
