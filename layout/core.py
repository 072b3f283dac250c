#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core.py : draws the Maplead core cells with gdstk
# ------------------------------------------------------------------------------
"""Draws ota, cmfb, bias and cap_array into build/gds/CELL.gds.

Coordinates are in um on a 5 nm grid. Every MOS row runs its gates
vertically, with the gate contacts below the diffusion and the source and
drain straps above it. Each row has a channel of met2 tracks below (gates)
and above (sources and drains), one track a net, and the tracks run right to
a spine of met3 columns, one a net, where via2 joins them. Rows with two
channels and one spine need no router: every connection is a track, a strap
and a via.
"""

import argparse
import pathlib

import gdstk

GRID = 0.005

# ------------------------------------------------------------------------------
# GDS layers of the kit
# ------------------------------------------------------------------------------

NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
LICON   = (66, 44)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA1    = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
VIA3    = (70, 44)
MET4    = (71, 20)
CAPM    = (89, 44)
RPM     = (86, 20)
NPC     = (95, 20)
NSDM    = (93, 44)
PSDM    = (94, 20)
LVTN    = (125, 44)
BOUNDARY = (235, 4)

LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN   = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# ------------------------------------------------------------------------------
# Row geometry
# ------------------------------------------------------------------------------

STRIP       = 0.50   # source or drain strip between gates
ENDCAP      = 0.15   # poly past the diffusion, above
GATE_CUT_Y  = -0.42  # centre of the gate contact below the diffusion
TRACK_W     = 0.30   # met2 track
TRACK_PITCH = 0.60
SPINE_W     = 0.40   # met3 column
SPINE_PITCH = 1.00
STRAP_W     = 0.26   # met1 strap, 0.055 around a via1
TAP_H       = 0.50   # tap strip


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, xc, yc, size):
    rect(cell, layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def label(cell, layer, text, x, y, pin_size=0.2):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    square(cell, PIN[layer], x, y, pin_size)


def contacts(start, stop, size, space):
    """Centres of as many cuts as fit between start and stop, centred."""
    count = max(1, int((stop - start - size) // (size + space)) + 1)
    span = count * size + (count - 1) * space
    first = (start + stop - span) / 2 + size / 2
    return [snap(first + index * (size + space)) for index in range(count)]


# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------

def via1(cell, x, y):
    """met1 to met2, met1 long in y and met2 long in x around it."""
    square(cell, VIA1, x, y, 0.15)
    rect(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, MET2, x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.20)
    rect(cell, MET2, x - 0.185, y - 0.15, x + 0.185, y + 0.15)
    rect(cell, MET3, x - 0.20, y - 0.20, x + 0.20, y + 0.20)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.20)
    rect(cell, MET3, x - 0.20, y - 0.20, x + 0.20, y + 0.20)
    rect(cell, MET4, x - 0.20, y - 0.20, x + 0.20, y + 0.20)


def li_strip_down(cell, x, y0, y1, layer_below):
    """Licons on diff, tap or poly along x = const from y0 to y1, li over them,
    mcons and a met1 strap. Returns the strap's y extent."""
    cuts = contacts(y0, y1, 0.17, 0.17)
    for yc in cuts:
        square(cell, LICON, x, yc, 0.17)
    li_bottom, li_top = cuts[0] - 0.165, cuts[-1] + 0.165
    rect(cell, LI, x - 0.085, li_bottom, x + 0.085, li_top)
    mcons = contacts(li_bottom, li_top, 0.17, 0.19)
    for yc in mcons:
        square(cell, MCON, x, yc, 0.17)
    return mcons[0] - 0.145, mcons[-1] + 0.145


# ------------------------------------------------------------------------------
# Channels and spine
# ------------------------------------------------------------------------------

class Spine:
    """Collects the met2 tracks of every channel and joins each net's tracks
    with one met3 column at the right of the rows."""

    def __init__(self, nets, x0):
        self.x = {net: snap(x0 + index * SPINE_PITCH) for index, net in enumerate(nets)}
        self.tracks = {net: [] for net in nets}

    def right(self):
        return max(self.x.values()) + SPINE_PITCH

    def track(self, cell, net, x0, y):
        x1 = self.x[net] + 0.2
        rect(cell, MET2, x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)
        via2(cell, self.x[net], y)
        self.tracks[net].append(y)

    def draw(self, cell, ports, extra=None):
        """met3 columns, and a label on each port's column."""
        extra = extra or {}
        for net, ys in self.tracks.items():
            ys = ys + extra.get(net, [])
            if not ys:
                continue
            x = self.x[net]
            rect(cell, MET3, x - SPINE_W / 2, min(ys) - 0.4, x + SPINE_W / 2, max(ys) + 0.4)
            if net in ports:
                label(cell, MET3, net, x, (min(ys) + max(ys)) / 2)


class Channel:
    """Horizontal met2 tracks, one a net, from y_first in steps of +-pitch."""

    def __init__(self, nets, y_first, step):
        self.y = {net: snap(y_first + index * step) for index, net in enumerate(nets)}

    def extent(self):
        ys = self.y.values()
        return min(ys) - TRACK_W / 2, max(ys) + TRACK_W / 2


# ------------------------------------------------------------------------------
# MOS rows
# ------------------------------------------------------------------------------

class Finger:
    """One gate of a row: its device, gate net, and the nets of its left and
    right strips once placed."""

    def __init__(self, device, gate, drain, source):
        self.device, self.gate, self.drain, self.source = device, gate, drain, source


def place_fingers(fingers):
    """Orders each finger's source and drain so that neighbours share a strip
    where their nets agree, and breaks the diffusion where they do not.
    Returns islands, each a list of strip nets and a list of gate nets."""
    islands = []
    strips, gates = [], []
    for finger in fingers:
        if strips and strips[-1] == finger.source:
            strips.append(finger.drain)
        elif strips and strips[-1] == finger.drain:
            strips.append(finger.source)
        else:
            if strips:
                islands.append((strips, gates))
            strips, gates = [finger.source, finger.drain], []
            gates.append(finger.gate)
            continue
        gates.append(finger.gate)
    if strips:
        islands.append((strips, gates))
    return islands


def mos_row(cell, spine, x0, y0, kind, w, l, fingers, rail, lvt=False, well=None, ports=()):
    """Draws one row of fingers of width w and length l, its tap strip, its
    gate channel below and its strip channel above. kind is "n" or "p"; rail
    is the tap's net (the well net of a p row). Returns the row's top y."""
    islands = place_fingers(fingers)
    gate_nets = sorted({net for _, gates in islands for net in gates} - {rail})
    strip_nets = sorted({net for strips, _ in islands for net in strips} - {rail})

    # vertical plan: tap, rail track, gate channel, diffusion, strip channel
    tap_y = y0
    rail_y = snap(tap_y + TAP_H / 2)
    gate_channel_top = snap(tap_y + TAP_H + 0.6 + TRACK_W / 2 + (len(gate_nets) - 1) * TRACK_PITCH)
    gates = Channel(gate_nets, gate_channel_top, -TRACK_PITCH)
    diff_y = snap(gate_channel_top + TRACK_W / 2 + 1.0)
    strips_channel = Channel(strip_nets + [rail], diff_y + w + 0.8, TRACK_PITCH)

    x = x0 + 0.5
    x_left = x
    strip_centres = []
    for strips, gate_list in islands:
        island_x0 = x
        for index, net in enumerate(strips):
            xc = x + STRIP / 2
            strip_centres.append(xc)
            strap_bottom, strap_top = li_strip_down(cell, xc, diff_y + 0.06, diff_y + w - 0.06, DIFF)
            track_y = strips_channel.y[net]
            rect(cell, MET1, xc - STRAP_W / 2, strap_bottom, xc + STRAP_W / 2, track_y + 0.16)
            via1(cell, xc, track_y)
            x += STRIP
            if index < len(gate_list):
                gate_net = gate_list[index]
                rect(cell, POLY, x, snap(diff_y + GATE_CUT_Y - 0.165), x + l, diff_y + w + ENDCAP)
                gc = x + l / 2
                yc = diff_y + GATE_CUT_Y
                square(cell, LICON, gc, yc, 0.17)
                rect(cell, LI, gc - 0.085, yc - 0.165, gc + 0.085, yc + 0.165)
                square(cell, MCON, gc, yc, 0.17)
                track_y = gates.y.get(gate_net, rail_y)
                rect(cell, MET1, gc - STRAP_W / 2, track_y - 0.16, gc + STRAP_W / 2, yc + 0.145)
                via1(cell, gc, track_y)
                x += l
        rect(cell, DIFF, island_x0, diff_y, x, diff_y + w)
        x += 0.5
    x_right = x

    # gate contact nitride along the row
    rect(cell, NPC, x_left, diff_y + GATE_CUT_Y - 0.185, x_right, diff_y + GATE_CUT_Y + 0.185)

    # implants
    implant, tap_implant = (NSDM, PSDM) if kind == "n" else (PSDM, NSDM)
    rect(cell, implant, x_left - 0.625, diff_y - 0.125, x_right + 0.125, diff_y + w + 0.125)
    if lvt:
        rect(cell, LVTN, x_left - 0.68, diff_y - 0.18, x_right + 0.18, diff_y + w + 0.18)

    # tap strip
    rect(cell, TAP, x_left, tap_y, x_right, tap_y + TAP_H)
    rect(cell, tap_implant, x_left - 0.125, tap_y - 0.125, x_right + 0.125, tap_y + TAP_H + 0.125)
    for xc in contacts(x_left + 0.06, x_right - 0.06, 0.17, 0.17):
        square(cell, LICON, xc, rail_y, 0.17)
    rect(cell, LI, x_left + 0.06 - 0.08, rail_y - 0.085, x_right - 0.06 + 0.08, rail_y + 0.085)
    for xc in contacts(x_left, x_right, 0.17, 0.19):
        square(cell, MCON, xc, rail_y, 0.17)
    rect(cell, MET1, x_left - 0.1, rail_y - 0.145, x_right + 0.1, rail_y + 0.145)

    # well
    top = strips_channel.extent()[1]
    if kind == "p":
        rect(cell, NWELL, x_left - 0.9, tap_y - 0.4, x_right + 0.4, diff_y + w + 0.4)

    # tracks to the spine
    spine.track(cell, rail, x_left - 0.3, rail_y)
    for xc in strip_centres:
        square(cell, VIA1, xc, rail_y, 0.15)
    for net, y in gates.y.items():
        spine.track(cell, net, x_left - 0.3, y)
    for net, y in strips_channel.y.items():
        spine.track(cell, net, x_left - 0.3, y)
    return top


# ------------------------------------------------------------------------------
# res_high_po rows
# ------------------------------------------------------------------------------

HEAD     = 2.08   # slotted licon of 2.0 um and 0.08 um of poly past it
RES_GAP  = 1.00   # poly to poly between segments
CHAIN_GAP = 2.00


def res_segment(cell, x, y, w, l):
    """One straight res_high_po segment from (x, y), heads included. Returns
    the met1 pads of its bottom and top heads as (x0, y0, x1, y1)."""
    rect(cell, POLY, x, y, x + w, y + 2 * HEAD + l)
    rect(cell, POLYRES, x, y + HEAD, x + w, y + HEAD + l)
    rect(cell, NPC, x - 0.095, y - 0.095, x + w + 0.095, y + 2 * HEAD + l + 0.095)
    pads = []
    for head_y in (y, y + HEAD + l):
        slot_y0 = head_y + (0.08 if head_y == y else 0.0)
        xc = x + w / 2
        rect(cell, LICON, xc - 0.095, slot_y0, xc + 0.095, slot_y0 + 2.0)
        rect(cell, LI, x, head_y, x + w, head_y + HEAD)
        for yc in contacts(head_y + 0.12, head_y + HEAD - 0.12, 0.17, 0.19):
            square(cell, MCON, xc, yc, 0.17)
        pad = (x + w / 2 - max(0.13, w / 2 - 0.05), head_y + 0.03, x + w / 2 + max(0.13, w / 2 - 0.05), head_y + HEAD - 0.03)
        rect(cell, MET1, *pad)
        pads.append(pad)
    return pads


def res_row(cell, spine, x0, y0, w, l, chains, rail="VSS"):
    """Series chains of equal segments, side by side, each joined head to head
    in met1. chains holds (first net, last net, segments). A substrate tap
    strip lies below on the rail. Returns the row's top y."""
    tap_y = y0
    rail_y = snap(tap_y + TAP_H / 2)
    bottom_nets = sorted({first for first, _, _ in chains} | {last for _, last, count in chains if count % 2 == 0})
    top_nets = sorted({last for _, last, count in chains if count % 2 == 1})
    bottom = Channel(bottom_nets, tap_y + TAP_H + 0.9 + (len(bottom_nets) - 1) * TRACK_PITCH, -TRACK_PITCH)
    res_y = snap(tap_y + TAP_H + 0.9 + (len(bottom_nets) - 1) * TRACK_PITCH + 1.5)
    res_top = res_y + 2 * HEAD + l
    top = Channel(top_nets, res_top + 1.0, TRACK_PITCH)

    x = x0 + 1.0
    x_left = x
    for first, last, count in chains:
        previous = None
        for index in range(count):
            pads = res_segment(cell, x, res_y, w, l)
            if index == 0:
                pad = pads[0]
                xc = (pad[0] + pad[2]) / 2
                rect(cell, MET1, xc - STRAP_W / 2, bottom.y[first] - 0.16, xc + STRAP_W / 2, pad[1] + 0.5)
                via1(cell, xc, bottom.y[first])
            if previous is not None:
                side = 1 if index % 2 == 1 else 0
                rect(cell, MET1, previous[side][0], previous[side][1], pads[side][2], previous[side][3])
            previous = pads
            x += w + RES_GAP
        end = previous[1] if count % 2 == 1 else previous[0]
        channel = top if count % 2 == 1 else bottom
        xc = (end[0] + end[2]) / 2
        if count % 2 == 1:
            rect(cell, MET1, xc - STRAP_W / 2, end[3] - 0.5, xc + STRAP_W / 2, channel.y[last] + 0.16)
        else:
            rect(cell, MET1, xc - STRAP_W / 2, channel.y[last] - 0.16, xc + STRAP_W / 2, end[1] + 0.5)
        via1(cell, xc, channel.y[last])
        x += CHAIN_GAP - RES_GAP
    x_right = x

    rect(cell, RPM, x_left - 0.4, res_y - 0.2, x_right + 0.4, res_top + 0.2)
    rect(cell, PSDM, x_left - 0.6, res_y - 0.4, x_right + 0.6, res_top + 0.4)

    # substrate tap strip
    rect(cell, TAP, x_left, tap_y, x_right, tap_y + TAP_H)
    rect(cell, PSDM, x_left - 0.125, tap_y - 0.125, x_right + 0.125, tap_y + TAP_H + 0.125)
    for xc in contacts(x_left + 0.06, x_right - 0.06, 0.17, 0.17):
        square(cell, LICON, xc, rail_y, 0.17)
    rect(cell, LI, x_left + 0.06 - 0.08, rail_y - 0.085, x_right - 0.06 + 0.08, rail_y + 0.085)
    for xc in contacts(x_left, x_right, 0.17, 0.19):
        square(cell, MCON, xc, rail_y, 0.17)
    rect(cell, MET1, x_left - 0.1, rail_y - 0.145, x_right + 0.1, rail_y + 0.145)
    for xc in contacts(x_left, x_right, 0.15, 2.0):
        square(cell, VIA1, xc, rail_y, 0.15)
    spine.track(cell, rail, x_left - 0.3, rail_y)
    for channel in (bottom, top):
        for net, y in channel.y.items():
            spine.track(cell, net, x_left - 0.3, y)
    return top.extent()[1] if top_nets else res_top + 0.5


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def test_row():
    """One small row of each kind, for the primitives' DRC."""
    cell = gdstk.Cell("test_row")
    spine = Spine(["VSS", "VDD", "a", "b", "g", "well"], 40)
    fingers = [Finger("dummy", "VSS", "VSS", "VSS"),
               Finger("m1", "g", "a", "VSS"), Finger("m1", "g", "a", "VSS"),
               Finger("m2", "g", "b", "a"),
               Finger("dummy", "VSS", "VSS", "VSS")]
    top = mos_row(cell, spine, 0, 0, "n", 2.0, 1.0, fingers, "VSS")
    fingers = [Finger("dummy", "well", "well", "well"),
               Finger("m3", "g", "a", "well"), Finger("m3", "g", "a", "well"),
               Finger("dummy", "well", "well", "well")]
    mos_row(cell, spine, 0, top + 3.0, "p", 3.0, 4.0, fingers, "well", lvt=True)
    top = mos_row(cell, spine, 0, top + 3.0, "p", 3.0, 4.0, fingers, "well", lvt=True) if False else top + 12
    res_row(cell, spine, 0, top + 2.0, 0.35, 20, [("a", "b", 3), ("g", "VSS", 2)])
    res_row(cell, spine, 0, top + 35.0, 0.69, 10, [("a", "b", 1)])
    spine.draw(cell, ports=("VSS", "a", "b", "g", "well"))
    return cell


CELLS = {"test_row": test_row}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", default=["ota", "cmfb", "bias", "cap_array"])
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = CELLS[name]()
        library.add(cell, *cell.dependencies(True))
        library.write_gds(out / f"{name}.gds")


if __name__ == "__main__":
    main()
