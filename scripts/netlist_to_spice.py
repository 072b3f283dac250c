#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# netlist_to_spice.py : Yosys gate netlist to a SPICE subcircuit
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
RULE = "* " + "-" * 78


def fail(message):
    sys.exit(f"netlist_to_spice: error: {message}")


def kit_pins(kit_spice):
    pins = {}
    for line in Path(kit_spice).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def net_name(text, ports):
    text = text.strip().lstrip("\\")
    bit = re.fullmatch(r"(\w+)\s*\[\s*(\d+)\s*\]", text)
    if bit:
        text = bit[1] + bit[2]
    if text.lower() in ports:
        return text.upper()
    return "n" + re.sub(r"\W", "_", text).strip("_")


def parse(netlist, top):
    text = re.sub(r"/\*.*?\*/", "", Path(netlist).read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    module = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not module:
        fail(f"no module {top} in {netlist}")
    header, body = module[1], module[2]

    widths = {}
    for direction, msb, lsb, names in re.findall(r"\b(input|output|inout)\s*(?:\[(\d+):(\d+)\])?\s*([^;]+);", body):
        for name in names.split(","):
            widths[name.strip()] = (direction, msb, lsb)

    ports = []
    for name in (word.strip() for word in header.split(",")):
        direction, msb, lsb = widths.get(name, (None, "", ""))
        if direction is None:
            fail(f"port {name} has no direction")
        if msb:
            step = -1 if int(msb) >= int(lsb) else 1
            ports += [(f"{name}{index}", direction) for index in range(int(msb), int(lsb) + step, step)]
        else:
            ports.append((name, direction))

    assigns = re.findall(r"\bassign\s+([^=]+?)\s*=\s*([^;]+);", body)
    if assigns:
        fail("the netlist still joins nets by assign (" + ", ".join(f"{left} = {right}" for left, right in assigns) + ")")

    cells = []
    for cell, instance, pins in re.findall(r"\b(sky130_\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", body, re.S):
        connections = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pins))
        cells.append((cell, instance.lstrip("\\"), connections))
    return ports, cells


def main():
    parser = argparse.ArgumentParser(description="Turn a Yosys gate netlist into a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="netlist from write_verilog -noattr")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="test_control")
    parser.add_argument("--source", default="rtl/test_control.sv", help="RTL named in the banner")
    parser.add_argument("--kit", default=os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    arguments = parser.parse_args()

    if not Path(arguments.netlist).is_file():
        fail(f"no netlist at {arguments.netlist}")
    if not Path(arguments.kit).is_file():
        fail(f"no kit cell SPICE at {arguments.kit}")
    pins = kit_pins(arguments.kit)
    ports, cells = parse(arguments.netlist, arguments.top)
    port_names = {name.lower() for name, _ in ports}

    # Instances
    rows = []
    for cell, instance, connections in cells:
        if cell not in pins:
            fail(f"cell {cell} is not in {arguments.kit}")
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections and connections[pin]:
                if re.fullmatch(r"\d+'[hbd][0-9a-fA-FxXzZ]+", connections[pin]):
                    fail(f"constant {connections[pin]} on {instance}.{pin}: map constants to tie cells first")
                nodes.append(net_name(connections[pin], port_names))
            else:
                nodes.append(f"nc_{net_name(instance, set())[1:]}_{pin.lower()}")
        unknown = set(connections) - set(pins[cell])
        if unknown:
            fail(f"{instance} connects pins {sorted(unknown)} that {cell} does not have")
        rows.append((f"X{net_name(instance, set())[1:]}", nodes, cell))

    # Every output must be driven
    outputs = {name.upper() for name, direction in ports if direction == "output"}
    loose = outputs - {node for _, nodes, _ in rows for node in nodes}
    if loose:
        fail(f"outputs {sorted(loose)} are not connected to any cell")

    name_width = max(len(name) for name, _, _ in rows)
    node_width = max(len(node) for _, nodes, _ in rows for node in nodes)
    texts = [" ".join(f"{node:<{node_width}}" for node in nodes) for _, nodes, _ in rows]
    text_width = max(map(len, texts))
    port_line = " ".join([name.upper() for name, _ in ports] + ["VDD", "VSS"])
    lines = [
        RULE,
        f"* {arguments.top}.sp : {arguments.top.replace('_', ' ')} gates, sky130_fd_sc_hd",
        RULE,
        f"* Generated by scripts/netlist_to_spice.py from {arguments.source}",
        "* through Yosys. Edit the RTL and regenerate, not this file. Every cell is",
        "* drive strength 2 because each output drives wide switch gates. The kit's",
        "* cell netlists are supplied by the simulation.",
        "",
        f".subckt {arguments.top} {port_line}",
    ]
    for (name, _, cell), text in zip(rows, texts):
        lines.append(f"{name:<{name_width}} {text:<{text_width}} {cell}")
    lines += [".ends", ""]
    Path(arguments.output).write_text("\n".join(lines))
    print(f"{arguments.output}: {len(rows)} cells")


if __name__ == "__main__":
    main()
