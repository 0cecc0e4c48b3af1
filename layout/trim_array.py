#!/usr/bin/env python3
"""Draws the trim array: 255 cap_cmim units on x in a common-centroid array and its eight plate drivers."""

import argparse
import importlib.util
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
from sampler import (CUTS, METAL1, METAL2, METAL3, METAL4, METAL5, MOS_DROP, NWELL, TOPMETAL1,  # noqa: E402
                     TOPVIA1, VIA2, Kit, drop, gate_contact, kit_library, label, place, rect, square, via,
                     write_gds)

# The schematic's generator shares this script's name, so it is loaded by path.
_spec = importlib.util.spec_from_file_location("trim_schematic", Path(__file__).parent.parent / "spice/trim_array.py")
schematic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(schematic)
BITS, WIDE_DRIVER_FROM = schematic.BITS, schematic.WIDE_DRIVER_FROM
UNIT_W = dict(pair.split("=") for pair in schematic.UNIT.split())["w"]

# UNIT ARRAY
ROWS, COLUMNS = 15, 17  # 255 sites, one per unit
SITE = 3.3  # pitch of the units in both directions
PLATE = 1.175  # half width of a Metal5 bottom plate, the 0.6 um around the MIM that MIM.c asks for
STRIPE = 0.82  # half width of the TopMetal1 lines of x and of the dummy ring
SLOT = 0.5  # pitch of the Metal3 tracks of a row, one for each bit in it
MIM_AREA = 1.30  # MIM.f, um2
BOTTOM_VIA = -0.86  # via stack in the left rim of each plate
HOLE = 0.5  # half width of the opening in the Metal4 shield around each via stack
ARRAY_Y = 38.5  # centre of the array
EXIT_ROW = ROWS // 2
EXIT_END = (COLUMNS // 2 + 1) * SITE + PLATE + 1.0

# PLATE DRIVERS
# Each bit has a slot of 6 um: NMOS inverter, xlow and xref in a row over the substrate tie, the
# inverter's PMOS above them, 0.95 um off the NMOS grid as in the sampler's switch.
DRIVER = 6.0
FIRST_DRIVER = -DRIVER * BITS / 2
NMOS_PITCH, PMOS_SHIFT = 2.0, 0.95
Y_PTAP = 0.0
Y_GATE = {"p": 1.45, "pb": 2.0}
Y_NMOS = 3.0
Y_MIDDLE = {"vss": 4.5, "plate": 5.05, "vref": 5.6, "pb": 6.15, "vdd": 6.7}
Y_PMOS = 7.4
Y_UPPER = 9.4
Y_TRUNK = 11.0  # plate risers change to Metal2 below the first row of Metal3 tracks
# x within a slot of the risers on Metal3
RISER = {"p": 1.9, "plate": 3.5, "pb": 5.2, "vss": 6.0}
VSS_RISER = FIRST_DRIVER - 1.0


def unit_size():
    """The schematic's unit, which must meet MIM.f."""
    size = float(UNIT_W[:-1])
    if size * size < MIM_AREA - 1e-9:
        raise SystemExit(f"trim_array: a unit of {size} um square is under MIM.f's {MIM_AREA} um2")
    return size


def site(row, column):
    return (column - COLUMNS // 2) * SITE, ARRAY_Y + (row - ROWS // 2) * SITE


def ruler(k):
    """Trailing zeros of k."""
    return (k & -k).bit_length() - 1


def pattern():
    """{(row, column): bit}, each bit point-symmetric about the centre unit."""
    centre = (ROWS // 2, COLUMNS // 2)
    upper = [(r, c) for r in range(ROWS) for c in range(COLUMNS) if (r - centre[0], c - centre[1]) > (0, 0)]
    # serpentine rows from the centre outwards, so that every second unit is bit 7, every fourth bit 6 ...
    upper.sort(key=lambda s: (s[0], s[1] if (s[0] - centre[0]) % 2 == 0 else -s[1]))
    bits = {centre: 0}
    for k, (r, c) in enumerate(upper, 1):
        bits[(r, c)] = bits[(2 * centre[0] - r, 2 * centre[1] - c)] = BITS - 1 - ruler(k)
    return bits


def slot_x(bit):
    return FIRST_DRIVER + DRIVER * bit


# DRIVERS

def driver(cell, kit, bit):
    x0 = slot_x(bit)
    width = "1u" if bit >= WIDE_DRIVER_FROM else "0.5u"
    reach = {}

    def use(channel, net, x):
        low, high = reach.get((channel, net), (x, x))
        reach[(channel, net)] = (min(low, x), max(high, x))

    # NMOS ROW: inverter, xlow, xref as (width, left strip, gate, right strip)
    for n, (w, left, gate, right) in enumerate((("0.5u", "vss", "p", "pb"), (width, "vss", "p", "plate"),
                                                  (width, "vref", "pb", "plate"))):
        x = x0 + NMOS_PITCH * n
        place(cell, kit.cell("nmos", MOS_DROP, w=w, l="0.13u"), x, Y_NMOS)
        top = Y_NMOS + float(w[:-1]) - 0.1
        for offset, net in ((0.15, left), (0.66, right)):
            drop(cell, x + offset, top, Y_MIDDLE[net])
            use("middle", net, x + offset)
        far = gate_contact(cell, x + 0.405, Y_NMOS, up=False)
        drop(cell, x + 0.405, far, Y_GATE[gate])
        use("gate", gate, x + 0.405)

    # INVERTER PMOS AND WELL TIE
    x = x0 + PMOS_SHIFT
    place(cell, kit.cell("pmos", MOS_DROP, w="1u", l="0.13u"), x, Y_PMOS)
    for offset, net in ((0.15, "vdd"), (0.66, "pb")):
        drop(cell, x + offset, Y_PMOS + 0.1, Y_MIDDLE[net])
        use("middle", net, x + offset)
    far = gate_contact(cell, x + 0.405, Y_PMOS + 1.0, up=True)
    drop(cell, x + 0.405, far, Y_UPPER)
    use("upper", "p", x + 0.405)
    tie = x0 + NMOS_PITCH + PMOS_SHIFT + 0.15 - 0.5
    place(cell, kit.cell("ntap1", w="1u", l="1u"), tie, Y_PMOS)
    drop(cell, tie + 0.5, Y_PMOS + 0.1, Y_MIDDLE["vdd"])

    # RISERS
    px = x0 + RISER["p"]
    for y in (Y_GATE["p"], Y_UPPER):
        via(cell, px, y, METAL2, METAL3)
    use("gate", "p", px)
    use("upper", "p", px)
    rect(cell, METAL3, px - 0.1, Y_GATE["p"] - 0.145, px + 0.1, Y_UPPER + 0.145)
    label(cell, METAL3, f"p{bit}", px, Y_GATE["p"])

    bx = x0 + RISER["pb"]
    for y in (Y_GATE["pb"], Y_MIDDLE["pb"]):
        via(cell, bx, y, METAL2, METAL3)
    use("gate", "pb", bx)
    use("middle", "pb", bx)
    rect(cell, METAL3, bx - 0.1, Y_GATE["pb"] - 0.145, bx + 0.1, Y_MIDDLE["pb"] + 0.145)

    sx = x0 + RISER["vss"]
    via(cell, sx, Y_PTAP + 0.39, METAL1, METAL3)
    via(cell, sx, Y_MIDDLE["vss"], METAL2, METAL3)
    rect(cell, METAL3, sx - 0.1, Y_PTAP + 0.39 - 0.145, sx + 0.1, Y_MIDDLE["vss"] + 0.145)

    via(cell, x0 + RISER["plate"], Y_MIDDLE["plate"], METAL2, METAL3)
    use("middle", "plate", x0 + RISER["plate"])

    # LOCAL TRACKS
    ys = {"gate": Y_GATE, "middle": Y_MIDDLE, "upper": {"p": Y_UPPER}}
    for (channel, net), (low, high) in reach.items():
        if net in ("vss", "vdd", "vref"):
            continue
        y = ys[channel][net]
        rect(cell, METAL2, low - 0.145, y - 0.1, high + 0.145, y + 0.1)


def drivers(cell, kit):
    for bit in range(BITS):
        driver(cell, kit, bit)
    left, right = VSS_RISER - 0.5, slot_x(BITS) + 0.5

    # supplies and vref run along the whole row
    for net in ("vss", "vref", "vdd"):
        y = Y_MIDDLE[net]
        rect(cell, METAL2, left, y - 0.1, right, y + 0.1)
        label(cell, METAL2, net, left + 0.2, y)
    place(cell, kit.cell("ptap1", w=f"{right - left:g}u", l="0.78u"), left, Y_PTAP)
    rect(cell, NWELL, slot_x(0) + PMOS_SHIFT - 0.6, Y_PMOS - 0.31,
         slot_x(BITS - 1) + NMOS_PITCH + PMOS_SHIFT + 0.96, Y_PMOS + 1.31)

    # vss from the tie up to the dummy ring
    ring_y = site(-1, 0)[1]
    via(cell, VSS_RISER, Y_PTAP + 0.39, METAL1, METAL3)
    via(cell, VSS_RISER, Y_MIDDLE["vss"], METAL2, METAL3)
    via(cell, VSS_RISER, ring_y, METAL3, METAL5)
    rect(cell, METAL3, VSS_RISER - 0.1, Y_PTAP + 0.39 - 0.145, VSS_RISER + 0.1, ring_y + 0.145)


# CAPACITOR ARRAY

def capacitors(cell, kit, bits):
    size = unit_size()
    unit = kit.cell("cmim", w=f"{size:g}u", l=f"{size:g}u")
    span = {}  # (row, bit): x span of its Metal3 track

    # UNITS
    for (row, column), bit in sorted(bits.items()):
        x, y = site(row, column)
        place(cell, unit, x - size / 2, y - size / 2)
        square(cell, METAL5, x, y, 2 * PLATE)
        low, high = span.get((row, bit), (x + BOTTOM_VIA, x + BOTTOM_VIA))
        span[(row, bit)] = (min(low, x + BOTTOM_VIA), max(high, x + BOTTOM_VIA))

    # BOTTOM PLATES
    # Each row has one Metal3 track for every bit in it, on Metal2 trunks from the drivers. A Metal4
    # sheet at vss lies between the tracks and the plates, so that x, which reaches down through the
    # gaps between the plates, does not see the tracks.
    tracks = {}
    for row in range(ROWS):
        present = sorted({bit for (r, _), bit in bits.items() if r == row})
        for n, bit in enumerate(present):
            tracks[(row, bit)] = site(row, 0)[1] + SLOT * (n - (len(present) - 1) / 2)
    holes = []
    for (row, column), bit in bits.items():
        x, y = site(row, column)[0] + BOTTOM_VIA, tracks[(row, bit)]
        via(cell, x, y, METAL3, METAL5)
        holes.append(gdstk.rectangle((x - HOLE, y - HOLE), (x + HOLE, y + HOLE)))
    for (row, bit), y in tracks.items():
        trunk = slot_x(bit) + RISER["plate"]
        low, high = span[(row, bit)]
        low, high = min(low, trunk) - 0.145, max(high, trunk) + 0.145
        grow = max(0.0, 0.75 - (high - low)) / 2  # M3.d
        rect(cell, METAL3, low - grow, y - 0.1, high + grow, y + 0.1)
        square(cell, VIA2, trunk, y, CUTS[VIA2])

    for bit in range(BITS):
        trunk = slot_x(bit) + RISER["plate"]
        top = max(y for (_, b), y in tracks.items() if b == bit)
        rect(cell, METAL3, trunk - 0.1, Y_MIDDLE["plate"] - 0.145, trunk + 0.1, Y_TRUNK + 0.145)
        via(cell, trunk, Y_TRUNK, METAL2, METAL3)
        rect(cell, METAL2, trunk - 0.1, Y_TRUNK - 0.145, trunk + 0.1, top + 0.145)

    # shield, tied to vss by the riser under the dummy ring
    (x0, y0), (x1, y1) = site(-1, -1), site(ROWS, COLUMNS)
    sheet = gdstk.rectangle((x0 - PLATE, y0 - PLATE), (x1 + PLATE, y1 + PLATE))
    cell.add(*gdstk.boolean(sheet, holes, "not", layer=METAL4[0], datatype=METAL4[1]))

    # TOP PLATES
    # One TopMetal1 line a row and a spine down the centre column; x leaves by the centre row.
    first, last = site(0, 0), site(ROWS - 1, COLUMNS - 1)
    for row in range(ROWS):
        y = site(row, 0)[1]
        right = EXIT_END if row == EXIT_ROW else last[0] + STRIPE
        rect(cell, TOPMETAL1, first[0] - STRIPE, y - STRIPE, right, y + STRIPE)
    rect(cell, TOPMETAL1, -STRIPE, first[1] - STRIPE, STRIPE, last[1] + STRIPE)
    label(cell, TOPMETAL1, "x", EXIT_END - 0.5, site(EXIT_ROW, 0)[1])


def dummies(cell, kit):
    """A ring of units with both plates at vss; the site where x leaves stays empty."""
    size = unit_size()
    unit = kit.cell("cmim", w=f"{size:g}u", l=f"{size:g}u")
    ring = [(r, c) for r in range(-1, ROWS + 1) for c in range(-1, COLUMNS + 1)
            if r in (-1, ROWS) or c in (-1, COLUMNS)]
    for row, column in ring:
        if (row, column) != (EXIT_ROW, COLUMNS):
            x, y = site(row, column)
            place(cell, unit, x - size / 2, y - size / 2)

    (x0, y0), (x1, y1) = site(-1, -1), site(ROWS, COLUMNS)
    exit_y = site(EXIT_ROW, 0)[1]

    # Metal5 ring, and a shield under the exit of x
    for (a, b, c, d) in ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1)):
        rect(cell, METAL5, a - PLATE, b - PLATE, c + PLATE, d + PLATE)
    rect(cell, METAL5, x1, exit_y - 1.0, EXIT_END, exit_y + 1.0)

    # TopMetal1 ring, open where x leaves
    for (a, b, c, d) in ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1),
                         (x1, y0, x1, exit_y - SITE), (x1, exit_y + SITE, x1, y1)):
        rect(cell, TOPMETAL1, a - STRIPE, b - STRIPE, c + STRIPE, d + STRIPE)

    # top plates to the bottom plates between the corner units
    for x in (x0 + SITE / 2, x1 - SITE / 2):
        for y in (y0, y1):
            square(cell, TOPVIA1, x, y, CUTS[TOPVIA1])


# TOP CELL

def trim_array(kit):
    top = gdstk.Cell("trim_array")
    drivers(top, kit)
    capacitors(top, kit, pattern())
    dummies(top, kit)
    return top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/trim_array.gds")
    args = parser.parse_args()
    write_gds(trim_array(Kit(kit_library())), args.out)


if __name__ == "__main__":
    main()
