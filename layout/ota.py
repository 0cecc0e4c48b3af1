#!/usr/bin/env python3
"""Draws the OTA of the cds_amp: the two-stage Miller amplifier of spice/ota.sp."""

# INTERFACE
# inp, inn, out, comp, eq and nbias end on the top edge of the bounding box as vertical Metal3
# stubs, out 1 um wide and the others 0.2 um. vdd (top) and vss (bottom) are horizontal Metal3
# rails, 2.5 um wide, from the left edge of the box to its right edge. ota(kit) returns the cell
# and {port: (x, y)}, the top end of each stub and the left end of each rail's centre line.
# The size and the stubs' x may change.

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
import sampler  # noqa: E402
from sampler import (CONT, CUTS, METAL1, METAL2, METAL3, METAL4, METAL5, MOS_DROP, NWELL, PITCH, POLY,  # noqa: E402
                     TOPMETAL1, VIA3, VIA4, Kit, kit_library, label, place, rect, square, via)

PSD = (14, 0)
RAIL = 2.5  # vdd and vss rails on Metal3
GAP = 0.5  # activ to activ between units
TAP_GAP = 0.6
STRIP_MARGIN = 0.6  # activ edge to the first track on the strips' side
GATE_MARGIN = 0.8  # activ edge to the first track on the gates' side
# Track order in every channel half, with out beside a rail and the clocks and first-stage outputs apart
ORDER = ["vss", "vdd", "eq", "out", "n2", "pbias", "ncas", "nrep", "nd", "n1b", "ndb", "tail", "n1", "nz",
         "comp_b", "comp", "nbias", "inp", "inn"]
APART = {"inn", "n1"}  # an empty track beside it
SIGNALS = ["inn", "inp", "nbias", "comp", "eq", "out"]


def fingers(source, drain, count):
    """Strip nets of a multi-finger device, sources at both ends for an even count."""
    return " ".join(source if n % 2 == 0 else drain for n in range(count + 1))


# ROWS
# Each entry: name, PCell, w (all fingers), l, fingers, strip nets left to right, gate. A tap has
# its net as its only strip. A dummy has its gate, source and drain on one net and is dropped by LVS.
# Rows run from the bottom up. Gates face "down" or "up", and the strips the other way.
N1 = ("down", [
    ("tap", "ptap1", 0, 0, 0, "vss", None),
    ("dload0", "nmos", 6, 0.5, 2, "vss vss vss", "vss"),
    ("xload1", "nmos", 6, 0.5, 2, "vss n1b vss", "nd"),
    ("xload2", "nmos", 6, 0.5, 2, "vss ndb vss", "nd"),
    ("xload2", "nmos", 6, 0.5, 2, "vss ndb vss", "nd"),
    ("xload1", "nmos", 6, 0.5, 2, "vss n1b vss", "nd"),
    ("dload1", "nmos", 6, 0.5, 2, "vss vss vss", "vss"),
    ("xbias_n", "nmos", 4, 2.0, 4, fingers("vss", "pbias", 4), "nbias"),
    ("xcasc_b", "nmos", 0.75, 0.5, 1, "vss nrep", "ncas"),
    ("xcasc_d", "nmos", 3, 0.5, 1, "nrep ncas", "ncas"),
    ("tap", "ptap1", 0, 0, 0, "vss", None),
])
N2 = ("up", [
    ("tap", "ptap1", 0, 0, 0, "vss", None),
    ("dlcasc0", "nmos", 9, 0.5, 1, "vss vss", "vss"),
    ("xlcasc1", "nmos", 9, 0.5, 1, "n1b n1", "ncas"),
    ("xlcasc2", "nmos", 9, 0.5, 1, "ndb nd", "ncas"),
    ("xlcasc2", "nmos", 9, 0.5, 1, "nd ndb", "ncas"),
    ("xlcasc1", "nmos", 9, 0.5, 1, "n1 n1b", "ncas"),
    ("dlcasc1", "nmos", 9, 0.5, 1, "vss vss", "vss"),
    ("xdrive", "nmos", 26, 0.5, 8, fingers("vss", "n2", 8), "n1"),
    ("xcasc", "nmos", 40, 0.5, 8, fingers("n2", "out", 8), "ncas"),
    ("tap", "ptap1", 0, 0, 0, "vss", None),
    ("xeq", "nmos", 0.3, 0.13, 1, "nd n1", "eq"),
    ("xcomp_n", "nmos", 8, 0.5, 2, "nz n1 nz", "comp"),
    ("xinv_n", "nmos", 0.5, 0.13, 1, "vss comp_b", "comp"),
    ("tap", "ptap1", 0, 0, 0, "vss", None),
])
P1B = ("down", [
    ("tap", "ntap1", 0, 0, 0, "vdd", None),
    ("xsource", "pmos", 52, 1.0, 13, fingers("vdd", "out", 13), "pbias"),
    ("tap", "ntap1", 0, 0, 0, "vdd", None),
    ("xsource", "pmos", 52, 1.0, 13, fingers("out", "vdd", 13), "pbias"),
    ("xcomp_p", "pmos", 16, 0.5, 4, fingers("nz", "n1", 4), "comp_b"),
    ("xinv_p", "pmos", 1, 0.13, 1, "vdd comp_b", "comp"),
    ("tap", "ntap1", 0, 0, 0, "vdd", None),
])
P1A = ("up", [
    ("tap", "ntap1", 0, 0, 0, "vdd", None),
    ("xbias_p", "pmos", 8, 1.0, 2, "vdd pbias vdd", "pbias"),
    ("xcasc_p", "pmos", 8, 1.0, 2, "vdd ncas vdd", "pbias"),
    ("xtail", "pmos", 48, 1.0, 12, fingers("vdd", "tail", 12), "pbias"),
    ("tap", "ntap1", 0, 0, 0, "vdd", None),
    ("xtail", "pmos", 48, 1.0, 12, fingers("vdd", "tail", 12), "pbias"),
    ("tap", "ntap1", 0, 0, 0, "vdd", None),
])
# Input pair A B B A A B B A, A = xin1 on inp, B = xin2 on inn, dummies at tail
P2 = ("up", [("tap", "ntap1", 0, 0, 0, "tail", None), ("din0", "pmos", 10, 0.5, 2, "tail tail tail", "tail")]
      + [("xin1" if kind == "A" else "xin2", "pmos", 10, 0.5, 2, "tail n1 tail" if kind == "A" else "tail nd tail",
          "inp" if kind == "A" else "inn") for kind in "ABBAABBA"]
      + [("din1", "pmos", 10, 0.5, 2, "tail tail tail", "tail"), ("tap", "ntap1", 0, 0, 0, "tail", None)])
ROWS = [("N1", N1), ("N2", N2), ("P1B", P1B), ("P1A", P1A), ("P2", P2)]
WELLS = {"vdd": ("P1B", "P1A"), "tail": ("P2", "P2")}

# Riser x of these nets. Every other net takes the free place nearest the middle of its tracks.
# The vdd riser between comp and eq screens the two clocks from each other.
RISER_AT = {"inn": 13.0, "inp": 15.5, "nbias": -2.5, "vss": [-0.6, 47.9], "vdd": [-1.2, 26.7, 49.7],
            "comp_b": 48.5, "comp": 49.1, "eq": 50.3, "nz": 50.9, "out": 52.7}
OUT_WIDTH = 1.0


def width(entry):
    _, pcell, _, length, count, _, _ = entry
    return 1.0 if pcell.endswith("tap1") else count * length + 0.68 + (count - 1) * 0.38


def strip_x(entry, n):
    _, pcell, _, length, _, _, _ = entry
    return 0.5 if pcell.endswith("tap1") else 0.15 + n * (length + 0.38)


def finger_x(entry, n):
    return 0.34 + entry[3] / 2 + n * (entry[3] + 0.38)


def height(entry):
    return entry[2] / entry[4] if entry[4] else 0


# GATES

def gate_strap(cell, entry, x, edge, up, dummy):
    """Poly strap, contacts and Metal1 strap over the gate ends; returns the Metal1 strap's far y."""
    _, _, _, length, count, _, _ = entry
    sign = 1 if up else -1
    centres = [x + finger_x(entry, n) for n in range(count)]
    if length < 0.3:
        for centre in centres:
            sampler.gate_contact(cell, centre, edge, up)
    else:
        rect(cell, POLY, centres[0] - length / 2, edge + sign * 0.17, centres[-1] + length / 2, edge + sign * 0.47)
        for centre in centres:
            rect(cell, CONT, centre - 0.08, edge + sign * 0.24, centre + 0.08, edge + sign * 0.40)
    low, high = centres[0] - 0.13, centres[-1] + 0.13
    if dummy:
        low, high = x + 0.07, x + width(entry) - 0.07
        for n in range(count + 1):
            strip = x + strip_x(entry, n)
            rect(cell, METAL1, strip - 0.08, edge - sign * 0.1, strip + 0.08, edge + sign * 0.3)
    rect(cell, METAL1, low, edge + sign * 0.19, high, edge + sign * 0.45)
    return edge + sign * 0.45


# DRAWING

class Tracks:
    """Metal2 tracks, one a net in each half of a channel, and the x that use them."""

    def __init__(self):
        self.y = {}  # (channel, half, net): y
        self.uses = {}

    def add(self, channel, half, nets, start):
        y = start - PITCH
        for net in nets:
            y += PITCH * (2 if net in APART and y >= start else 1)
            self.y[(channel, half, net)] = y
        return max(y, start)

    def use(self, key, x):
        self.uses.setdefault(key, []).append(x)


def drop(cell, x, start, track_y):
    end = track_y + (0.145 if track_y > start else -0.145)
    rect(cell, METAL1, x - 0.08, start, x + 0.08, end)
    via(cell, x, track_y, METAL1, METAL2)


def is_dummy(entry):
    _, _, _, _, _, strips, gate = entry
    return gate is not None and len(set(strips.split()) | {gate}) == 1


def side_nets(entries, side):
    """Nets that a row's strips or gates bring to a channel."""
    found = []
    for entry in entries:
        strips, gate = entry[5], entry[6]
        nets = strips.split() if side == "strips" else ([gate] if gate and not is_dummy(entry) else [])
        found += [net for net in dict.fromkeys(nets) if net not in found]
    return sorted(found, key=ORDER.index)


def layout_rows(kit, cell):
    """Rows from the bottom up, channel n below row n; returns the tracks, the row boxes and the last track's y."""
    tracks, boxes = Tracks(), {}
    margins = {"gates": GATE_MARGIN, "strips": STRIP_MARGIN}
    last = RAIL + 0.7 - PITCH  # channel 0 starts above the vss rail
    for channel, (name, (gates, entries)) in enumerate(ROWS):
        lower, upper = ("gates", "strips") if gates == "down" else ("strips", "gates")
        last = tracks.add(channel, "high", side_nets(entries, lower), last + PITCH)
        y = last + margins[lower]
        tall = max(height(entry) for entry in entries)
        last = tracks.add(channel + 1, "low", side_nets(entries, upper), y + tall + margins[upper])
        boxes[name] = draw_row(kit, cell, gates, entries, y, tracks, channel)
    return tracks, boxes, last


def draw_row(kit, cell, gates, entries, y, tracks, channel):
    tall = max(height(entry) for entry in entries)
    strip_key = (channel + 1, "low") if gates == "down" else (channel, "high")
    gate_key = (channel, "high") if gates == "down" else (channel + 1, "low")
    x, implant = 0.0, []
    for n, entry in enumerate(entries):
        _, pcell, w, length, count, strips, gate = entry
        tap = pcell.endswith("tap1")
        if n:
            x += TAP_GAP if tap or entries[n - 1][1].endswith("tap1") else GAP
        h = tall if tap else height(entry)
        if tap:
            place(cell, kit.cell(pcell, w="1u", l=f"{tall:g}u"), x, y)
        else:
            params = {"w": f"{w:g}u", "l": f"{length:g}u"} | ({"ng": count} if count > 1 else {})
            place(cell, kit.cell(pcell, MOS_DROP, **params), x, y)
        start = y + h - 0.2 if gates == "down" else y + 0.2
        for k, net in enumerate(strips.split()):
            sx = x + strip_x(entry, k)
            drop(cell, sx, start, tracks.y[(*strip_key, net)])
            tracks.use((*strip_key, net), sx)
        if gate:
            edge = y if gates == "down" else y + h
            far = gate_strap(cell, entry, x, edge, gates == "up", is_dummy(entry))
            if not is_dummy(entry):
                gx = x + width(entry) / 2
                drop(cell, gx, far, tracks.y[(*gate_key, gate)])
                tracks.use((*gate_key, gate), gx)
        x += width(entry)
        if pcell == "pmos":
            implant.append((x - width(entry), x, n))

    # Neighbouring PMOS share one pSD, as their own lie closer than pSD.b.
    for (_, end, n), (next_start, _, next_n) in zip(implant, implant[1:]):
        if next_n == n + 1:
            rect(cell, PSD, end, y - 0.3, next_start, y + tall + 0.3)
    return (0.0, y, x, y + tall)


# RISERS

def risers(tracks, top):
    """Metal3 risers as (net, x, low, high, half width): each net joins its tracks by one or more."""
    wanted = {}
    for (channel, half, net), y in tracks.y.items():
        wanted.setdefault(net, []).append(y)
    found = []

    def free(x, low, high, half):
        return all(high + 0.5 < other_low or low - 0.5 > other_high or abs(x - other_x) >= half + other_half + 0.3
                   for _, other_x, other_low, other_high, other_half in found)

    order = sorted(wanted, key=lambda net: net not in RISER_AT)
    for net in order:
        ys = wanted[net]
        if len(ys) < 2 and net not in SIGNALS:
            continue
        low, high = min(ys), max(ys)
        if net == "vss":
            low = RAIL / 2
        if net == "vdd":
            high = top + RAIL / 2
        elif net in SIGNALS:
            high = top - 0.45
        half = OUT_WIDTH / 2 if net == "out" else 0.145
        places = RISER_AT.get(net)
        places = [places] if isinstance(places, float) else places
        if places is None:
            uses = [x for key, xs in tracks.uses.items() if key[2] == net for x in xs]
            start = sum(uses) / len(uses)
            steps = sorted((n * 0.05 for n in range(-400, 401)), key=abs)
            places = [next(start + step for step in steps if free(start + step, low, high, half))]
        for x in places:
            if not free(x, low, high, half):
                raise SystemExit(f"ota: the riser of {net} at x = {x} meets another")
            found.append((net, x, low, high, half))
    return found


def draw_risers(cell, tracks, found):
    for net, x, low, high, half in found:
        rect(cell, METAL3, x - half, low - 0.145 * (net != "vss"), x + half, high + 0.145 * (net != "vdd"))
        for (channel, side, other), y in tracks.y.items():
            if other == net:
                for offset in ((-0.25, 0.25) if half > 0.2 else (0.0,)):
                    via(cell, x + offset, y, METAL2, METAL3)
                tracks.use((channel, side, net), x)


def draw_tracks(cell, tracks):
    for key, xs in tracks.uses.items():
        y = tracks.y[key]
        rect(cell, METAL2, min(xs) - 0.145, y - 0.145, max(xs) + 0.145, y + 0.145)


# PORT STUBS
# A stub crosses under the vdd rail on Metal2 and ends on the top edge on Metal3.

def stub(cell, x, half, rail_low, rail_high, top):
    below, above = rail_low - 0.45, rail_high + 0.45
    offsets = (-0.25, 0.25) if half > 0.2 else (0.0,)
    for offset in offsets:
        for y in (below, above):
            via(cell, x + offset, y, METAL2, METAL3)
    rect(cell, METAL2, x - max(half, 0.15), below - 0.145, x + max(half, 0.15), above + 0.145)
    rect(cell, METAL3, x - half, above - 0.145, x + half, top)


# MILLER BRANCH
# rzero stands with its nz head on nz's lower track, and its nc head climbs to TopMetal1,
# which runs onto the top plate of the Miller capacitor. The bottom plate (out) reaches the out
# riser by a Metal5 tab near the capacitor's top.

MILLER = 45.0
RZERO_W, RZERO_L = 2.0, 20.0


def miller_branch(kit, cell, tracks, found, rail_low):
    right = max(x + half for _, x, _, _, half in found)
    zero_x = right + 1.5
    nz_key = min((key for key in tracks.y if key[2] == "nz"), key=tracks.y.get)
    nz_y = tracks.y[nz_key]
    place(cell, kit.cell("rppd", w=f"{RZERO_W:g}u", l=f"{RZERO_L:g}u"), zero_x, nz_y + 0.28)
    head_x = zero_x + RZERO_W / 2
    via(cell, head_x, nz_y, METAL1, METAL2)
    tracks.use(nz_key, head_x)

    cap_x = zero_x + RZERO_W + 0.2 + 2.4
    cap_y = (RAIL + rail_low) / 2 - MILLER / 2
    place(cell, kit.cell("cmim", w=f"{MILLER:g}u", l=f"{MILLER:g}u"), cap_x, cap_y)
    nc_y = nz_y + 0.28 + RZERO_L + 0.28
    via(cell, head_x, nc_y, METAL1, TOPMETAL1)
    rect(cell, TOPMETAL1, head_x - 0.82, nc_y - 0.82, cap_x + 3.0, nc_y + 0.82)

    out_x = next(x for net, x, *_ in found if net == "out")
    tab_y = cap_y + MILLER - 3.0
    rect(cell, METAL5, out_x - 0.5, tab_y - 0.6, cap_x, tab_y + 0.6)
    rect(cell, METAL4, out_x - 0.5, tab_y - 0.35, out_x + 0.5, tab_y + 0.35)
    for offset in (-0.25, 0.25):
        square(cell, VIA3, out_x + offset, tab_y, CUTS[VIA3])
        square(cell, VIA4, out_x + offset, tab_y, CUTS[VIA4])


# TOP CELL

def ota(kit):
    cell = gdstk.Cell("ota")
    tracks, boxes, last = layout_rows(kit, cell)
    rail_low = last + 1.2
    rail_high = rail_low + RAIL
    top = rail_high + 1.5

    # N-WELLS
    for net, (first, last_row) in WELLS.items():
        x0 = min(boxes[first][0], boxes[last_row][0]) - 0.5
        x1 = max(boxes[first][2], boxes[last_row][2]) + 0.5
        rect(cell, NWELL, x0, boxes[first][1] - 0.5, x1, boxes[last_row][3] + 0.5)

    found = risers(tracks, rail_low)
    draw_risers(cell, tracks, found)
    miller_branch(kit, cell, tracks, found, rail_low)
    draw_tracks(cell, tracks)

    ports = {}
    for net, x, _, _, half in found:
        if net in SIGNALS:
            stub(cell, x, half, rail_low, rail_high, top)
            ports[net] = (x, top)

    # RAILS
    (left, _), (right, _) = cell.bounding_box()
    for net, low in (("vss", 0.0), ("vdd", rail_low)):
        rect(cell, METAL3, left, low, right, low + RAIL)
        ports[net] = (left, low + RAIL / 2)
    return cell, ports


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/ota.gds")
    args = parser.parse_args()
    top, ports = ota(Kit(kit_library()))
    for net, (x, y) in ports.items():
        label(top, METAL3, net, x + (0.5 if net in ("vdd", "vss") else 0.0), y - 0.3 if net in SIGNALS else y)
    sampler.write_gds(top, args.out)


if __name__ == "__main__":
    main()
