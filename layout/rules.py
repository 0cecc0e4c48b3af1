#!/usr/bin/env python3
"""Measures the latch-up tie distance (LU.b) and the wide-metal spacing rules on a drawn GDS."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

# KIT LAYERS (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "nSD:block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0  # LU.b, um
CIRCLE = 256  # points on a full circle of reach, 1.5 nm short of the arc at 20 um


@dataclass(frozen=True)
class Spacing:
    rule: str
    layer: str
    wider: float  # a line wider than this
    run: float  # over a parallel run longer than this
    space: float  # needs at least this much space


SPACINGS = [Spacing("M1.e", "Metal1", 0.3, 1.0, 0.22), Spacing("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for _n in range(2, 6):
    SPACINGS += [Spacing(f"M{_n}.e", f"Metal{_n}", 0.39, 1.0, 0.24), Spacing(f"M{_n}.f", f"Metal{_n}", 10.0, 10.0, 0.6)]
SPACINGS.append(Spacing("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

PRECISION = 1e-3  # um
AREA = 1e-6  # um2, below which a boolean's remainder is rounding
REPORTED = 4  # neighbours within this many times the rule's space are measured


class CannotJudge(Exception):
    pass


@dataclass
class Finding:
    rule: str
    passed: bool
    text: str
    figure: float = None  # closest space, or farthest N+ from a tie, in um


# READING

def read(path, top=None):
    """{layer name: [Polygon]} of the flattened top cell."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise CannotJudge(f"{path} is missing or empty")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises bare RuntimeErrors on damaged streams
        raise CannotJudge(f"{path} is not a readable GDS file ({error})") from error
    tops = library.top_level()
    if top:
        tops = [cell for cell in library.cells if cell.name == top]
    if len(tops) != 1:
        raise CannotJudge(f"{path} has {len(tops)} top cells named {top or 'anything'}; one is needed")
    cell = tops[0]
    shapes = {name: cell.get_polygons(layer=layer, datatype=datatype) for name, (layer, datatype) in LAYERS.items()}
    if not any(shapes.values()) and not cell.get_polygons():
        raise CannotJudge(f"{path}: {cell.name} holds no shape")
    return cell.name, shapes


def merged(polygons):
    return gdstk.boolean(polygons, [], "or", precision=PRECISION) if polygons else []


def area(polygons):
    return sum(abs(polygon.area()) for polygon in polygons)


# LATCH-UP

def latchup(shapes):
    """LU.b: every part of N+ Activ outside NWell within 20 um of a pSD substrate tie."""
    activ, nwell = shapes["Activ"], shapes["NWell"]
    implant = shapes["pSD"] + shapes["nSD:block"]
    n_plus = gdstk.boolean(gdstk.boolean(activ, implant, "not", precision=PRECISION), nwell, "not", precision=PRECISION)
    ties = gdstk.boolean(gdstk.boolean(activ, shapes["pSD"], "and", precision=PRECISION), nwell, "not", precision=PRECISION)
    if area(n_plus) < AREA:
        return Finding("LU.b", True, "no N+ Activ outside NWell")
    if area(ties) < AREA:
        return Finding("LU.b", False, f"{len(n_plus)} N+ areas outside NWell and no substrate tie")

    def beyond(reach):
        covered = gdstk.offset(ties, reach, join="round", tolerance=CIRCLE, precision=PRECISION, use_union=True)
        return [polygon for polygon in gdstk.boolean(n_plus, covered, "not", precision=PRECISION) if abs(polygon.area()) > AREA]

    far = beyond(TIE_REACH)
    if far:
        places = ", ".join(f"({p.bounding_box()[0][0]:.2f}, {p.bounding_box()[0][1]:.2f})" for p in far[:3])
        return Finding("LU.b", False, f"{len(far)} pieces of N+ lie more than {TIE_REACH:g} um from a substrate tie, at {places}")

    # the reach that covers every N+ area, to 0.01 um
    low, high = 0.0, TIE_REACH
    while high - low > 0.01:
        middle = (low + high) / 2
        low, high = (low, middle) if not beyond(middle) else (middle, high)
    return Finding("LU.b", True, f"every N+ area outside NWell lies within {high:.2f} um of a substrate tie "
                   f"(at most {TIE_REACH:g} um)", high)


# WIDE-METAL SPACING

def edges(polygons):
    """Manhattan edges as (axis, position, low, high, outward sign); axis 'y' is a horizontal edge."""
    found = []
    for polygon in polygons:
        points = polygon.points
        turn = 1 if _signed(points) > 0 else -1
        for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]):
            if abs(y1 - y0) < PRECISION and abs(x1 - x0) >= PRECISION:
                # counter-clockwise: an edge running in +x has the metal above it
                found.append(("y", round(y0, 3), min(x0, x1), max(x0, x1), -turn if x1 > x0 else turn))
            elif abs(x1 - x0) < PRECISION and abs(y1 - y0) >= PRECISION:
                found.append(("x", round(x0, 3), min(y0, y1), max(y0, y1), turn if y1 > y0 else -turn))
            elif abs(x1 - x0) >= PRECISION or abs(y1 - y0) >= PRECISION:
                raise CannotJudge(f"an edge from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) is not Manhattan")
    return found


def _signed(points):
    return sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]))


def wide_edges(metal, wider):
    """The pieces of the metal's edges that bound a part wider than the given width."""
    opened = gdstk.offset(metal, -wider / 2, join="miter", precision=PRECISION, use_union=True)
    opened = gdstk.offset(opened, wider / 2, join="miter", precision=PRECISION, use_union=True)
    outline = {}
    for axis, position, low, high, sign in edges(metal):
        outline.setdefault((axis, position, sign), []).append((low, high))
    found = []
    for axis, position, low, high, sign in edges(opened):
        for other_low, other_high in outline.get((axis, position, sign), []):
            start, end = max(low, other_low), min(high, other_high)
            if end - start >= PRECISION:
                found.append((axis, position, start, end, sign))
    return found


def spacing(shapes, rule):
    metal = merged(shapes[rule.layer])
    wide = wide_edges(metal, rule.wider) if metal else []
    if not wide:
        return Finding(rule.rule, True, f"no {rule.layer} line wider than {rule.wider:g} um")
    facing = {}
    for axis, position, low, high, sign in edges(metal):
        facing.setdefault((axis, sign), []).append((position, low, high))

    closest, violations = None, []
    for axis, position, low, high, sign in wide:
        for other, other_low, other_high in facing.get((axis, -sign), []):
            gap = (other - position) * sign
            run = min(high, other_high) - max(low, other_low)
            if gap < PRECISION or gap >= REPORTED * rule.space or run <= rule.run:
                continue
            closest = gap if closest is None else min(closest, gap)
            if gap < rule.space - PRECISION / 2:
                x, y = ((max(low, other_low), position) if axis == "y" else (position, max(low, other_low)))
                violations.append(f"{gap:.3f} um over {run:.2f} um at ({x:.3f}, {y:.3f})")
    limits = f"beside {rule.layer} wider than {rule.wider:g} um over a run above {rule.run:g} um"
    if violations:
        return Finding(rule.rule, False, f"{len(violations)} spaces under {rule.space:g} um {limits}: " + "; ".join(violations[:4]), closest)
    if closest is None:
        return Finding(rule.rule, True, f"{len(wide)} wide edges, no neighbour within {REPORTED * rule.space:g} um {limits}")
    return Finding(rule.rule, True, f"closest space {closest:.3f} um {limits} (at least {rule.space:g} um)", closest)


# REPORT

def judge(path, top=None):
    name, shapes = read(path, top)
    return name, [latchup(shapes)] + [spacing(shapes, rule) for rule in SPACINGS]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="the cell to judge, if the file has several top cells")
    args = parser.parse_args(argv)
    try:
        name, findings = judge(args.gds, args.top)
    except CannotJudge as error:
        print(f"rules: can't judge: {error}", file=sys.stderr)
        return 2
    print(f"rules: {args.gds}, cell {name}")
    for finding in findings:
        print(f"{finding.rule:7} {'pass' if finding.passed else 'FAIL'}  {finding.text}")
    failed = [finding.rule for finding in findings if not finding.passed]
    print(f"rules: {len(findings) - len(failed)} passed, {len(failed)} failed" + (f" ({', '.join(failed)})" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
