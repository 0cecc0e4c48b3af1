#!/usr/bin/env python3
"""Draws the sampler: two bootstrapped switches and the 4 + 4 hold units of C_R and C_S."""

import argparse
import os
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

GRID = 0.005

# KIT LAYERS (layer, datatype)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TEXT = 25

# Cut, pad below, pad above for each via. Pads of 0.29 um give every cut 0.05 um on all sides.
VIAS = {
    METAL1: (VIA1, 0.29, 0.29, METAL2),
    METAL2: (VIA2, 0.29, 0.29, METAL3),
    METAL3: (VIA3, 0.29, 0.29, METAL4),
    METAL4: (VIA4, 0.29, 0.62, METAL5),
    METAL5: (TOPVIA1, 0.62, 1.64, TOPMETAL1),
    TOPMETAL1: (TOPVIA2, 1.9, 2.0, TOPMETAL2),
}
CUTS = {VIA1: 0.19, VIA2: 0.19, VIA3: 0.19, VIA4: 0.19, TOPVIA1: 0.42, TOPVIA2: 0.9}
STACK = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]

UNIT = 15.76  # hold unit, 375 fF with its perimeter
PITCH = 0.55  # routing tracks on Metal2


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y, lower, upper):
    """Cuts and pads from lower to upper metal, centred on (x, y)."""
    levels = STACK[STACK.index(lower):STACK.index(upper)]
    for level in levels:
        cut, below, above, top = VIAS[level]
        square(cell, level, x, y, below)
        square(cell, cut, x, y, CUTS[cut])
        # a pad between two cuts stands alone and needs 0.144 um2 (Mn.d)
        square(cell, top, x, y, max(above, 0.4) if top != upper else above)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT))


# KIT DEVICES

def kit_library():
    base = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(base), str(base / "pycell4klayout-api/source/python")]
    try:
        import klayout.db
    except ImportError:
        raise SystemExit("sampler: this python has no klayout module; the one of $PYTHON_EXE has it")
    # The PyCell library writes and removes files of fixed names in the temporary folder while it
    # loads, so two layouts built at once (signoff's fault reruns) raced on them. Each load gets
    # a folder of its own.
    private = tempfile.mkdtemp(prefix="pycells-")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)
    return klayout.db


class Kit:
    """The kit's PCells, each drawn alone in a layout of its own and copied as polygons."""

    def __init__(self, library):
        self.db = library
        self.cells = {}

    def cell(self, name, drop=(), **params):
        key = (name, tuple(sorted(params.items())))
        if key in self.cells:
            return self.cells[key]
        layout = self.db.Layout()
        layout.dbu = 0.001
        pcell = layout.create_cell(name, "SG13_dev", params)
        if pcell is None or pcell.bbox().empty():
            raise SystemExit(f"sampler: the kit drew no {name} for {params}")
        copy = gdstk.Cell(f"{name}_" + "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p"))
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if (info.layer, info.datatype) in drop:
                continue
            region = self.db.Region(pcell.begin_shapes_rec(index)).merged()
            for polygon in region.each():
                points = [(p.x / 1000, p.y / 1000) for p in polygon.to_simple_polygon().each_point()]
                copy.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
        self.cells[key] = copy
        return copy


# The PMOS PCell puts one stray substrate marker over a drain corner.
MOS_DROP = ((40, 0),)


def place(cell, child, x, y, mirror=False):
    cell.add(gdstk.Reference(child, (snap(x), snap(y)), x_reflection=mirror))


# BOOTSTRAPPED SWITCH

# Nets that the risers on the left join across the channels, from x = -0.6 leftwards
RISERS = ["vss", "vdd", "clk", "clkb", "gate", "control"]

# Metal2 tracks: below the NMOS row (their gates), between the rows, above the PMOS row (their gates)
GATE_TRACKS = ["gate", "vdd", "clkb", "clk"]
# The switch output lies between the two quiet supplies.
MIDDLE_TRACKS = ["clkb", "bottom", "mid", "gate", "control", "in", "vss", "out", "vdd", "top"]
PMOS_TRACKS = ["clk", "gate", "control"]

# schematic name, width, left strip, gate, right strip
NMOS = [
    ("XNINV", 0.5, "vss", "clk", "clkb"),
    ("XBOTTOM", 1.0, "vss", "clkb", "bottom"),
    ("XDISCHARGE", 1.0, "vss", "clkb", "mid"),
    ("XPROTECT", 1.0, "mid", "vdd", "gate"),
    ("XSTART", 1.0, "bottom", "clk", "control"),
    ("XFOLLOW", 0.5, "bottom", "gate", "control"),
    ("XINPUT", 1.0, "bottom", "gate", "in"),
    ("XSW", 1.5, "in", "gate", "out"),
]
# slot, schematic name, width, left strip, gate, right strip
PMOS = [
    (1, "XPINV", 1.0, "vdd", "clk", "clkb"),
    (3, "XCHARGE", 1.0, "vdd", "gate", "top"),
    (4, "XTRANSFER", 2.0, "top", "control", "gate"),
    (5, "XRELEASE", 0.5, "top", "gate", "control"),
]
# slot, well net
NTAPS = [(0, "vdd"), (6, "top")]

# Each NMOS takes 2 um. PMOS strips sit 0.95 um to the right of the NMOS grid, so that the
# Metal1 drops of the two rows never share an x and may pass each other in the middle channel.
NMOS_PITCH = 2.0
PMOS_SHIFT = 0.95

Y_PTAP = 0.0
Y_GATE_TRACKS = 1.5
Y_NMOS = 4.1
Y_MIDDLE = 6.1
Y_PMOS = 11.7
Y_PMOS_TRACKS = 14.7
HEIGHT = 16.0

BOOST_X, BOOST_Y = 19.5, 2.0  # 12 um square
BOTTOMCAP_X = BOOST_X + 16.0  # 6 um square
IN_RISER, OUT_RISER = 13.4, 17.2


def tracks(names, start):
    return {name: start + PITCH * n for n, name in enumerate(names)}


def riser_x(net):
    return -0.6 * (RISERS.index(net) + 1)


def gate_contact(cell, x, edge, up):
    """Poly pad, contact and Metal1 pad beyond the activ edge; returns the y of the Metal1 pad's far side."""
    sign = 1 if up else -1
    rect(cell, POLY, x - 0.065, edge + sign * 0.18, x + 0.065, edge + sign * 0.47)
    rect(cell, POLY, x - 0.15, edge + sign * 0.17, x + 0.15, edge + sign * 0.47)
    rect(cell, CONT, x - 0.08, edge + sign * 0.24, x + 0.08, edge + sign * 0.40)
    rect(cell, METAL1, x - 0.13, edge + sign * 0.19, x + 0.13, edge + sign * 0.45)
    return edge + sign * 0.45


def drop(cell, x, start, track_y):
    """Metal1 from start to a Metal2 track, with its via."""
    end = track_y + (0.145 if track_y > start else -0.145)
    rect(cell, METAL1, x - 0.08, start, x + 0.08, end)
    via(cell, x, track_y, METAL1, METAL2)


def bootswitch(kit):
    cell = gdstk.Cell("bootswitch")
    gates, middle, upper = tracks(GATE_TRACKS, Y_GATE_TRACKS), tracks(MIDDLE_TRACKS, Y_MIDDLE), tracks(PMOS_TRACKS, Y_PMOS_TRACKS)
    reach = {}  # (channel, net): x span of its track

    def use(channel, net, x):
        low, high = reach.get((channel, net), (x, x))
        reach[(channel, net)] = (min(low, x), max(high, x))

    # NMOS ROW
    for n, (_, width, left, gate, right) in enumerate(NMOS):
        x = NMOS_PITCH * n
        place(cell, kit.cell("nmos", MOS_DROP, w=f"{width}u", l="0.13u"), x, Y_NMOS)
        for offset, net in ((0.15, left), (0.66, right)):
            drop(cell, x + offset, Y_NMOS + width - 0.1, middle[net])
            use("middle", net, x + offset)
        far = gate_contact(cell, x + 0.405, Y_NMOS, up=False)
        drop(cell, x + 0.405, far, gates[gate])
        use("gates", gate, x + 0.405)

    # PMOS ROW
    for slot, _, width, left, gate, right in PMOS:
        x = NMOS_PITCH * slot + PMOS_SHIFT
        place(cell, kit.cell("pmos", MOS_DROP, w=f"{width}u", l="0.13u"), x, Y_PMOS)
        for offset, net in ((0.15, left), (0.66, right)):
            drop(cell, x + offset, Y_PMOS + 0.1, middle[net])
            use("middle", net, x + offset)
        far = gate_contact(cell, x + 0.405, Y_PMOS + width, up=True)
        drop(cell, x + 0.405, far, upper[gate])
        use("upper", gate, x + 0.405)

    # N-WELL TIES
    # The ntap1 is 1 um wide for NBL.a. Its drop sits where the PMOS strips would.
    for slot, net in NTAPS:
        x = NMOS_PITCH * slot + PMOS_SHIFT + 0.15 - 0.5
        place(cell, kit.cell("ntap1", w="1u", l="1u"), x, Y_PMOS)
        drop(cell, x + 0.5, Y_PMOS + 0.1, middle[net])
        use("middle", net, x + 0.5)

    # One well for the inverter at vdd, one at top for the three boosted devices
    for first, last in ((0, 1), (3, 6)):
        rect(cell, NWELL, NMOS_PITCH * first + PMOS_SHIFT - 0.6, Y_PMOS - 0.31,
             NMOS_PITCH * last + PMOS_SHIFT + 1.12, Y_PMOS + 2.31)

    # SUBSTRATE TIE
    place(cell, kit.cell("ptap1", w="16u", l="0.78u"), -1.0, Y_PTAP)
    via(cell, riser_x("vss"), Y_PTAP + 0.39, METAL1, METAL3)

    # BOOST AND BOTTOM-PLATE CAPACITORS
    boost = kit.cell("cmim", w="12u", l="12u")
    bottomcap = kit.cell("cmim", w="6u", l="6u")
    place(cell, boost, BOOST_X, BOOST_Y)
    place(cell, bottomcap, BOTTOMCAP_X, BOOST_Y)

    # top plate of the boost capacitor out to the right, away from the switch output
    top_x, top_y = BOOST_X + 13.5, middle["top"]
    via(cell, top_x, top_y, METAL2, TOPMETAL1)
    rect(cell, TOPMETAL1, BOOST_X + 11.0, top_y - 0.82, top_x, top_y + 0.82)
    use("middle", "top", top_x)

    # bottom plate of the boost capacitor, from below
    via(cell, BOOST_X + 1.5, middle["bottom"], METAL2, METAL5)
    use("middle", "bottom", BOOST_X + 1.5)

    # top plate of the bottom-plate capacitor onto a Metal5 tab of the boost's bottom plate
    land_x, land_y = BOOST_X + 14.3, BOOST_Y + 3.0
    rect(cell, METAL5, BOOST_X + 12.0, land_y - 0.5, land_x + 0.5, land_y + 0.5)
    via(cell, land_x, land_y, METAL5, TOPMETAL1)
    rect(cell, TOPMETAL1, land_x, land_y - 0.82, BOTTOMCAP_X + 1.0, land_y + 0.82)

    # bottom plate of the bottom-plate capacitor to vss, by a tab above it
    rect(cell, METAL5, BOTTOMCAP_X + 1.0, BOOST_Y + 6.0, BOTTOMCAP_X + 2.0, middle["vss"] + 0.35)
    via(cell, BOTTOMCAP_X + 1.5, middle["vss"], METAL2, METAL5)
    use("middle", "vss", BOTTOMCAP_X + 1.5)

    # SWITCH TERMINALS LEAVE UPWARDS
    for net, x in (("in", IN_RISER), ("out", OUT_RISER)):
        via(cell, x, middle[net], METAL2, METAL3)
        rect(cell, METAL3, x - 0.1, middle[net] - 0.145, x + 0.1, HEIGHT)
        use("middle", net, x)

    # RISERS
    channels = {"gates": gates, "middle": middle, "upper": upper}
    for net in RISERS:
        x, ys = riser_x(net), []
        for channel, places in channels.items():
            if net in places:
                via(cell, x, places[net], METAL2, METAL3)
                use(channel, net, x)
                ys.append(places[net])
        low = Y_PTAP + 0.39 if net == "vss" else min(ys)
        high = HEIGHT if net in ("vss", "vdd") else max(ys)
        rect(cell, METAL3, x - 0.1, low - 0.145, x + 0.1, high + 0.145 * (high != HEIGHT))

    # TRACKS
    for (channel, net), (low, high) in reach.items():
        y = channels[channel][net]
        rect(cell, METAL2, low - 0.145, y - 0.1, high + 0.145, y + 0.1)
    return cell


# HOLD ARRAY

# Row 0 below the channel reads A B B A, row 1 above it B A A B (A: C_R, B: C_S).
PATTERN = ["ABBA", "BAAB"]
ARRAY_X = 46.2  # first MIM's left edge
SHIELD = 1.9  # TopMetal1 line at vss on both sides of every column, wide enough for TopVia2
COLUMN = UNIT + 2 * 1.35 + SHIELD
CHANNEL = 16.0  # between the Metal5 plates of the two rows

# y of the trunks in the channel, symmetric about its centre line: hr and hs on TopMetal2, br and
# vref on Metal3. TopMetal2 shields at vss lie between the trunks and between each trunk and the
# row beside it, whose top plates belong to both nets.
TRUNKS = {"br": 3.0, "hr": 4.0, "hs": 12.0, "vref": 13.0}
SHIELDS = (0.0, 8.0, 16.0)
TOP_NET = {"A": "hr", "B": "hs"}
BOTTOM_NET = {"A": "br", "B": "vref"}
# x of the tabs within a unit for rows 0 and 1: top plate, bottom plate
TOP_TAB = (2.5, 13.0)
BOTTOM_TAB = (6.5, 9.5)
# A top plate whose trunk lies beyond the other one dips to Metal2 from DIP[0] to DIP[1]
# (row 0; row 1 mirrored), under a Metal4 shield tied to the bottom-plate trunk that it crosses.
DIP = (0.6, 10.0)

# At transfer hs joins x with its load to fixed nodes, while hr is driven and reaches x only through
# br. This MIM from hr to br, beyond the last column, gives C_R the same extra load.
MATCH = 4.9
MATCH_X = ARRAY_X + COLUMN * 4 - 1.35 + 2.0  # MIM's left edge, 2 um from the last TopMetal1 shield
FAR_END = MATCH_X + MATCH + 2.6


def mirrored(y, row):
    return y if row == 0 else CHANNEL - y


def hold_array(cell, kit):
    unit = kit.cell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    for row, pattern in enumerate(PATTERN):
        sign = 1 if row == 0 else -1
        for column, kind in enumerate(pattern):
            x = ARRAY_X + COLUMN * column
            if row == 0:
                place(cell, unit, x, -0.6 - UNIT)
            else:
                place(cell, unit, x, CHANNEL + 0.6 + UNIT, mirror=True)
            plate_top = mirrored(-0.6 - 0.32, row)  # TopMetal1 plate's edge on the channel
            plate_bottom = mirrored(0.0, row)  # Metal5 plate's edge

            # top plate: TopMetal1 tab to its TopMetal2 trunk
            tab_x, trunk_y = x + TOP_TAB[row], TRUNKS[TOP_NET[kind]]
            near = (trunk_y < CHANNEL / 2) == (row == 0)
            if near:
                rect(cell, TOPMETAL1, tab_x - 1.0, plate_top - sign, tab_x + 1.0, trunk_y + sign * 0.95)
            else:
                low, high = (mirrored(y, row) for y in DIP)
                rect(cell, TOPMETAL1, tab_x - 1.0, plate_top - sign, tab_x + 1.0, low)
                via(cell, tab_x, low, METAL2, TOPMETAL1)
                rect(cell, METAL2, tab_x - 0.1, low, tab_x + 0.1, high)
                via(cell, tab_x, high, METAL2, TOPMETAL1)
                rect(cell, TOPMETAL1, tab_x - 1.0, high, tab_x + 1.0, trunk_y + sign * 0.95)
                shield_y = TRUNKS[BOTTOM_NET["A" if kind == "B" else "B"]]
                rect(cell, METAL4, tab_x - 3.0, low + sign * 0.5, tab_x + 3.0, high - sign * 0.5)
                square(cell, VIA3, tab_x + 1.0, shield_y, CUTS[VIA3])
            square(cell, TOPVIA2, tab_x, trunk_y, CUTS[TOPVIA2])

            # bottom plate: Metal5 tab to its Metal3 trunk
            tab_x, trunk_y = x + BOTTOM_TAB[row], TRUNKS[BOTTOM_NET[kind]]
            rect(cell, METAL5, tab_x - 1.0, plate_bottom - sign, tab_x + 1.0, trunk_y + sign * 0.31)
            via(cell, tab_x, trunk_y, METAL3, METAL5)

    # The top plates of neighbouring units couple by their TopMetal1 edges, so every column
    # has a shield on both sides. These join the TopMetal2 shield in the channel.
    for column in range(5):
        x = ARRAY_X - 1.35 - SHIELD / 2 + COLUMN * column
        rect(cell, TOPMETAL1, x - SHIELD / 2, -1.0 - HEIGHT, x + SHIELD / 2, CHANNEL + 1.0 + HEIGHT)
        for y in SHIELDS:
            square(cell, TOPVIA2, x, y, CUTS[TOPVIA2])

    right = ARRAY_X + COLUMN * 3
    # hr and hs trunks have one length, from the switch outputs to past the last tab
    for net in ("hr", "hs"):
        rect(cell, TOPMETAL2, OUT_RISER - 1.0, TRUNKS[net] - 1.0, right + TOP_TAB[1] + 1.0, TRUNKS[net] + 1.0)
        label(cell, TOPMETAL2, net, ARRAY_X + 8.0, TRUNKS[net])
    for net in ("br", "vref"):
        rect(cell, METAL3, ARRAY_X - 1.6, TRUNKS[net] - 0.5, right + BOTTOM_TAB[1] + 1.0, TRUNKS[net] + 0.5)
        label(cell, METAL3, net, ARRAY_X - 1.3, TRUNKS[net])

    # MATCHING CAPACITOR
    # hr lands on the top plate from its trunk, br on a Metal5 tab on the far side
    place(cell, kit.cell("cmim", w=f"{MATCH}u", l=f"{MATCH}u"), MATCH_X, TRUNKS["hr"] - MATCH / 2)
    centre = MATCH_X + MATCH / 2
    rect(cell, TOPMETAL2, right + TOP_TAB[1], TRUNKS["hr"] - 1.0, centre + 1.0, TRUNKS["hr"] + 1.0)
    square(cell, TOPVIA2, centre, TRUNKS["hr"], CUTS[TOPVIA2])
    land = MATCH_X + MATCH + 1.5
    rect(cell, METAL5, MATCH_X + MATCH, TRUNKS["br"] - 0.5, land + 0.31, TRUNKS["br"] + 0.5)
    via(cell, land, TRUNKS["br"], METAL3, METAL5)
    rect(cell, METAL3, right + BOTTOM_TAB[1], TRUNKS["br"] - 0.5, land + 0.5, TRUNKS["br"] + 0.5)


# TOP CELL

def sampler(kit):
    top = gdstk.Cell("sampler")
    switch = bootswitch(kit)

    # The reset switch lies below the channel, the signal switch is its mirror image above it.
    below = -1.0 - HEIGHT
    place(top, switch, 0, below)
    place(top, switch, 0, CHANNEL - below, mirror=True)
    hold_array(top, kit)

    # switch outputs up or down to the trunks
    for net, start in (("hr", below + HEIGHT), ("hs", CHANNEL - below - HEIGHT)):
        y = TRUNKS[net]
        rect(top, METAL3, OUT_RISER - 0.1, start, OUT_RISER + 0.1, y + (0.145 if net == "hr" else -0.145))
        via(top, OUT_RISER, y, METAL3, TOPMETAL2)

    # shields along the trunks, tied to vss where that crosses the channel
    x = riser_x("vss")
    for y in SHIELDS:
        via(top, x, y, METAL3, TOPMETAL2)
        rect(top, TOPMETAL2, x - 1.0, y - 1.0, FAR_END, y + 1.0)

    # nets shared by both switches cross the channel on Metal3
    for net, x in (("col", IN_RISER), ("vss", riser_x("vss")), ("vdd", riser_x("vdd"))):
        rect(top, METAL3, x - 0.1, below + HEIGHT, x + 0.1, CHANNEL - below - HEIGHT)
        label(top, METAL3, net, x, CHANNEL / 2)

    # clocks
    clock_y = below + (Y_GATE_TRACKS + Y_PMOS_TRACKS) / 2
    label(top, METAL3, "shr", riser_x("clk"), clock_y)
    label(top, METAL3, "shs", riser_x("clk"), CHANNEL - clock_y)
    return top


def write_gds(top, out):
    """Writes top with its subcells as a GDS and prints its size."""
    library = gdstk.Library(top.name, unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    width, height = (top.bounding_box()[1][i] - top.bounding_box()[0][i] for i in (0, 1))
    print(f"{top.name}: {out}, {width:.2f} x {height:.2f} um, {width * height:.0f} um2")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/sampler.gds")
    args = parser.parse_args()
    write_gds(sampler(Kit(kit_library())), args.out)


if __name__ == "__main__":
    main()
