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
import os
import pathlib
import sys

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


ROW_GAP    = 2.0
TAP_COLUMN = 0.50
TAP_SPACE  = 0.50
TIE        = None   # a tap column in a finger list


# ------------------------------------------------------------------------------
# Finger lists
# ------------------------------------------------------------------------------

def units(device, gate, drain, source, count=1):
    return [Finger(device, gate, drain, source) for _ in range(count)]


def dummy(rail):
    return units("dummy", rail, rail, rail)


def flipped(finger):
    """The finger with source and drain swapped, so that place_fingers opens
    its island with the drain. LVS permutes source and drain."""
    return Finger(finger.device, finger.gate, finger.source, finger.drain)


def tapped(fingers):
    """A tap column before, between and after single fingers."""
    listed = [TIE]
    for finger in fingers:
        listed += [finger, TIE]
    return listed


def island_length(fingers):
    if not fingers or fingers[0] is TIE:
        return 0
    strips = [fingers[0].source, fingers[0].drain]
    for finger in fingers[1:]:
        if finger is TIE:
            break
        if strips[-1] == finger.source:
            strips.append(finger.drain)
        elif strips[-1] == finger.drain:
            strips.append(finger.source)
        else:
            break
    return len(strips) - 1


def orient(fingers):
    """Flips the first finger of each new island when that lets more of the
    following fingers share its diffusion."""
    placed = []
    last = None
    for index, finger in enumerate(fingers):
        if finger is TIE:
            last = None
            placed.append(finger)
            continue
        if last in (finger.source, finger.drain):
            last = finger.drain if last == finger.source else finger.source
            placed.append(finger)
            continue
        turned = flipped(finger)
        rest = fingers[index + 1:]
        if island_length([turned] + rest) > island_length([finger] + rest):
            finger = turned
        last = finger.drain
        placed.append(finger)
    return placed


def segments(fingers):
    """Splits a finger list at its tap columns. Returns the fingers between
    columns and, for each, whether a column lies to its left."""
    parts, part, column = [], [], False
    for finger in fingers:
        if finger is TIE:
            if part:
                parts.append((column, part))
            part, column = [], True
        else:
            part.append(finger)
    if part:
        parts.append((column, part))
    return parts, fingers[-1] is TIE


def row_width(fingers, l):
    parts, column_right = segments(fingers)
    width = 0.5
    for column, part in parts:
        if column:
            width += TAP_COLUMN + TAP_SPACE
        for strips, gates in place_fingers(part):
            width += len(strips) * STRIP + len(gates) * l + 0.5
    if column_right:
        width += TAP_COLUMN
    return width


def res_width(w, chains):
    return 1.0 + sum(count * (w + RES_GAP) + CHAIN_GAP - RES_GAP for _, _, count in chains)


# ------------------------------------------------------------------------------
# MOS row with tap columns and a top tap
# ------------------------------------------------------------------------------

def tap_strip(cell, x_left, x_right, tap_y, implant):
    rail_y = snap(tap_y + TAP_H / 2)
    rect(cell, TAP, x_left, tap_y, x_right, tap_y + TAP_H)
    rect(cell, implant, x_left - 0.125, tap_y - 0.125, x_right + 0.125, tap_y + TAP_H + 0.125)
    for xc in contacts(x_left + 0.06, x_right - 0.06, 0.17, 0.17):
        square(cell, LICON, xc, rail_y, 0.17)
    rect(cell, LI, x_left + 0.06 - 0.08, rail_y - 0.085, x_right - 0.06 + 0.08, rail_y + 0.085)
    for xc in contacts(x_left, x_right, 0.17, 0.19):
        square(cell, MCON, xc, rail_y, 0.17)
    rect(cell, MET1, x_left - 0.1, rail_y - 0.145, x_right + 0.1, rail_y + 0.145)
    return rail_y


def mos_row(cell, spine, x0, y0, kind, w, l, fingers, rail, lvt=False, top_tap=False, crossed=None):
    """One row of fingers of width w and length l: a tap strip below, the
    gate channel, the diffusion and the strip channel above. Tap columns stand
    where the finger list holds TIE, and a second tap strip above the channel
    if top_tap, so that every diffusion lies within the 15 um latch-up reach
    of a tap. kind is "n" or "p", rail the tap's net (a p row's well net).
    Channel tracks follow the spine's column order. The two gate nets in
    crossed swap tracks at the middle of their fingers, so that each has the
    same neighbours over the row. Returns the row's top y."""
    parts, column_right = segments(fingers)
    islands = [island for _, part in parts for island in place_fingers(part)]
    gate_nets = sorted({net for _, gates in islands for net in gates} - {rail}, key=spine.x.get)
    strip_nets = sorted({net for strips, _ in islands for net in strips} | {rail}, key=spine.x.get)

    # vertical plan
    tap_y = y0
    rail_y = snap(tap_y + TAP_H / 2)
    gate_channel_top = snap(tap_y + TAP_H + 0.6 + TRACK_W / 2 + (len(gate_nets) - 1) * TRACK_PITCH)
    gates = Channel(gate_nets, gate_channel_top, -TRACK_PITCH)
    diff_y = snap(gate_channel_top + TRACK_W / 2 + 1.0)
    strips_channel = Channel(strip_nets, diff_y + w + 0.8, TRACK_PITCH)
    implant, tap_implant = (NSDM, PSDM) if kind == "n" else (PSDM, NSDM)

    x = x0 + 0.5
    x_left = x
    strip_centres, columns, spans, crossed_gates = [], [], [], []

    def column():
        nonlocal x
        columns.append(x)
        x += TAP_COLUMN + TAP_SPACE

    for has_column, part in parts:
        if has_column:
            column()
        span_x0 = x
        for strips, gate_list in place_fingers(part):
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
                    if crossed and gate_net in crossed:
                        crossed_gates.append((gc, yc, gate_net))
                        x += l
                        continue
                    track_y = gates.y.get(gate_net, rail_y)
                    rect(cell, MET1, gc - STRAP_W / 2, track_y - 0.16, gc + STRAP_W / 2, yc + 0.145)
                    via1(cell, gc, track_y)
                    x += l
            rect(cell, DIFF, island_x0, diff_y, x, diff_y + w)
            x += 0.5
        spans.append((span_x0, x - 0.5))
    if column_right:
        column()
        x -= TAP_SPACE
    x_right = x

    # implants and gate contact nitride between the columns
    for span_x0, span_x1 in spans:
        rect(cell, NPC, span_x0, diff_y + GATE_CUT_Y - 0.185, span_x1, diff_y + GATE_CUT_Y + 0.185)
        rect(cell, implant, span_x0 - 0.125, diff_y - 0.125, span_x1 + 0.125, diff_y + w + 0.125)
        if lvt:
            rect(cell, LVTN, span_x0 - 0.18, diff_y - 0.18, span_x1 + 0.18, diff_y + w + 0.18)

    # tap strip and columns
    tap_strip(cell, x_left, x_right, tap_y, tap_implant)
    for column_x in columns:
        xc = column_x + TAP_COLUMN / 2
        rect(cell, TAP, column_x, tap_y, column_x + TAP_COLUMN, diff_y + w)
        rect(cell, tap_implant, column_x - 0.125, tap_y, column_x + TAP_COLUMN + 0.125, diff_y + w + 0.125)
        strap_bottom, strap_top = li_strip_down(cell, xc, diff_y + 0.06, diff_y + w - 0.06, TAP)
        rect(cell, MET1, xc - STRAP_W / 2, rail_y, xc + STRAP_W / 2, strap_top)

    # top tap strip
    top = strips_channel.extent()[1]
    well_top = diff_y + w + 0.4
    if top_tap:
        top_tap_y = snap(top + 0.5)
        top_rail_y = tap_strip(cell, x_left, x_right, top_tap_y, tap_implant)
        for xc in contacts(x_left, x_right, 0.15, 2.0):
            square(cell, VIA1, xc, top_rail_y, 0.15)
        spine.track(cell, rail, x_left - 0.3, top_rail_y)
        well_top = top_tap_y + TAP_H + 0.4
        top = well_top

    # well
    if kind == "p":
        rect(cell, NWELL, x_left - 0.9, tap_y - 0.4, x_right + 0.4, well_top)

    # tracks to the spine
    spine.track(cell, rail, x_left - 0.3, rail_y)
    for xc in strip_centres:
        square(cell, VIA1, xc, rail_y, 0.15)
    for net, y in gates.y.items():
        if not (crossed and net in crossed):
            spine.track(cell, net, x_left - 0.3, y)
    for net, y in strips_channel.y.items():
        spine.track(cell, net, x_left - 0.3, y)

    # crossed gate tracks: they swap at the middle of their fingers, and twice
    # more on the way to the spine, a quarter of the way from each end and
    # halfway between two columns. The net on the upper track steps down in
    # met1 under the other's met2 step, so each steps once in met1 over the
    # substrate.
    if crossed:
        upper, lower = sorted(crossed, key=gates.y.get, reverse=True)
        y_high, y_low = gates.y[upper], gates.y[lower]
        x_mid = snap(sum(gc for gc, _, _ in crossed_gates) / len(crossed_gates))
        for gc, yc, gate_net in crossed_gates:
            track_y = gates.y[gate_net] if gc < x_mid else gates.y[lower if gate_net == upper else upper]
            rect(cell, MET1, gc - STRAP_W / 2, track_y - 0.16, gc + STRAP_W / 2, yc + 0.145)
            via1(cell, gc, track_y)
        x_start = x_left - 0.3
        x_out = 2 * x_mid - x_start
        x_end = max(spine.x[net] for net in crossed) + 0.2
        first_column = min(spine.x.values())

        def between_columns(x):
            return snap(first_column + SPINE_PITCH * (round((x - first_column) / SPINE_PITCH - 0.5) + 0.5))

        crossings = [x_mid] + [between_columns(x_out + share * (x_end - x_out)) for share in (0.25, 0.75)]
        assert x_right + 1.0 < crossings[1] < crossings[2] < min(spine.x[net] for net in crossed) - 1.0
        on_high, on_low = upper, lower
        starts = {upper: x_start, lower: x_start}
        for x in crossings:
            rect(cell, MET2, starts[on_high], y_high - TRACK_W / 2, x - 0.7, y_high + TRACK_W / 2)
            rect(cell, MET2, starts[on_low], y_low - TRACK_W / 2, x + TRACK_W / 2, y_low + TRACK_W / 2)
            rect(cell, MET2, x - TRACK_W / 2, y_low, x + TRACK_W / 2, y_high)
            via1(cell, x - 0.7, y_high)
            via1(cell, x + 0.7, y_low)
            rect(cell, MET1, x - 0.7 - STRAP_W / 2, y_low - STRAP_W / 2, x - 0.7 + STRAP_W / 2, y_high)
            rect(cell, MET1, x - 0.7, y_low - STRAP_W / 2, x + 0.7, y_low + STRAP_W / 2)
            starts[on_high], starts[on_low] = x + 0.7, x - TRACK_W / 2
            on_high, on_low = on_low, on_high
        spine.track(cell, on_high, starts[on_high], y_high)
        spine.track(cell, on_low, starts[on_low], y_low)
    return top


# ------------------------------------------------------------------------------
# res_high_po rows
# ------------------------------------------------------------------------------

HEAD      = 2.08   # slotted licon of 2.0 um and 0.08 um of poly past it
RES_GAP   = 1.00   # poly to poly between segments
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
    tap_strip(cell, x_left, x_right, tap_y, PSDM)
    for xc in contacts(x_left, x_right, 0.15, 2.0):
        square(cell, VIA1, xc, rail_y, 0.15)
    spine.track(cell, rail, x_left - 0.3, rail_y)
    for channel in (bottom, top):
        for net, y in channel.y.items():
            spine.track(cell, net, x_left - 0.3, y)
    return top.extent()[1] if top_nets else res_top + 0.5


# ------------------------------------------------------------------------------
# Kit PNP
# ------------------------------------------------------------------------------

KIT_GDS   = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
PNP_CELL  = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_SIZE  = 6.70
PNP_MID   = 3.35    # emitter centre
BASE_RING = 1.125   # centre line of the base ring in li, 0.36 wide


def kit_pnp():
    # Raw cells skip the NODE records that gdstk cannot parse and would
    # otherwise warn about on every build.
    return gdstk.read_rawcells(str(KIT_GDS))[PNP_CELL]


# ------------------------------------------------------------------------------
# ota
# ------------------------------------------------------------------------------

# Matched patterns, one letter a unit. Each is common-centroid on its own:
# the pair's ABBA row, and each sink row for XSP (P) against XSN (N) and XTP (T)
# against XTN (t). Seven sinks a side split four and three, and mirrored rows
# would miss by a seventh of the row pitch. XDC (C), XNB1 (1) and XNB3 (3) fill
# the three-unit row.
PAIR_PATTERN  = "ABBA" * 5
SINK_PATTERNS = ["PNNPTttTPNNP", "CPNN1PPN3C"]

# centroid offsets allowed, in um
MATCHED = [("XIP", "XIN", 0.0), ("XSP", "XSN", 0.0), ("XTP", "XTN", 0.0)]


def gate_centres(fingers, l):
    """(device, x) of each gate of a row drawn from x = 0, as mos_row places them."""
    parts, _ = segments(fingers)
    centres = []
    x = 0.5
    for has_column, part in parts:
        if has_column:
            x += TAP_COLUMN + TAP_SPACE
        devices = iter(finger.device for finger in part)
        for strips, gates in place_fingers(part):
            for index in range(len(strips)):
                x += STRIP
                if index < len(gates):
                    centres.append((next(devices), x + l / 2))
                    x += l
            x += 0.5
    return centres


def check_matched(rows):
    """Asserts the centroid offset of each matched pair in every row that holds
    it and over the whole cell. rows holds (y, [(device, x)])."""
    def centroid(points):
        return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))

    def offset(places, first, second):
        (x1, y1), (x2, y2) = centroid(places[first]), centroid(places[second])
        return ((x1 - x2) ** 2 + (y1 - y2) ** 2) ** 0.5

    everywhere = {}
    for y, centres in rows:
        places = {}
        for device, x in centres:
            places.setdefault(device, []).append((x, y))
            everywhere.setdefault(device, []).append((x, y))
        for first, second, bound in MATCHED:
            if first in places or second in places:
                assert len(places.get(first, [])) == len(places.get(second, [])), (first, second, y)
                assert offset(places, first, second) <= bound + 1e-6, (first, second, y)
    for first, second, bound in MATCHED:
        assert offset(everywhere, first, second) <= bound + 1e-6, (first, second)


def ota_rows():
    # P row A, W 7.5 L 10, tail source and bias units
    row_a = (dummy("VDD")
             + units("XPSP", "vbp", "srcp", "VDD", 3)
             + units("XPB1", "vbp", "nbp", "VDD")
             + units("XT", "vbp", "tail", "VDD", 12)
             + units("XPB3", "vbp", "nbr", "VDD")
             + units("XPSN", "vbp", "srcn", "VDD", 3)
             + dummy("VDD"))

    # P row B, W 12 L 2, cascodes
    row_b = (dummy("VDD")
             + units("XPCP", "IBP", "OUTP", "srcp", 3)
             + units("XPB2", "IBP", "vbp", "nbp")
             + units("XPB4", "IBP", "vbn", "nbr")
             + units("XPCN", "IBP", "OUTN", "srcn", 3)
             + dummy("VDD"))

    # P row C, W 20 L 4, input pair as single fingers in ABBA order. Both ends
    # are XIP drains, so a tap column parts them from the dummies on tail.
    pair = {"A": units("XIP", "XP", "foldn", "tail"),
            "B": units("XIN", "XN", "foldp", "tail")}
    row_c = []
    for key in PAIR_PATTERN:
        row_c += pair[key]
    row_c = dummy("tail") + [TIE] + row_c + [TIE] + dummy("tail")

    # N rows D, W 33 L 20, folding and trim sinks with their references
    sink = {"P": units("XSP", "vbn", "foldp", "degp"),
            "N": units("XSN", "vbn", "foldn", "degn"),
            "T": units("XTP", "CMC", "foldp", "VSS"),
            "t": units("XTN", "CMC", "foldn", "VSS"),
            "C": units("XDC", "CMC", "dcm", "VSS"),
            "1": units("XNB1", "vbn", "nbn", "dbn"),
            "3": units("XNB3", "gbn", "gbn", "VSS")}
    rows_d = []
    for pattern in SINK_PATTERNS:
        fingers = dummy("VSS")
        for key in pattern:
            fingers += sink[key]
        rows_d.append(tapped(fingers + dummy("VSS")))

    # N row E, W 8 L 4, cascodes
    row_e = (dummy("VSS")
             + units("XNCP", "IBN", "OUTP", "foldp", 3)
             + units("XNB2", "IBN", "vbn", "nbn")
             + units("XNCN", "IBN", "OUTN", "foldn", 3)
             + dummy("VSS"))

    # N row F, W 50 L 2 lvt, trim reference cascode
    row_f = [TIE] + dummy("VSS") + units("XDCC", "CMC", "CMC", "dcm", 2) + dummy("VSS") + [TIE]

    #        kind  w     l     fingers    rail    lvt    top tap  crossed
    return [("n", 50.0, 2.0,  row_f,     "VSS",  True,  False,   None),
            ("n", 8.0,  4.0,  row_e,     "VSS",  False, False,   None),
            ("n", 33.0, 20.0, rows_d[1], "VSS",  False, False,   None),
            ("n", 33.0, 20.0, rows_d[0], "VSS",  False, False,   None),
            ("p", 20.0, 4.0,  row_c,     "tail", True,  True,    ("XP", "XN")),
            ("p", 12.0, 2.0,  row_b,     "VDD",  True,  False,   None),
            ("p", 7.5,  10.0, row_a,     "VDD",  True,  False,   None)]


OTA_RES_W     = 0.35
OTA_RESISTORS = [(30.0, [("vbp", "IBP", 10), ("IBN", "gbn", 20)]),
                 (20.0, [("dbn", "VSS", 7), ("degp", "VSS", 1), ("degn", "VSS", 1)])]
OTA_PORTS     = ("XP", "XN", "OUTP", "OUTN", "CMC", "IBP", "IBN", "VDD", "VSS")
OTA_TWINS     = [("XP", "XN"), ("srcp", "srcn"), ("OUTP", "OUTN"), ("degp", "degn"), ("foldp", "foldn")]

# The spine puts the halves' nets either side of the rails, and each strip
# channel takes the same order with its rail inside, so that foldp and foldn
# (and OUTP and OUTN) never run side by side. XP and XN stand together ahead
# of them, past the last crossing of their tracks.
OTA_NETS = ["nbp", "nbr", "IBP", "IBN", "dbn", "nbn", "gbn", "dcm", "vbp", "vbn", "CMC",
            "XP", "XN",
            "srcp", "OUTP", "degp", "foldp",
            "VSS", "VDD", "tail",
            "foldn", "degn", "OUTN", "srcn"]


def ota():
    cell = gdstk.Cell("ota")
    mos_rows = [(kind, w, l, orient(fingers), rail, lvt, top_tap, crossed)
                for kind, w, l, fingers, rail, lvt, top_tap, crossed in ota_rows()]

    # right edges aligned on the spine
    widths = [row_width(fingers, l) for _, _, l, fingers, _, _, _, _ in mos_rows]
    widths += [res_width(OTA_RES_W, chains) for _, chains in OTA_RESISTORS]
    right = snap(max(widths))
    spine = Spine(OTA_NETS, right + 2.0)

    y = 0.0
    for l, chains in OTA_RESISTORS:
        x0 = snap(right - res_width(OTA_RES_W, chains))
        y = snap(res_row(cell, spine, x0, y, OTA_RES_W, l, chains) + ROW_GAP)
    placed = []
    for kind, w, l, fingers, rail, lvt, top_tap, crossed in mos_rows:
        x0 = snap(right - row_width(fingers, l))
        placed.append((y, [(device, x0 + x) for device, x in gate_centres(fingers, l)]))
        y = snap(mos_row(cell, spine, x0, y, kind, w, l, fingers, rail, lvt, top_tap, crossed) + ROW_GAP)
    check_matched(placed)

    # each P track runs on to its twin's column, so both have one length
    for net, twin in OTA_TWINS:
        for y in spine.tracks[net]:
            rect(cell, MET2, spine.x[net], y - TRACK_W / 2, spine.x[twin] + 0.2, y + TRACK_W / 2)

    spine.draw(cell, ports=OTA_PORTS)
    return cell


# ------------------------------------------------------------------------------
# cmfb
# ------------------------------------------------------------------------------

CMFB_NETS  = ["VSS", "VDD", "IBP", "taila", "tailb", "sum", "dsm", "OUTP", "OUTN", "VCM", "CMC"]
CMFB_PORTS = ("OUTP", "OUTN", "VCM", "CMC", "IBP", "VDD", "VSS")
PAIR_Y     = 4.0
PAIR_GAP   = 0.05   # rail track clear of the pair below, wells 1.4 apart
TAIL_GAP   = 1.0


def cmfb():
    cell = gdstk.Cell("cmfb")

    # tails, two rows of A B P B A and B A D A B drain strips, XPB in the
    # first row and two dummies in its place in the second
    drains = {"XTA": "taila", "XTB": "tailb", "XPB": "IBP"}
    tail_rows = []
    for plan in (("XTA", "XTB", "XPB", "XTB", "XTA"), ("XTB", "XTA", None, "XTA", "XTB")):
        fingers = dummy("VDD")
        for device in plan:
            fingers += units(device, "IBP", drains[device], "VDD", 2) if device else dummy("VDD") + dummy("VDD")
        tail_rows.append(fingers + dummy("VDD"))

    # sense pairs, each source shared with its dummy and the drains facing
    # across a diffusion break, so the two halves are mirror images
    pair_rows = []
    for tail, output, sense, reference in (("taila", "OUTP", "XSAO", "XSAR"),
                                           ("tailb", "OUTN", "XSBO", "XSBR")):
        pair_rows.append(dummy(tail)
                         + units(sense, output, "sum", tail)
                         + [flipped(Finger(reference, "VCM", "CMC", tail))]
                         + dummy(tail))

    # loads, with tap columns because their fingers are taller than the
    # latch-up reach of one tap strip
    xds = Finger("XDS", "sum", "dsm", "VSS")
    xds_row = tapped(dummy("VSS") + [xds, flipped(xds)] + dummy("VSS"))
    xdsc_row = [TIE] + dummy("VSS") + units("XDSC", "sum", "sum", "dsm", 2) + dummy("VSS") + [TIE]

    # x plan: XDS, XDSC and the pairs side by side, tails above
    xds_x = 0.0
    xdsc_x = snap(xds_x + row_width(xds_row, 20) + ROW_GAP)
    pair_x = snap(xdsc_x + row_width(xdsc_row, 2) + ROW_GAP + 0.4)   # pair n-wells ROW_GAP clear
    tail_right = row_width(tail_rows[0], 10)
    pair_right = pair_x + max(row_width(fingers, 1) for fingers in pair_rows)
    spine = Spine(CMFB_NETS, snap(max(tail_right, pair_right) + 2.5))

    # XDS tracks cross the XDSC diffusion and pass above the pairs, on met2 only.
    mos_row(cell, spine, xds_x, 0, "n", 33, 20, xds_row, "VSS")
    top = mos_row(cell, spine, xdsc_x, 0, "n", 50, 2, xdsc_row, "VSS", lvt=True)

    y = PAIR_Y
    for fingers in pair_rows:
        tail = fingers[0].gate
        y = snap(mos_row(cell, spine, pair_x, y, "p", 0.65, 1, fingers, tail, lvt=True) + PAIR_GAP)

    # tails in one n-well, closed by a tap strip above so that every finger
    # lies within the latch-up reach of a tap on both ends
    tail_y = snap(top + ROW_GAP)
    y = snap(mos_row(cell, spine, 0, tail_y, "p", 15, 10, tail_rows[0], "VDD", lvt=True) + TAIL_GAP)
    well_top = mos_row(cell, spine, 0, y, "p", 15, 10, tail_rows[1], "VDD", lvt=True, top_tap=True)
    rect(cell, NWELL, -0.4, tail_y - 0.4, tail_right + 0.4, well_top)

    spine.draw(cell, ports=CMFB_PORTS)
    return cell


# ------------------------------------------------------------------------------
# bias
# ------------------------------------------------------------------------------

BIAS_NETS    = ["VSS", "VDD", "VCM", "IBP_OTA", "IBN_OTA", "IBP_CMFB", "IBP_REL", "IBP_RLD", "IBP_LO",
                "EN", "EN_B", "emitter1", "emitter8", "ngate", "pgate", "rtop", "sinkgate", "start", "sup",
                "lo1", "lo2", "lo3", "vstring26"]
BIAS_PORTS   = ("VCM", "IBP_OTA", "IBN_OTA", "IBP_CMFB", "IBP_REL", "IBP_RLD", "IBP_LO", "EN", "EN_B", "VDD", "VSS")
BIAS_ROW_GAP = 1.5
LEFT_Y       = 4.5   # first row left of the resistors, clear of their bottom channel

MIRROR    = {"xmp1": "ngate", "xmp2": "pgate", "xmp3": "VCM", "xmp4": "IBN_OTA", "xmp5": "sinkgate"}
PMOS_PLAN = [("xmp4", "xmp1", "xmp2", "xmp3"), ("xmp3", "xmp5", "xmp4", "xmen1")]

# The enable's pull-up on pgate is a mirror finger with its gate on EN, which
# evens the two rows and keeps the start-up column narrow.
ENABLE = {"xmen1": ("EN", "pgate")}

# resistor string with the PTAT pair in the middle
BIAS_RES_W  = 0.69
BIAS_RES_L  = 56
BIAS_CHAINS = [("VCM", "vstring26", 26), ("rtop", "emitter8", 8), ("vstring26", "VSS", 26)]

PNP_PITCH = 6.44    # collector rings abut, and the bases stay 1.27 apart
PNP_ARRAY = 2 * PNP_PITCH + PNP_SIZE

MIM_SIDE   = 50.0
MIM_GAP    = 2.0    # capm to capm
MIM_MARGIN = 1.5    # bottom plate past capm
MIM_CLEAR  = 1.5    # capm to the bottom net's column
MIM_WIDTH  = MIM_MARGIN + MIM_SIDE + MIM_CLEAR


def pnp_array(cell, spine, x0, y0):
    """3 x 3 kit PNPs, emitter1 at the centre and emitter8 around it. Base and
    collector rings are strapped in met1 and taken to VSS. Returns the top y."""
    pnp = kit_pnp()
    x0, y0 = snap(x0), snap(y0)
    for column in range(3):
        for row in range(3):
            cell.add(gdstk.Reference(pnp, (x0 + column * PNP_PITCH, y0 + row * PNP_PITCH)))

    # collector rings, one met1 line on each horizontal ring
    lines = [snap(y) for y in [y0 + 0.3775] + [y0 + row * PNP_PITCH + 0.13 for row in (1, 2)] + [y0 + PNP_ARRAY - 0.3775]]
    for y in lines:
        rect(cell, MET1, x0 + 0.13, y - 0.145, x0 + PNP_ARRAY - 0.13, y + 0.145)
        for xc in contacts(x0 + 0.2, x0 + PNP_ARRAY - 0.2, 0.17, 0.19):
            square(cell, MCON, xc, y, 0.17)

    # base rings, each bridged to the collector lines above and below
    for column in range(3):
        for row in range(3):
            left, bottom = x0 + column * PNP_PITCH, y0 + row * PNP_PITCH
            near, far = BASE_RING, PNP_SIZE - BASE_RING
            for side in (near, far):
                rect(cell, MET1, left + near - 0.145, bottom + side - 0.145, left + far + 0.145, bottom + side + 0.145)
                rect(cell, MET1, left + side - 0.145, bottom + near - 0.145, left + side + 0.145, bottom + far + 0.145)
                for t in contacts(near + 0.3, far - 0.3, 0.17, 0.19):
                    square(cell, MCON, left + t, bottom + side, 0.17)
                    square(cell, MCON, left + side, bottom + t, 0.17)
            xc = left + PNP_MID
            rect(cell, MET1, xc - 0.2, lines[row], xc + 0.2, bottom + near)
            rect(cell, MET1, xc - 0.2, bottom + far, xc + 0.2, lines[row + 1])

    # emitters, emitter8 on a met2 loop and emitter1 up in met3
    centres = [x0 + PNP_MID + index * PNP_PITCH for index in range(3)]
    ys = [y0 + PNP_MID + index * PNP_PITCH for index in range(3)]
    for column in range(3):
        for row in range(3):
            for dx in (-0.25, 0.25):
                for dy in (-0.25, 0.25):
                    square(cell, VIA1, centres[column] + dx, ys[row] + dy, 0.15)
            rect(cell, MET2, centres[column] - 0.45, ys[row] - 0.45, centres[column] + 0.45, ys[row] + 0.45)
    for y in (ys[0], ys[2]):
        rect(cell, MET2, centres[0] - 0.25, y - 0.25, centres[2] + 0.25, y + 0.25)
    for x in (centres[0], centres[2]):
        rect(cell, MET2, x - 0.25, ys[0] - 0.25, x + 0.25, ys[2] + 0.25)
    escape = snap(y0 + PNP_ARRAY + 1.0)
    for dy in (-0.25, 0.25):
        square(cell, VIA2, centres[1], ys[1] + dy, 0.2)
    rect(cell, MET3, centres[1] - 0.3, ys[1] - 0.5, centres[1] + 0.3, escape + 0.2)
    via2(cell, centres[1], escape)
    spine.track(cell, "emitter1", centres[1] - 0.2, escape)
    spine.track(cell, "emitter8", centres[2], ys[1])

    # VSS from the bottom collector line
    for xc in contacts(x0 + 0.3, x0 + PNP_ARRAY - 0.3, 0.15, 1.0):
        square(cell, VIA1, xc, lines[0], 0.15)
    spine.track(cell, "VSS", x0, lines[0])
    return escape + TRACK_W / 2


def mim_stack(cell, spine, x0, y0, top_net, bottom_net, count):
    """count MIM caps stacked on one met3 bottom plate, which runs right into
    the bottom net's spine column. Each top plate is reached by a via3 cluster
    at its centre and a met4 strap to the top net's column. Returns the straps'
    y for the spine."""
    column = spine.x[bottom_net]
    assert column - SPINE_W / 2 >= x0 + MIM_WIDTH - 0.2
    height = count * MIM_SIDE + (count - 1) * MIM_GAP + 2 * MIM_MARGIN
    rect(cell, MET3, x0, y0, column + SPINE_W / 2, y0 + height)
    straps = []
    for index in range(count):
        left, bottom = x0 + MIM_MARGIN, y0 + MIM_MARGIN + index * (MIM_SIDE + MIM_GAP)
        rect(cell, CAPM, left, bottom, left + MIM_SIDE, bottom + MIM_SIDE)
        xc, yc = left + MIM_SIDE / 2, snap(bottom + MIM_SIDE / 2)
        for dx in (-0.8, -0.4, 0.0, 0.4, 0.8):
            for dy in (-0.8, -0.4, 0.0, 0.4, 0.8):
                square(cell, VIA3, xc + dx, yc + dy, 0.2)
        rect(cell, MET4, xc - 1.0, yc - 1.0, spine.x[top_net] + 1.0, yc + 1.0)
        via3(cell, spine.x[top_net], yc)
        straps.append(yc)
    return straps


def bias():
    cell = gdstk.Cell("bias")

    # PMOS mirror in two rows of single fingers, the core pair side by side
    pmos_rows = []
    for plan in PMOS_PLAN:
        fingers = dummy("VDD")
        for device in plan:
            gate, drain = ENABLE.get(device, ("pgate", MIRROR.get(device)))
            fingers += units(device, gate, drain, "VDD")
        pmos_rows.append(orient(fingers + dummy("VDD")))

    # NMOS pair
    pair = (dummy("VSS")
            + units("xmn1", "ngate", "ngate", "emitter1")
            + units("xmn2", "ngate", "pgate", "rtop")
            + dummy("VSS"))

    # sinks, the enable beside the reference and the leads-off chain last
    sinks = orient(dummy("VSS")
                   + units("xmn4", "sinkgate", "IBP_OTA", "VSS", 2)
                   + units("xmn3", "sinkgate", "sinkgate", "VSS")
                   + units("xmen4", "EN_B", "sinkgate", "VSS")
                   + units("xmn5", "sinkgate", "IBP_CMFB", "VSS")
                   + units("xmn6", "sinkgate", "IBP_REL", "VSS")
                   + units("xmn7", "sinkgate", "IBP_RLD", "VSS")
                   + units("xmn8a", "sinkgate", "IBP_LO", "lo1")
                   + units("xmn8b", "sinkgate", "lo1", "lo2")
                   + units("xmn8c", "sinkgate", "lo2", "lo3")
                   + units("xmn8d", "sinkgate", "lo3", "VSS")
                   + dummy("VSS"))

    # start-up, each enable switch sharing a strip with the device it gates
    pull_up = orient(dummy("VDD") + units("xmen2", "EN_B", "sup", "VDD") + units("xms1", "ngate", "start", "sup")
                     + dummy("VDD"))
    release = orient(dummy("VSS") + units("xms2", "ngate", "start", "VSS") + units("xmen3", "EN_B", "start", "VSS")
                     + dummy("VSS"))
    kick = dummy("VSS") + units("xms3", "start", "pgate", "VSS") + dummy("VSS")

    # x plan: start-up rows and PNPs left of the resistors, mirror rows above,
    # caps between the rows and the spine with every track passing under them.
    # The resistor bodies leave a band free of met2 for the tracks on their left.
    left_right = max(row_width(pull_up, 8) + 0.4, 0.5 + PNP_ARRAY)
    res_x = snap(left_right + 2.0)
    rows_right = max([res_x + res_width(BIAS_RES_W, BIAS_CHAINS) + 0.6, row_width(pair, 8), row_width(sinks, 8)]
                     + [row_width(fingers, 8) + 0.4 for fingers in pmos_rows])
    cap_x = snap(rows_right + 2.0)
    spine = Spine(BIAS_NETS, cap_x + MIM_WIDTH)

    res_top = res_row(cell, spine, res_x, 0, BIAS_RES_W, BIAS_RES_L, BIAS_CHAINS)
    y = LEFT_Y
    y = mos_row(cell, spine, 0, y, "n", 1, 1, kick, "VSS") + BIAS_ROW_GAP
    y = mos_row(cell, spine, 0, y, "n", 0.42, 1, release, "VSS") + BIAS_ROW_GAP
    y = mos_row(cell, spine, 0, y, "p", 0.42, 8, pull_up, "VDD") + BIAS_ROW_GAP
    y = pnp_array(cell, spine, 0.5, y + 0.5)
    assert y < res_top - 2.0, "left column runs past the resistor bodies"

    y = res_top + BIAS_ROW_GAP
    y = mos_row(cell, spine, 0, y, "n", 7, 8, pair, "VSS", lvt=True) + BIAS_ROW_GAP
    y = mos_row(cell, spine, 0, y, "n", 2, 8, sinks, "VSS") + BIAS_ROW_GAP
    for fingers in pmos_rows:
        y = mos_row(cell, spine, 0, y, "p", 7, 8, fingers, "VDD", lvt=True) + BIAS_ROW_GAP

    straps = mim_stack(cell, spine, cap_x, 0, "VCM", "VSS", 1)
    spine.draw(cell, ports=BIAS_PORTS, extra={"VCM": straps, "VSS": straps})
    return cell


# ------------------------------------------------------------------------------
# cap_array
# ------------------------------------------------------------------------------

# Upper case is the P side (top plate XP), lower case its N twin (XN) at the
# point-mirrored position. D is a dummy with both plates on VSS.
PATTERN = [
    "aAaAaAaaAaAaAaA",
    "AbAaBaAbaABAaba",
    "aAaAaAaAAaAaAaA",
    "AaAaAaAAaAaAaAa",
    "aAaAaAaaAaAaAaA",
    "ABAaBaAbaABAaBa",
    "aAaAaAaAAaAaAaA",
    "DaAaAaFDfAaAaAD",
    "aAaAaAaaAaAaAaA",
    "AbAabaABaAbAaba",
    "aAaAaAaAAaAaAaA",
    "AaAaAaAaaAaAaAa",
    "aAaAaAaaAaAaAaA",
    "ABAabaABaAbAaBa",
    "aAaAaAaAAaAaAaA",
]

# letter   bottom   top
NETS = {
    "A": ("AP",   "XP"),
    "a": ("AN",   "XN"),
    "B": ("BP",   "XP"),
    "b": ("BN",   "XN"),
    "F": ("OUTN", "XP"),
    "f": ("OUTP", "XN"),
    "D": ("VSS",  "VSS"),
}

# Channel slots from the top of each gap between rows. Read backwards with
# the twins swapped, the order is the same, as the array is turned half a turn.
BOTTOM_ORDER = ["AP", "BP", "OUTN", "VSS", "OUTP", "BN", "AN"]


def unit_grid(pattern=PATTERN):
    """Rows from the top as drawn, with the dummy ring added."""
    width = len(pattern[0]) + 2
    ring = "D" * width
    return [ring] + ["D" + row + "D" for row in pattern] + [ring]


def check_centroids(grid):
    """Asserts the mirror twins and the centroids, and returns the counts.
    Cf has one unit a side, so only the two together sit on the centre."""
    rows, columns = len(grid), len(grid[0])
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    places = {}
    for row, text in enumerate(grid):
        for column, letter in enumerate(text):
            twin = "D" if letter == "D" else letter.swapcase()
            assert grid[rows - 1 - row][columns - 1 - column] == twin, (row, column)
            places.setdefault(letter, []).append((column, row))

    def centroid(points):
        return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))

    for letter, points in places.items():
        if letter in "Ff":
            continue
        assert centroid(points) == centre, (letter, centroid(points))
    assert centroid(places.get("F", []) + places.get("f", [])) == centre
    return {letter: len(points) for letter, points in places.items()}


UNIT        = 15.66   # capm side, the schematic's w and l
MARGIN      = 0.20    # met3 plate past the capm
CAP_PITCH_X = 17.70   # 2.04 um capm gap holds one met4 top-plate line
CAP_PITCH_Y = 20.50   # 4.84 um capm gap holds the met2 channel
LINE_W      = 0.50    # met4 top-plate line
STUB_W      = 0.40
TAB_W       = 0.40
TAB_SHIFT   = 1.00    # tab off the unit's centre, P left and N right
BAR_GAP     = 1.00    # plate edge to a collector
BAR_H       = 2.00    # met4 collectors
SPINE_GAP   = 2.00    # plate edge to the first met3 column
TAP_GAP     = 2.50    # collector to the substrate tap strip

# Magic keeps unrelated met3 1.34 um from a capm (capm.11), far more than the
# KLayout deck asks. The tabs of a gap stop at its middle slot and the spine
# columns stand clear of the plates, to keep that distance.

# Spine columns from the array outwards. P bottom plates leave to the right
# and N ones to the left, and VSS tracks join both sides.
RIGHT_COLUMNS = ["AP", "BP", "OUTN", "VSS"]
LEFT_COLUMNS  = ["AN", "BN", "OUTP", "VSS"]


def plate_bottom(yc):
    return yc - UNIT / 2 - MARGIN


def plate_top(yc):
    return yc + UNIT / 2 + MARGIN


def tab_sides(letter, row, column, middle_row, middle_column):
    """-1 for a tab down into the gap below, +1 up into the gap above. P units
    go down and N units up. Dummies point towards the middle row, and in it
    towards the centre, so that each tab's twin lies half a turn away; the
    centre dummy is its own twin and takes both."""
    if letter != "D":
        return (-1,) if letter.isupper() else (1,)
    key = (row - middle_row) or (column - middle_column)
    return (-1, 1) if key == 0 else ((-1,) if key < 0 else (1,))


def unit(cell, xc, yc, slots, top_line_x):
    """One capm with its met3 plate, tabs to the channel slots and the top
    plate contact. slots holds (side, slot y); top_line_x is None for a dummy,
    whose top plate drops to its own tabs."""
    half = UNIT / 2
    rect(cell, CAPM, xc - half, yc - half, xc + half, yc + half)
    rect(cell, MET3, xc - half - MARGIN, yc - half - MARGIN, xc + half + MARGIN, yc + half + MARGIN)
    via3(cell, xc, yc)
    for side, slot_y in slots:
        tab_x = xc + side * TAB_SHIFT
        edge = plate_top(yc) if side > 0 else plate_bottom(yc)
        rect(cell, MET3, tab_x - TAB_W / 2, slot_y, tab_x + TAB_W / 2, edge - side * 0.1)
        via2(cell, tab_x, slot_y)
        if top_line_x is None:
            drop_y = edge + side * 0.25
            via3(cell, tab_x, drop_y)
            rect(cell, MET4, tab_x - STUB_W / 2, drop_y, tab_x + STUB_W / 2, yc - side * STUB_W / 2)
            rect(cell, MET4, tab_x, yc - STUB_W / 2, xc, yc + STUB_W / 2)
    if top_line_x is not None:
        rect(cell, MET4, xc, yc - STUB_W / 2, top_line_x, yc + STUB_W / 2)


def asymmetric_layers(cell, xc, yc):
    """Layers on which the drawing, labels aside, differs from its own image
    turned half a turn about (xc, yc). With none, every P net's parasitics
    are those of its N twin."""
    layers = {}
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) in PIN.values():
            continue
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    for (layer, datatype), polygons in layers.items():
        turned = [polygon.copy().rotate(3.141592653589793, (xc, yc)) for polygon in polygons]
        rest = gdstk.boolean(polygons, turned, "xor", precision=1e-3)
        if sum(polygon.area() for polygon in rest) > 1e-3:
            yield layer, datatype


def cap_array(pattern=PATTERN, name="cap_array"):
    grid = unit_grid(pattern)
    check_centroids(grid)
    cell = gdstk.Cell(name)
    rows, columns = len(grid), len(grid[0])
    middle_row, middle_column = (rows - 1) // 2, (columns - 1) // 2

    def centre(row, column):
        return column * CAP_PITCH_X, (rows - 1 - row) * CAP_PITCH_Y

    def gap_x(gap):
        return (gap - 0.5) * CAP_PITCH_X

    # top-plate lines alternate XP and XN between the columns
    gap_net = {gap: ("XP" if gap % 2 else "XN") for gap in range(1, columns)}
    x_left, x_right = -UNIT / 2 - MARGIN, (columns - 1) * CAP_PITCH_X + UNIT / 2 + MARGIN
    column_x = {}
    for index, net in enumerate(RIGHT_COLUMNS):
        column_x[("right", net)] = snap(x_right + SPINE_GAP + index * SPINE_PITCH)
    for index, net in enumerate(LEFT_COLUMNS):
        column_x[("left", net)] = snap(x_left - SPINE_GAP - index * SPINE_PITCH)
    column_ys = {key: [] for key in column_x}

    def track(net, y, x_from=None):
        """P tracks run right and N tracks left, each across the whole array;
        VSS tracks span both spines."""
        sides = [side for side in ("right", "left") if (side, net) in column_x]
        ends = [column_x[(side, net)] + (0.2 if side == "right" else -0.2) for side in sides]
        if len(ends) == 1:
            ends.append(x_from if x_from is not None else (x_left - 0.5 if sides[0] == "right" else x_right + 0.5))
        rect(cell, MET2, min(ends), y - TRACK_W / 2, max(ends), y + TRACK_W / 2)
        for side in sides:
            via2(cell, column_x[(side, net)], y)
            column_ys[(side, net)].append(y)

    # channel slots in each gap between rows, BOTTOM_ORDER from the top
    def slot_y(gap, net):
        middle = (centre(gap, 0)[1] + centre(gap + 1, 0)[1]) / 2
        return snap(middle + (len(BOTTOM_ORDER) // 2 - BOTTOM_ORDER.index(net)) * TRACK_PITCH)

    used = {}
    for row, text in enumerate(grid):
        for column, letter in enumerate(text):
            bottom, top = NETS[letter]
            xc, yc = centre(row, column)
            slots = []
            for side in tab_sides(letter, row, column, middle_row, middle_column):
                gap = row if side < 0 else row - 1
                assert 0 <= gap < rows - 1, (row, column)
                used.setdefault(gap, set()).add(bottom)
                slots.append((side, slot_y(gap, bottom)))
            line_x = None
            if top != "VSS":
                line_x = gap_x(column) if gap_net[column] == top else gap_x(column + 1)
            unit(cell, xc, yc, slots, line_x)
    for gap, nets in used.items():
        for net in nets:
            track(net, slot_y(gap, net))

    # top-plate lines and collectors
    y_top = plate_top(centre(0, 0)[1]) + BAR_GAP
    y_bottom = plate_bottom(centre(rows - 1, 0)[1]) - BAR_GAP
    y_high, y_low = centre(1, 0)[1], centre(rows - 2, 0)[1]
    for gap, net in gap_net.items():
        x = gap_x(gap)
        if net == "XP":
            rect(cell, MET4, x - LINE_W / 2, y_low - STUB_W / 2, x + LINE_W / 2, y_top + BAR_H)
        else:
            rect(cell, MET4, x - LINE_W / 2, y_bottom - BAR_H, x + LINE_W / 2, y_high + STUB_W / 2)
    rect(cell, MET4, gap_x(1) - LINE_W / 2, y_top, gap_x(columns - 1) + LINE_W / 2, y_top + BAR_H)
    rect(cell, MET4, gap_x(1) - LINE_W / 2, y_bottom - BAR_H, gap_x(columns - 1) + LINE_W / 2, y_bottom)
    label(cell, MET4, "XP", gap_x(columns // 2), y_top + BAR_H / 2)
    label(cell, MET4, "XN", gap_x(columns // 2), y_bottom - BAR_H / 2)

    # substrate tap strips below and above the array, tied to VSS
    for tap_y, x_from in ((y_bottom - BAR_H - TAP_GAP - TAP_H, x_left - 0.3), (y_top + BAR_H + TAP_GAP, x_right + 0.3)):
        rail_y = tap_strip(cell, x_left, x_right, tap_y, PSDM)
        for xc in contacts(x_left, x_right, 0.15, 2.0):
            square(cell, VIA1, xc, rail_y, 0.15)
        side = "right" if x_from < x_right else "left"
        end = column_x[(side, "VSS")] + (0.2 if side == "right" else -0.2)
        rect(cell, MET2, x_from, rail_y - TRACK_W / 2, end, rail_y + TRACK_W / 2)
        via2(cell, column_x[(side, "VSS")], rail_y)
        column_ys[(side, "VSS")].append(rail_y)

    # spine columns
    columns_used = {key: ys for key, ys in column_ys.items() if ys}
    for (side, net), ys in columns_used.items():
        x = column_x[(side, net)]
        rect(cell, MET3, x - SPINE_W / 2, min(ys) - 0.4, x + SPINE_W / 2, max(ys) + 0.4)

    # A wrong net in NETS or a change of routing shows here. It is a warning,
    # so that LVS still judges such a drawing.
    for layer in asymmetric_layers(cell, *centre(middle_row, middle_column)):
        print(f"warning: {name} is not point-symmetric on layer {layer[0]}/{layer[1]}", file=sys.stderr)
    for (side, net), ys in columns_used.items():
        label(cell, MET3, net, column_x[(side, net)], (min(ys) + max(ys)) / 2)

    # lower-left corner to the origin
    (x0, y0), _ = cell.bounding_box()
    for polygon in cell.polygons:
        polygon.translate(-x0, -y0)
    for text in cell.labels:
        text.origin = (snap(text.origin[0] - x0), snap(text.origin[1] - y0))
    return cell


CELLS = {"ota": ota, "cmfb": cmfb, "bias": bias, "cap_array": cap_array}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", default=list(CELLS))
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
