#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

# KIT FILES
EXTRACT = "libs.tech/magic/ihp-sg13g2-extract.tech"
RULE_TABLES = ("libs.tech/klayout/tech/drc/docs/main_rules.md",
               "libs.tech/klayout/tech/drc/docs/extra_rules.md")
CAP_CORNERS = "libs.tech/ngspice/models/cornerCAP.lib"
CAP_MODEL = "libs.tech/ngspice/models/capacitors_mod.lib"
CMIM_PCELL = "libs.tech/klayout/python/sg13g2_pycell_lib/ihp/cmim_code.py"

# Magic's type groups for the kit's metals
MAGIC = {"Metal1": "allm1", "Metal2": "allm2", "Metal3": "allm3", "Metal4": "allm4",
         "Metal5": "allm5", "TopMetal1": "allm6", "TopMetal2": "allm7"}

# Magic spreads an edge's fringe over the side halo as 2/pi atan(0.02 C_area d), C_area being the
# overlap capacitance of the two layers (FRINGE_MULT in Magic's extract code), and a shape on the
# edge's own layer cuts the spread off where it stands. Extractions of shielded Metal3 lines with
# the installed Magic agree with this within 1%.
FRINGE_SPREAD = 0.02

# FLOORPLAN
# Trim array: 255 binary units in 15 rows of 17 under one TopMetal1 sheet of x, bit 0 in the
# centre, and a ring of dummies whose top plates are joined by a vss TopMetal1 line.
TRIM_UNIT = 1.14
TRIM_ROWS, TRIM_COLUMNS = 15, 17
# Feedback capacitor: 2 x 2 hold-size units, their top plates merged into one plate of x, and a
# ring of 12 dummies of the same size at vss.
CF_UNIT = 15.76
CF_SIDE = 2
# Under both arrays Metal4 carries the bottom-plate wiring and is otherwise filled at vss.
UNDER_ARRAYS = "Metal4"

# x leaves each array on a TopMetal2 strap across its dummy ring, because a TopMetal1 strap
# does not fit between two dummies' top plates (TM1.b on both sides).
EXIT_LAYER, EXIT_BELOW = "TopMetal2", "TopMetal1"

# Shielded route: Metal3 between vss Metal3 lines, over a vss Metal1 plane
ROUTE_LAYER, ROUTE_PLANE = "Metal3", "Metal1"
ROUTE_WIDTH = 0.3
ROUTE_SHIELD_GAP = 1.0

# The OTA and the switches lie in a strip along the side that the two arrays share with it. A
# trunk joins the two array exits, and the pair and the switches hang from it.
BLOCK_GAP = 5.0         # vss strip between the arrays
PAIR_DROP = 10.0        # trunk to the input pair
PAIR_GATE_STRAP = 20.0  # along 2 x 8 gate fingers and the end dummies
SWITCH_TAPS = 3 * 5.0   # az switch half on x and the two transfer switches

# Half-step network: five units in a row under a TopMetal1 strip of half_mid, over a vss Metal1
# plane with Metal2 to Metal4 cleared. The unit on x stands at the end of the row, its top plate
# three TM1.b from the strip, and its bottom plate reaches the strip by a Metal5 tab.
HALF_ROW = 5
HALF_RESET_DRAIN = 5.0  # Metal3, shielded like the route


class KitError(Exception):
    pass


def read(root, name):
    path = root / name
    try:
        return path.read_text()
    except OSError as error:
        raise KitError(f"can't read {path}: {error.strerror}") from None


def number(pattern, text, what):
    found = re.search(pattern, text, re.S | re.M)
    if not found:
        raise KitError(f"no {what}")
    return float(found.group(1))


class Kit:
    def __init__(self, root):
        self.root = Path(root)
        if not self.root.is_dir():
            raise KitError(f"no kit at {self.root}")
        self.extract = self.root / EXTRACT
        self._magic(read(self.root, EXTRACT))
        self.rules = {}
        for name in RULE_TABLES:
            self.rules.update(rule_table(read(self.root, name)))
        self.corners = read(self.root, CAP_CORNERS)
        self.cap_model = read(self.root, CAP_MODEL)
        self.pcell = read(self.root, CMIM_PCELL)

    def _magic(self, text):
        """Nominal parasitic tables of Magic's extract section (variants ())."""
        lines = [line.split() for line in text.splitlines()]
        start = next((n for n, words in enumerate(lines) if words == ["variants", "()"]), None)
        if start is None:
            raise KitError(f"{self.extract}: no nominal section 'variants ()'")
        self.halo = number(r"^\s*sidehalo\s+(\S+)", text, f"sidehalo in {self.extract}")
        self.sidewalls, self.overlaps, self.fringes = {}, {}, {}
        try:
            for words in lines[start + 1:]:
                if words and words[0] == "variants":
                    break
                if words and words[0] == "defaultsidewall":
                    offset = float(words[4]) if len(words) > 4 else 0.0
                    self.sidewalls[group(words[1])] = (float(words[3]), offset)
                elif words and words[0] == "defaultoverlap":
                    self.overlaps[group(words[1]), group(words[3])] = float(words[5])
                elif words and words[0] == "defaultsideoverlap":
                    self.fringes[group(words[1]), group(words[3])] = float(words[5])
        except (IndexError, ValueError):
            raise KitError(f"{self.extract}: can't parse '{' '.join(words)}'") from None

    # TABLES, aF/um and aF/um2

    def sidewall(self, layer, gap):
        """Coupling between parallel edges of one layer, gap apart (defaultsidewall)."""
        try:
            capacitance, offset = self.sidewalls[MAGIC[layer]]
        except KeyError:
            raise KitError(f"{self.extract}: no defaultsidewall for {layer}") from None
        return capacitance / (gap + offset)

    def overlap(self, upper, lower):
        """Area capacitance of upper over lower (defaultoverlap)."""
        pair = MAGIC[upper], MAGIC[lower]
        if pair not in self.overlaps:
            pair = pair[::-1]
        if pair not in self.overlaps:
            raise KitError(f"{self.extract}: no defaultoverlap between {upper} and {lower}")
        return self.overlaps[pair]

    def fringe(self, edge, other, near, far):
        """Fringe of an edge on layer edge that lands on layer other between near and far from it
        (defaultsideoverlap, spread as Magic does)."""
        try:
            capacitance = self.fringes[MAGIC[edge], MAGIC[other]]
        except KeyError:
            raise KitError(f"{self.extract}: no defaultsideoverlap from {edge} to {other}") from None
        spread = FRINGE_SPREAD * self.overlap(edge, other)
        far = min(far, self.halo)
        return capacitance * 2 / math.pi * (math.atan(spread * far) - math.atan(spread * near))

    # RULES, um

    def rule(self, name):
        if name not in self.rules:
            raise KitError(f"rule {name} is in none of {', '.join(RULE_TABLES)}")
        return self.rules[name]

    # CAP_CMIM

    def unit(self, side):
        """Model capacitance of a square cap_cmim in fF (area and perimeter terms)."""
        area = number(r"\.LIB cap_typ\s.*?cap_carea\s*=\s*([0-9.eE+-]+)", self.corners,
                      f"cap_carea of cap_typ in {self.root / CAP_CORNERS}")
        perimeter = number(r"\.model\s+cmim_core\b.*?CJSW=([0-9.eE+-]+)", self.cap_model,
                           f"CJSW of cmim_core in {self.root / CAP_MODEL}")
        return (area * side ** 2 + perimeter * 4 * side) * 1e15

    def plates(self):
        """Layer of each cap_cmim pin, as the kit's PCell draws it."""
        found = dict(re.findall(r"addPin\('(PLUS|MINUS)'.*?Layer\('(\w+)'", self.pcell))
        if set(found) != {"PLUS", "MINUS"}:
            raise KitError(f"no PLUS and MINUS pins in {self.root / CMIM_PCELL}")
        return found

    def top_plate(self, side):
        """TopMetal1 width that the PCell draws over a MIM of this side: TopVia1 cuts at the
        PCell's own spacing, MIM.d in from the MIM edge, enclosed by TV1.d."""
        space = number(r"cont_dist\s*=\s*([0-9.]+)", self.pcell, f"cont_dist in {self.root / CMIM_PCELL}")
        cut, inset, enclosure = self.rule("TV1.a"), self.rule("MIM.d"), self.rule("TV1.d")
        cuts = math.floor((side - 2 * inset + space) / (cut + space) + 1e-9)
        return cuts * (cut + space) - space + 2 * enclosure


def group(types):
    return types.split(",")[0]


def rule_table(text):
    """Rows '| name | description | value |' of a rule document; rows without a number are skipped."""
    rules = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 3:
            try:
                rules[cells[0]] = float(cells[-1])
            except ValueError:
                pass
    return rules


# WIRES

def wire(kit, layer, width, plane, gap=None):
    """aF per um of a line over a plane, with a line of its own layer gap away on both sides
    (none within the halo if gap is None)."""
    reach = kit.halo if gap is None else gap
    sides = 0.0 if gap is None else 2 * kit.sidewall(layer, gap)
    return width * kit.overlap(layer, plane) + 2 * kit.fringe(layer, plane, 0, reach) + sides


def route_per_um(kit):
    return wire(kit, ROUTE_LAYER, ROUTE_WIDTH, ROUTE_PLANE, ROUTE_SHIELD_GAP)


def route(kit, length):
    """fF of the shielded route of this length."""
    return length * route_per_um(kit) / 1000


def exit_strap(kit, length):
    return length * wire(kit, EXIT_LAYER, kit.rule("TM2.a"), EXIT_BELOW) / 1000


def cross(gap, side, count):
    """Area of count strips each way, gap wide and side long, across a square."""
    return 2 * count * gap * side - count ** 2 * gap ** 2


# TRIM ARRAY

def trim_array(kit, rows=TRIM_ROWS, columns=TRIM_COLUMNS):
    """x's sheet over the binary units: parts to fixed nodes in fF, and floorplan figures."""
    plate = TRIM_UNIT + 2 * kit.rule("MIM.c")
    gap = kit.rule("M5.e")  # plates wider than 0.39 um over a run beyond 1 um
    pitch = TRIM_UNIT + max(kit.rule("MIM.b"), 2 * kit.rule("MIM.c") + gap)
    overhang = kit.rule("TV1.d") - kit.rule("MIM.d")  # sheet beyond the outer units' MIM
    width = (columns - 1) * pitch + TRIM_UNIT + 2 * overhang
    height = (rows - 1) * pitch + TRIM_UNIT + 2 * overhang
    units = rows * columns

    gaps = (columns - 1) * gap * height + (rows - 1) * gap * width - (columns - 1) * (rows - 1) * gap ** 2
    over_plates = width * height - gaps - units * TRIM_UNIT ** 2
    facing_edges = 2 * plate * ((columns - 1) * rows + (rows - 1) * columns)
    ring_gap = kit.rule("TM1.b")
    ring = ring_gap + pitch

    parts = {
        "trim_sheet_over_plates": over_plates * kit.overlap("TopMetal1", "Metal5") / 1000,
        "trim_plate_edges": facing_edges * kit.fringe("Metal5", "TopMetal1", 0, gap) / 1000,
        "trim_sheet_over_gaps": gaps * kit.overlap("TopMetal1", UNDER_ARRAYS) / 1000,
        "trim_sheet_edge": 2 * (width + height) * (kit.sidewall("TopMetal1", ring_gap)
                                                   + kit.fringe("TopMetal1", "Metal5", 0, ring_gap)) / 1000,
        "trim_exit": exit_strap(kit, ring),
    }
    facts = {
        "trim_pitch_um": pitch,
        "trim_block_um": width + 2 * ring,
        "trim_unit_ff": kit.unit(TRIM_UNIT),
        "trim_unit_layout_share_ff": (parts["trim_sheet_over_plates"] + parts["trim_plate_edges"]) / units,
    }
    return parts, facts


# FEEDBACK CAPACITOR

def feedback_capacitor(kit):
    """x's merged top plate: parts to fixed nodes in fF, and floorplan figures."""
    margin = kit.rule("MIM.c")
    plate = CF_UNIT + 2 * margin
    plate_gap = kit.rule("M5.f")  # plates and runs beyond 10 um
    pitch = CF_UNIT + max(kit.rule("MIM.b"), 2 * margin + plate_gap)
    top = kit.top_plate(CF_UNIT)
    inset = (CF_UNIT - top) / 2
    side = (CF_SIDE - 1) * pitch + top
    dummy_gap = pitch - top  # to the dummies' top plates
    inner = CF_SIDE - 1

    # The merged plate lies over the MIM gaps between the units: over their own plates' margins,
    # which follow out at gain 1, and over the plate gaps, below which Metal4 is at vss.
    over_gaps = cross(plate_gap, side, inner)
    over_margins = cross(pitch - CF_UNIT, side, inner) - over_gaps
    facing_edges = 2 * plate * 2 * inner * CF_SIDE
    perimeter = 4 * side
    own_plate_edge = inset + margin

    # Each side faces CF_SIDE dummy top plates across dummy_gap, and its fringe beyond its own
    # plate's edge lands on the plate gap and the dummies.
    facing = 4 * CF_SIDE * top
    parts = {
        "cf_plate_edge": (facing * kit.sidewall("TopMetal1", dummy_gap)
                          + perimeter * kit.fringe("TopMetal1", "Metal5", own_plate_edge, dummy_gap)) / 1000,
        "cf_plate_over_gaps": over_gaps * kit.overlap("TopMetal1", UNDER_ARRAYS) / 1000,
        "cf_exit": exit_strap(kit, dummy_gap + pitch),
    }
    own = (over_margins * kit.overlap("TopMetal1", "Metal5")
           + facing_edges * kit.fringe("Metal5", "TopMetal1", 0, plate_gap)
           + perimeter * kit.fringe("TopMetal1", "Metal5", inset, own_plate_edge)) / 1000
    facts = {
        "cf_pitch_um": pitch,
        "cf_block_um": (CF_SIDE + 2) * pitch,
        "cf_plates_to_x_ff": own,
    }
    return parts, facts


# HALF-STEP NETWORK

def half_step(kit):
    """half_mid beyond the six unit models: parts to fixed nodes, and its coupling to x, in fF."""
    plate = TRIM_UNIT + 2 * kit.rule("MIM.c")
    gap = kit.rule("M5.e")
    pitch = TRIM_UNIT + max(kit.rule("MIM.b"), 2 * kit.rule("MIM.c") + gap)
    strip_width, strip_gap = kit.rule("TM1.a"), kit.rule("TM1.b")
    strip_length = (HALF_ROW - 1) * pitch + strip_width
    tab_width = kit.rule("TV1.a") + 2 * kit.rule("TV1.c")
    tab_length = 3 * strip_gap
    plane = ROUTE_PLANE

    parts = {
        "half_strip_over_plates": HALF_ROW * (strip_width * plate - TRIM_UNIT ** 2)
        * kit.overlap("TopMetal1", "Metal5") / 1000,
        "half_strip_over_gaps": (HALF_ROW - 1) * gap * strip_width * kit.overlap("TopMetal1", plane) / 1000,
        "half_plate_edges": (HALF_ROW - 1) * 2 * strip_width * kit.fringe("Metal5", "TopMetal1", 0, gap) / 1000,
        "half_strip_edge": 2 * (strip_length + strip_width) * kit.fringe("TopMetal1", "Metal5", 0, kit.halo) / 1000,
        "half_x_unit_plate": (plate ** 2 * kit.overlap("Metal5", plane)
                              + 4 * plate * kit.fringe("Metal5", plane, 0, kit.halo)) / 1000,
        "half_tab": tab_length * wire(kit, "Metal5", tab_width, plane) / 1000,
        "half_reset_drain": route(kit, HALF_RESET_DRAIN),
    }
    to_x = ((strip_width ** 2 - TRIM_UNIT ** 2) * kit.overlap("TopMetal1", "Metal5")
            + strip_width * kit.sidewall("TopMetal1", tab_length)) / 1000
    return parts, to_x


# ESTIMATE

def route_length(trim_block, cf_block):
    trunk = trim_block / 2 + BLOCK_GAP + cf_block / 2
    return trunk + PAIR_DROP + PAIR_GATE_STRAP + SWITCH_TAPS


def estimate(kit):
    plates = kit.plates()
    if plates["PLUS"] != "TopMetal1":
        raise KitError(f"cap_cmim's PLUS is on {plates['PLUS']}, not TopMetal1, where the floorplan puts x")
    trim, trim_facts = trim_array(kit)
    feedback, cf_facts = feedback_capacitor(kit)
    length = route_length(trim_facts["trim_block_um"], cf_facts["cf_block_um"])
    parts = {**trim, **feedback, "route": route(kit, length)}
    half, half_to_x = half_step(kit)
    return {
        "x_total_ff": sum(parts.values()),
        **{f"x_{name}_ff": value for name, value in parts.items()},
        "route_length_um": length,
        "route_af_per_um": route_per_um(kit),
        **trim_facts,
        **cf_facts,
        "half_mid_fixed_ff": sum(half.values()),
        **{f"{name}_ff": value for name, value in half.items()},
        "half_mid_to_x_ff": half_to_x,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Wiring and plate capacitance of the summing node x from a floorplan of the CF and trim arrays.")
    parser.add_argument("--pdk", type=Path, default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2",
                        help="kit root (default $PDK_ROOT/ihp-sg13g2)")
    args = parser.parse_args(argv)
    try:
        figures = estimate(Kit(args.pdk))
    except KitError as error:
        print(f"summing_node_wire: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
