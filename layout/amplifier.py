#!/usr/bin/env python3
"""Draws the cds_amp: the OTA, the CF units and their switches, the az and transfer switches and the half-step network."""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
import ota  # noqa: E402
import sampler  # noqa: E402
from sampler import (CONT, CUTS, METAL1, METAL2, METAL3, METAL5, MOS_DROP, NWELL, PITCH, POLY,  # noqa: E402
                     TOPMETAL1, TOPMETAL2, TOPVIA1, TOPVIA2, UNIT, Kit, kit_library, label, place, rect,
                     square, via)

GAP = 1.0  # activ to activ between devices
WIDE_GAP = 1.6  # on both sides of the thick-oxide reset
TAP_REACH = 12.0  # largest run of devices between two substrate ties
STRIP_MARGIN = 0.8  # strip tops to the first track above
GATE_MARGIN = 1.0  # last track to the activ edge of the row above
RISER_PITCH = 0.6
SUPPLIES = ["vdd", "vss"]
CORRIDOR = 4  # riser places between the supplies and the rows, for the OTA's nets


def fingers(source, drain, count):
    """Strip nets of a multi-finger device, sources at both ends for an even count."""
    return " ".join(source if n % 2 == 0 else drain for n in range(count + 1))


# ROWS
# Each entry: name, PCell, w (all fingers), l, fingers, strip nets left to right, gate. Every row
# has its gates below it and its strips above it; ties are added between the devices.
FILTERS = ("nmos", [
    ("xgf0", "nmos", 10, 10, 1, "vss vss", "cal_b"),
    ("xgf1", "nmos", 10, 10, 1, "vss vss", "cfu1_d"),
    ("xgf2", "nmos", 10, 10, 1, "vss vss", "cfu2_d"),
    ("xgf3", "nmos", 10, 10, 1, "vss vss", "cfu3_d"),
    ("xcfo0_n", "nmos", 64, 1, 16, fingers("out", "cf0", 16), "cal_b"),
    ("xcfo1_n", "nmos", 64, 1, 16, fingers("out", "cf1", 16), "cfu1_d"),
])
SWITCHES = ("nmos", [
    ("xcfo2_n", "nmos", 64, 1, 16, fingers("out", "cf2", 16), "cfu2_d"),
    ("xcfo3_n", "nmos", 64, 1, 16, fingers("out", "cf3", 16), "cfu3_d"),
    ("xcfr0_n", "nmos", 16, 1, 4, fingers("vref", "cf0", 4), "cal"),
    ("xcfr1_n", "nmos", 16, 1, 4, fingers("vref", "cf1", 4), "cfu1_b"),
    ("xcfr2_n", "nmos", 16, 1, 4, fingers("vref", "cf2", 4), "cfu2_b"),
    ("xcfr3_n", "nmos", 16, 1, 4, fingers("vref", "cf3", 4), "cfu3_b"),
    ("xaz_n", "nmos", 0.5, 0.13, 1, "vss az_b", "az"),
    ("xxfer_n", "nmos", 2, 0.13, 1, "vss xfer_b", "xfer"),
    ("xcal_n", "nmos", 2, 0.13, 1, "vss cal_b", "cal"),
    ("xlate_n", "nmos", 0.5, 0.13, 1, "vss cal_late", "cal_b"),
    ("xcfu1_n", "nmos", 0.5, 0.13, 1, "vss cfu1_b", "cfu1"),
    ("xcfd1_n", "nmos", 2, 0.13, 1, "vss cfu1_d", "cfu1_b"),
    ("xcfu2_n", "nmos", 0.5, 0.13, 1, "vss cfu2_b", "cfu2"),
    ("xcfd2_n", "nmos", 2, 0.13, 1, "vss cfu2_d", "cfu2_b"),
    ("xcfu3_n", "nmos", 0.5, 0.13, 1, "vss cfu3_b", "cfu3"),
    ("xcfd3_n", "nmos", 2, 0.13, 1, "vss cfu3_d", "cfu3_b"),
])
PLATES = ("pmos", [
    ("xcfo0_p", "pmos", 16, 0.5, 4, fingers("out", "cf0", 4), "cal"),
    ("xcfr0_p", "pmos", 16, 0.5, 4, fingers("vref", "cf0", 4), "cal_b"),
    ("xcfo1_p", "pmos", 16, 0.5, 4, fingers("out", "cf1", 4), "cfu1_b"),
    ("xcfr1_p", "pmos", 16, 0.5, 4, fingers("vref", "cf1", 4), "cfu1_d"),
    ("xcfo2_p", "pmos", 16, 0.5, 4, fingers("out", "cf2", 4), "cfu2_b"),
    ("xcfr2_p", "pmos", 16, 0.5, 4, fingers("vref", "cf2", 4), "cfu2_d"),
    ("xcfo3_p", "pmos", 16, 0.5, 4, fingers("out", "cf3", 4), "cfu3_b"),
    ("xcfr3_p", "pmos", 16, 0.5, 4, fingers("vref", "cf3", 4), "cfu3_d"),
    ("xazo_p", "pmos", 16, 0.5, 4, fingers("out", "mid", 4), "az_b"),
    ("xaz_p", "pmos", 1, 0.13, 1, "vdd az_b", "az"),
    ("xxfer_p", "pmos", 4, 0.13, 1, "vdd xfer_b", "xfer"),
    ("xcal_p", "pmos", 4, 0.13, 1, "vdd cal_b", "cal"),
    ("xlate_p", "pmos", 1, 0.13, 1, "vdd cal_late", "cal_b"),
    ("xcfu1_p", "pmos", 1, 0.13, 1, "vdd cfu1_b", "cfu1"),
    ("xcfd1_p", "pmos", 4, 0.13, 1, "vdd cfu1_d", "cfu1_b"),
    ("xcfu2_p", "pmos", 1, 0.13, 1, "vdd cfu2_b", "cfu2"),
    ("xcfd2_p", "pmos", 4, 0.13, 1, "vdd cfu2_d", "cfu2_b"),
    ("xcfu3_p", "pmos", 1, 0.13, 1, "vdd cfu3_b", "cfu3"),
    ("xcfd3_p", "pmos", 4, 0.13, 1, "vdd cfu3_d", "cfu3_b"),
])
# The half-step devices lie under their network, then comes the place where x comes down
# (STACK), then the devices on x.
STACK = None
ISLAND = ("nmos", [
    ("xhalf_reset", "nmosHV", 0.3, 0.45, 1, "vss half_mid", "cal_b"),
    ("xhalf_ref", "nmos", 0.15, 2, 1, "vref half_plate", "cal_late"),
    ("xhalf_low", "nmos", 0.5, 0.13, 1, "vss half_plate", "cal_b"),
    STACK,
    ("xhs", "nmos", 2, 0.13, 1, "hs x", "xfer"),
    ("xbrx", "nmos", 2, 0.13, 1, "br x", "xfer"),
    ("xazx_n", "nmos", 1, 0.13, 1, "mid x", "az"),
    ("xazr", "nmos", 1, 1, 1, "vref mid", "az_b"),
    ("xazo_n", "nmos", 16, 1, 4, fingers("out", "mid", 4), "az"),
    ("xbrr", "nmos", 2, 0.13, 1, "vref br", "xfer_b"),
    ("xhr", "nmos", 10, 0.5, 2, "vref hr vref", "xfer"),
])
ROWS = [FILTERS, SWITCHES, PLATES, ISLAND]
STACK_ROOM = 2.4
# Tracks above the island row: x lowest under a vss shield, half_mid highest, next to the network
ISLAND_TRACKS = ["x", "vss", "hs", "br", "mid", "vref", "out", "hr", "half_plate", "cf0", "cf1", "cf2", "cf3",
                 "half_mid"]

# Gate tracks of the switching controls lie farthest from the row that they drive.
FAR_FIRST = ["cal", "cal_b", "cal_late"]
# OTA port: column net
OTA_NETS = {"inp": "vref", "inn": "xa", "out": "out", "comp": "cal_b", "eq": "eq", "nbias": "nbias"}
PORTS = ["hr", "br", "hs", "x", "xa", "out", "vref", "az", "xfer", "cal", "eq", "cfu1", "cfu2", "cfu3",
         "nbias", "vdd", "vss"]

# CF ARRAY
# D u2 u0 u1 u3 D: units 0 and 1, the loop at gains 4 and 2, share the centre.
CF_ORDER = [None, 2, 0, 1, 3, None]
CF_PITCH = UNIT + 1.2 + 0.64  # Metal5 plates 0.64 um apart
TAB_X = 8.0  # bottom-plate tab within a unit
TRUNK_Y = 13.89  # x trunk over the top plates, from the MIM's lower edge

# HALF-STEP NETWORK
# A column of trim-size MIMs beside the left dummy, from the bottom: three to the plate,
# one to vss, the one to x. Offsets of each MIM's lower left corner from the column's origin.
SMALL = 1.145  # the trim unit; 1.14 um square is 0.0004 um2 short of the smallest MIM (MIM.f)
HALF = [("xhalf_p1", 0.0), ("xhalf_p2", 2.34), ("xhalf_p3", 4.68), ("xhalf_g1", 7.66), ("xhalf_x", 13.3)]
HALF_MID_X = -2.75  # half_mid's line left of the column
X_STACK = 3.9  # x comes down right of the column, between it and the array
ARRAY_OFFSET = 7.0  # column origin to the left dummy's MIM


class Device:
    """A kit device as drawn: its cell, activ width and height, strip centres and finger spans."""

    def __init__(self, kit, entry):
        _, pcell, w, l, count, _, _ = entry
        params = {"w": f"{w:g}u", "l": f"{l:g}u"} | ({"ng": count} if count > 1 else {})
        self.cell = kit.cell(pcell, MOS_DROP, **params)
        boxes = {}
        for polygon in self.cell.polygons:
            boxes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.bounding_box())
        (_, _), (self.width, self.height) = boxes[(1, 0)][0]
        self.strips = sorted((low[0] + high[0]) / 2 for low, high in boxes[METAL1])
        self.fingers = sorted((low[0], high[0]) for low, high in boxes[POLY])
        self.poly_end = min(low[1] for low, _ in boxes[POLY])
        self.length = l


# TRACKS

class Channel:
    """Metal2 tracks between two rows: low ones for the strips of the row below, high ones for the gates above."""

    def __init__(self, low, high, start):
        self.y, self.uses = {}, {}
        for n, net in enumerate(low):
            self.y[("low", net)] = start + PITCH * n
        base = start + PITCH * (len(low) + 1) if low else start
        for n, net in enumerate(high):
            self.y[("high", net)] = base + PITCH * n
        self.top = max(self.y.values())
        for key in self.y:
            self.uses[key] = []

    def key(self, net, part=None):
        if part:
            return (part, net)
        return ("high", net) if ("high", net) in self.y else ("low", net)

    def track(self, net, part=None):
        return self.y[self.key(net, part)]

    def use(self, net, x, part=None):
        self.uses[self.key(net, part)].append(x)


def ordered(nets, first=()):
    found = []
    for net in nets:
        if net not in found:
            found.append(net)
    return [net for net in first if net in found] + [net for net in found if net not in first]


def drop(cell, x, start, track_y):
    end = track_y + (0.145 if track_y > start else -0.145)
    rect(cell, METAL1, x - 0.08, start, x + 0.08, end)
    via(cell, x, track_y, METAL1, METAL2)


def gate_strap(cell, device, x, edge):
    """Poly strap and contacts below the fingers; returns the x of the gate drop and the strap's far y."""
    centres = [x + (low + high) / 2 for low, high in device.fingers]
    if device.length < 0.3:
        for centre in centres:
            sampler.gate_contact(cell, centre, edge, up=False)
    else:
        reach = -0.17 if device.poly_end <= -0.17 else device.poly_end + 0.03  # dogbone fingers end short
        rect(cell, POLY, x + device.fingers[0][0], edge + reach, x + device.fingers[-1][1], edge - 0.47)
        for centre in centres:
            rect(cell, CONT, centre - 0.08, edge - 0.24, centre + 0.08, edge - 0.40)
    rect(cell, METAL1, centres[0] - 0.13, edge - 0.19, centres[-1] + 0.13, edge - 0.45)
    return (centres[0] + centres[-1]) / 2, edge - 0.45


def placed(kit, entries):
    """Left x of every device and tie of a row, ties at both ends and wherever the run grows long."""
    items, x, run = [("tap", 0.0)], 1.6, 0.0
    for n, entry in enumerate(entries):
        if entry is STACK:
            items.append((entry, x + GAP))
            x += 2 * GAP + STACK_ROOM
            run += 2 * GAP + STACK_ROOM
            continue
        device = Device(kit, entry)
        if n and entries[n - 1] is not STACK:
            thick = "nmosHV" in (entry[1], entries[n - 1][1])
            gap = WIDE_GAP if thick else GAP
            if run + gap + device.width > TAP_REACH:
                items.append(("tap", x + 0.6))
                x += 2.2
                run = 0.0
            else:
                x += gap
                run += gap
        items.append((entry, x))
        x += device.width
        run += device.width
    items.append(("tap", x + 0.6))
    return items


def draw_row(kit, cell, kind, entries, x0, y, below, above):
    """Places a row with its ties; the gates drop to the channel below, the strips to the one above."""
    items = placed(kit, entries)
    tall = max(Device(kit, entry).height for entry in devices(entries))
    supply = "vss" if kind == "nmos" else "vdd"
    boxes = {}
    for item, x in items:
        x += x0
        if item is STACK:
            boxes["stack"] = (x, x + STACK_ROOM)
            continue
        if item == "tap":
            # An n-well tie as tall as the row covers the buried layer that the deck derives from the well.
            size = 1.0 if kind == "nmos" else tall
            place(cell, kit.cell("ptap1" if kind == "nmos" else "ntap1", w="1u", l=f"{size:g}u"), x, y)
            drop(cell, x + 0.5, y + size - 0.3, above.track(supply, "low"))
            above.use(supply, x + 0.5, "low")
            continue
        name, _, _, _, _, strips, gate = item
        device = Device(kit, item)
        place(cell, device.cell, x, y)
        h = device.height
        for k, net in enumerate(strips.split()):
            sx = x + device.strips[k]
            drop(cell, sx, y + max(h - 0.2, h / 2), above.track(net, "low"))
            above.use(net, sx, "low")
        gx, far = gate_strap(cell, device, x, y)
        drop(cell, gx, far, below.track(gate, "high"))
        below.use(gate, gx, "high")
        boxes[name] = (x, x + device.width)
    if kind == "pmos":
        # edges 0.01 um outside the ties' own wells, as in the sampler
        rect(cell, NWELL, x0 - 0.25, y - 0.31, x0 + items[-1][1] + 1.25, y + tall + 0.31)
    return boxes


def devices(entries):
    return [entry for entry in entries if entry is not STACK]


def row_nets(entries, side):
    if side == "strips":
        return ordered(net for entry in devices(entries) for net in entry[5].split())
    return ordered((entry[6] for entry in devices(entries)), FAR_FIRST)


# OTA

def draw_ota(kit, cell, x0, y0):
    """Places the OTA upside down with its lower edge at y0, so that its stubs point down; returns
    the stubs' ends and the rails' left ends in this cell's frame."""
    amplifier, ports = ota.ota(kit)
    (left, _), (_, top) = amplifier.bounding_box()
    place(cell, amplifier, x0 - left, y0 + top, mirror=True)
    return {name: (px + x0 - left, y0 + top - py) for name, (px, py) in ports.items()}


# CF ARRAY AND HALF-STEP NETWORK

def cf_array(kit, cell, net_x, cf_y, channel):
    """Units and dummies above the top channel; returns the x trunk's right end."""
    unit = kit.cell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    array_x = net_x + ARRAY_OFFSET
    trunk_y = cf_y + TRUNK_Y
    right = 0.0
    for column, index in enumerate(CF_ORDER):
        x = array_x + CF_PITCH * column
        place(cell, unit, x, cf_y)
        tab_x = x + TAB_X
        net = "vss" if index is None else f"cf{index}"
        track_y = channel.track(net, "low")
        rect(cell, METAL5, tab_x - 0.5, cf_y - 0.6, tab_x + 0.5, track_y - 0.31)
        via(cell, tab_x, track_y, METAL2, METAL5)
        channel.use(net, tab_x, "low")
        if index is None:
            # dummy: top plate onto its own bottom-plate tab
            rect(cell, TOPMETAL1, tab_x - 0.82, cf_y + 1.0, tab_x + 0.82, cf_y - 2.32)
            square(cell, TOPVIA1, tab_x, cf_y - 1.5, CUTS[TOPVIA1])
        else:
            square(cell, TOPVIA2, tab_x, trunk_y, CUTS[TOPVIA2])
            right = tab_x + 1.0
    return right


def half_network(kit, cell, net_x, net_y, channel):
    small = kit.cell("cmim", w=f"{SMALL}u", l=f"{SMALL}u")
    for _, offset in HALF:
        place(cell, small, net_x, net_y + offset)
    x_y = net_y + HALF[-1][1]

    # plate units: merged Metal5 down to the half_plate track
    track_y = channel.track("half_plate", "low")
    rect(cell, METAL5, net_x - 0.6, net_y - 0.6, net_x + 1.75, net_y + 4.68 + 1.75)
    rect(cell, METAL5, net_x + 0.07, net_y - 0.6, net_x + 1.07, track_y - 0.31)
    via(cell, net_x + 0.57, track_y, METAL2, METAL5)
    channel.use("half_plate", net_x + 0.57, "low")

    # vss units: merged Metal5 out to the left dummy's plate
    rect(cell, METAL5, net_x - 0.6, net_y + 7.06, net_x + 1.75, net_y + 11.75)
    rect(cell, METAL5, net_x + 1.75, net_y + 7.66, net_x + ARRAY_OFFSET, net_y + 11.15)

    # half_mid: top plates of the five under one TopMetal1 piece, joined at the top to a line on the
    # left that takes the x unit's bottom plate by TopVia1 and comes down to its track
    line = (net_x + HALF_MID_X - 0.82, net_x + HALF_MID_X + 0.82)
    track_y = channel.track("half_mid", "low")
    rect(cell, TOPMETAL1, net_x - 0.245, net_y - 0.06, net_x + 1.395, net_y + 11.21)
    rect(cell, TOPMETAL1, line[0], net_y + 9.57, net_x - 0.245, net_y + 11.21)
    rect(cell, TOPMETAL1, line[0], track_y, line[1], x_y + 1.395)
    rect(cell, METAL5, net_x + HALF_MID_X - 0.31, x_y + 0.265, net_x - 0.6, x_y + 0.885)
    square(cell, TOPVIA1, net_x + HALF_MID_X, x_y + 0.575, CUTS[TOPVIA1])
    via(cell, net_x + HALF_MID_X, track_y, METAL2, TOPMETAL1)
    channel.use("half_mid", net_x + HALF_MID_X, "low")

    # x: top plate of the x unit out to the right, past its bottom plate, to TopVia2
    rect(cell, TOPMETAL1, net_x - 0.06, x_y - 0.245, net_x + X_STACK, x_y + 1.395)
    rect(cell, TOPMETAL1, net_x + X_STACK - 0.95, x_y - 0.375, net_x + X_STACK + 0.95, x_y + 1.525)
    return net_x + X_STACK, x_y + 0.575


# TOP CELL

def cds_amp(kit):
    top = gdstk.Cell("cds_amp")
    in_rows = {net for _, entries in ROWS for entry in devices(entries) for net in entry[5].split() + [entry[6]]}
    cf_nets = [f"cf{n}" for n in range(4)]

    # Nets of each channel: low from the row below, high from the row above. The channel between
    # the array and the OTA over it takes the OTA's ports.
    lows, highs = [[]], []
    for kind, entries in ROWS:
        highs.append(row_nets(entries, "gates"))
        lows.append(row_nets(entries, "strips"))
    highs.append([])
    lows[-1] = ordered(lows[-1] + cf_nets, ISLAND_TRACKS)
    ota_nets = [OTA_NETS[name] for name in ota.SIGNALS if OTA_NETS[name] in in_rows]

    # A Metal3 riser joins the tracks of each net that has tracks in two places or is a port.
    # The supplies' risers lie at the left, where the OTA's rails end, and the OTA's nets pass the
    # array in a corridor beside them.
    count = {}
    for nets in lows + highs + [ota_nets]:
        for net in nets:
            count[net] = count.get(net, 0) + 1
    local = {"x", "half_mid", "half_plate"}
    risers = [net for net in ordered(n for nets in lows + highs + [ota_nets] for n in nets)
              if net not in local and (count[net] > 1 or net in PORTS)]
    riser_x = {net: RISER_PITCH * (n + 0.5) for n, net in enumerate(SUPPLIES)}
    x0 = RISER_PITCH * (len(SUPPLIES) + CORRIDOR) + 1.5

    # ROWS AND CHANNELS
    channel = Channel(lows[0], highs[0], 0.0)
    channels = [channel]
    for n, (kind, entries) in enumerate(ROWS):
        y = channel.top + GATE_MARGIN
        tall = max(Device(kit, entry).height for entry in devices(entries))
        above = Channel(lows[n + 1], highs[n + 1], y + tall + STRIP_MARGIN)
        island = draw_row(kit, top, kind, entries, x0, y, channel, above)
        channel, channels = above, channels + [above]

    # HALF-STEP NETWORK AND CF ARRAY
    last = channels[-1]
    cf_y = last.top + 2.6
    net_x = island["stack"][0] + STACK_ROOM / 2 - X_STACK
    stack_x, trunk_y = half_network(kit, top, net_x, cf_y, last)
    right = cf_array(kit, top, net_x, cf_y, last)
    band = (net_x + HALF_MID_X - 1.5, cf_y - 1.0, right + 20.0, cf_y + UNIT + 1.2)

    # x: trunk over the units, down between the network and the array to its track
    track_y = last.track("x", "low")
    rect(top, TOPMETAL2, stack_x - 1.0, trunk_y - 1.0, right, trunk_y + 1.0)
    square(top, TOPVIA2, stack_x, trunk_y, CUTS[TOPVIA2])
    rect(top, TOPMETAL2, stack_x - 1.0, track_y, stack_x + 1.0, trunk_y)
    via(top, stack_x, track_y, METAL2, TOPMETAL2)
    last.use("x", stack_x, "low")
    label(top, TOPMETAL2, "x", stack_x + 4.0, trunk_y)

    # OTA over the array, its inn stub above the x trunk
    over = Channel(ota_nets, [], band[3] + 1.0)
    channels.append(over)
    stubs = draw_ota(kit, top, x0, over.top + 1.0)
    for name, net in OTA_NETS.items():
        sx, sy = stubs[name]
        if net in in_rows:
            ty = over.track(net)
            rect(top, METAL3, sx - 0.1, ty - 0.145, sx + 0.1, sy + 0.1)
            via(top, sx, ty, METAL2, METAL3)
            over.use(net, sx)
        else:
            label(top, METAL3, net, sx, sy + 0.2)
    rails = {}
    for net in SUPPLIES:
        rx, ry = stubs[net]
        rect(top, METAL3, rx - 1.0, ry - 0.5, rx + 0.5, ry + 0.5)
        via(top, rx - 0.6, ry, METAL2, METAL3)
        rect(top, METAL2, riser_x[net] - 0.145, ry - 0.1, rx - 0.6, ry + 0.1)
        via(top, riser_x[net], ry, METAL2, METAL3)
        rails[net] = ry

    # RISERS
    # Each other riser stands near the middle of its net's uses, clear of the other risers, of the
    # Metal3 already drawn (stubs and via stacks) and of the array.
    spans, middles = {}, {}
    for channel in channels:
        for key, xs in channel.uses.items():
            if xs and key[1] in risers:
                spans.setdefault(key[1], []).append(channel.y[key])
                middles.setdefault(key[1], []).extend(xs)
    for net in SUPPLIES:
        spans[net].append(rails[net])
    blocked = [(box[0][0] - 0.6, box[1][0] + 0.6, box[0][1] - 0.4, box[1][1] + 0.4)
               for box in (polygon.bounding_box() for polygon in top.polygons if polygon.layer == METAL3[0])]
    blocked += [(riser_x[net] - 0.6, riser_x[net] + 0.6, min(spans[net]) - 0.4, max(spans[net]) + 1.2)
                for net in SUPPLIES]
    blocked.append(band)
    for net in sorted((net for net in risers if net not in SUPPLIES), key=lambda net: -len(middles[net])):
        low, high = min(spans[net]) - 0.4, max(spans[net]) + 1.2
        xs = sorted(middles[net])
        want = snap_riser(xs[len(xs) // 2])
        for step in range(1000):
            x = want + RISER_PITCH * ((step + 1) // 2) * (1 if step % 2 else -1)
            free = not any(a < x < b and c < high and low < d for a, b, c, d in blocked)
            if free and x > RISER_PITCH * len(SUPPLIES):
                break
        else:
            raise SystemExit(f"amplifier: no room for the riser of {net}")
        riser_x[net] = x
        blocked.append((x - 0.6, x + 0.6, low, high))

    # TRACKS
    # Tracks are as wide as the via pads where two pads sit close, and 0.2 um elsewhere.
    for channel in channels:
        for key, xs in channel.uses.items():
            if not xs:
                continue
            net, y = key[1], channel.y[key]
            if net in riser_x:
                via(top, riser_x[net], y, METAL2, METAL3)
                xs = xs + [riser_x[net]]
            xs = sorted(xs)
            rect(top, METAL2, xs[0] - 0.145, y - 0.1, max(xs[-1] + 0.145, xs[0] + 0.655), y + 0.1)  # M2.d area
            for a, b in zip(xs, xs[1:]):
                if b - a < 0.6:
                    rect(top, METAL2, a, y - 0.145, b, y + 0.145)
    for net in risers:
        ys, rx = spans[net], riser_x[net]
        rect(top, METAL3, rx - 0.1, min(ys) - 0.145, rx + 0.1, max(max(ys) + 0.145, min(ys) + 0.8))
        if net in PORTS:
            label(top, METAL3, net, rx, max(ys))
    return top


def snap_riser(x):
    return round(x / RISER_PITCH) * RISER_PITCH


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/cds_amp.gds")
    args = parser.parse_args()
    sampler.write_gds(cds_amp(Kit(kit_library())), args.out)


if __name__ == "__main__":
    main()
