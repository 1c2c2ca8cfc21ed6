"""Latch-up and wide-metal spacing rules"""

import argparse
import math
import os
import sys

import pya

# Exit codes
PASS = 0
VIOLATION = 1
ERROR = 2

# Drawing layers of IHP SG13G2 (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# Reach of rule LU.b (um)
TIE_REACH = 20.0

# Sides of the polygon that stands for the 20 um circle
# The polygon is inscribed, so a point is passed only if it lies within 20 um
# of a tie, to within one database unit.
CIRCLE_SIDES = 512

# Wide-line spacing rules: name, layer name, layer, width above, run above, least space (um)
WIDE_RULES = (
    ("M1.e", "Metal1", METAL1, 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.60),
    ("M2.e", "Metal2", METAL2, 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", METAL2, 10.0, 10.0, 0.60),
    ("M3.e", "Metal3", METAL3, 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", METAL3, 10.0, 10.0, 0.60),
    ("M4.e", "Metal4", METAL4, 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", METAL4, 10.0, 10.0, 0.60),
    ("M5.e", "Metal5", METAL5, 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", METAL5, 10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0),
)

# Violations printed per rule
SHOWN = 5


class RuleError(Exception):
    pass


def say(text):
    print(f"rules: {text}", flush=True)


def read_layout(path):
    if not os.path.isfile(path):
        raise RuleError(f"no such file: {path}")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    return layout


def pick_top(layout, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise RuleError(f"no cell named {name} in the layout")
        return cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"the layout has {len(tops)} top cells ({names}), name one with --top")
    return tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index)).merged()


def to_grid(layout, microns):
    units = microns / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise RuleError(f"{microns} um is off the {layout.dbu} um database grid")
    return round(units)


def point_text(layout, x, y):
    return f"({x * layout.dbu:.3f}, {y * layout.dbu:.3f}) um"


def circle(radius):
    return pya.Polygon(
        [
            pya.Point(
                round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)),
            )
            for k in range(CIRCLE_SIDES)
        ]
    )


def nearest_tie(ties, point):
    best = math.inf
    for edge in ties.edges().each():
        best = min(best, edge.euclidian_distance(point))
    return best


def check_latchup(layout, top):
    """Return the N+ areas, the ties and the parts of N+ farther than 20 um from every tie."""

    # Derive N+ active and ptap as the kit's DRC deck does
    # This follows the general derivations of "IHP-SG13G2 DRC RULE DECK":
    # N+ active is Activ outside pSD and nSD:block, the substrate (PWell) is
    # everything outside NWell and PWell:block, and a ptap is Activ in pSD on
    # the substrate. The rule there flags only N+ shapes that touch no sized
    # tie, while every part of an N+ area is held to 20 um here. The 1 nm ring
    # that the deck cuts at the DigiSub edge is left out.
    activ = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)
    nwell = flat_region(layout, top, NWELL)
    pwell_block = flat_region(layout, top, PWELL_BLOCK)
    nsd_block = flat_region(layout, top, NSD_BLOCK)
    substrate = pya.Region(top.bbox()) - nwell - pwell_block
    nplus = ((activ - psd - nsd_block) & substrate).merged()
    ties = (activ & psd & substrate).merged()

    # Grow the ties by a circle of 20 um and keep what stays uncovered
    reach = ties.minkowski_sum(circle(to_grid(layout, TIE_REACH))).merged()
    uncovered = (nplus - reach).merged()
    return nplus, ties, uncovered


def report_latchup(layout, nplus, ties, uncovered):
    print(
        f"LU.b    checked {nplus.count()} N+ areas outside NWell against {ties.count()} ptap ties "
        f"within {TIE_REACH:g} um, violations {uncovered.count()}",
        flush=True,
    )
    for polygon in list(uncovered.each())[:SHOWN]:
        box = polygon.bbox()
        where = f"N+ part {point_text(layout, box.left, box.bottom)} to {point_text(layout, box.right, box.top)}"
        if ties.is_empty():
            print(f"        {where}, no ptap in the layout", flush=True)
            continue
        farthest = max(nearest_tie(ties, point) for point in polygon.each_point_hull())
        print(f"        {where}, farthest corner {farthest * layout.dbu:.3f} um from a ptap", flush=True)


def check_wide(layout, metal, width, run, space):
    """Return the wide lines and the spaces under the limit beside them over a long enough run."""

    # Open the layer to keep its parts wider than the threshold
    # Shrinking by half the threshold removes a part of exactly that width,
    # so only lines strictly wider remain.
    width_units = to_grid(layout, width)
    if width_units % 2:
        raise RuleError(f"half of {width} um is off the {layout.dbu} um database grid")
    half = width_units // 2
    wide = metal.sized(-half).sized(half).merged()
    wide_edges = wide.edges() & metal.edges()

    # Find short spaces on the layer over a parallel run above the threshold
    # The space check covers notches within one polygon and is shielded, and
    # projection metrics clip each edge pair to its parallel run.
    run_units = to_grid(layout, run)
    pairs = metal.space_check(to_grid(layout, space), False, pya.Region.Projection, None, run_units + 1, None)

    # Keep the spaces whose run lies beside a wide part for long enough
    violations = []
    for pair in pairs.each():
        longest = None
        for edge in (pair.first, pair.second):
            for piece in (pya.Edges(edge) & wide_edges).each():
                if longest is None or piece.length() > longest.length():
                    longest = piece
        if longest is not None and longest.length() > run_units:
            violations.append((pair.distance(), longest))
    return wide, violations


def report_wide(layout, rule, wide, violations):
    name, layer_name, _, width, run, space = rule
    print(
        f"{name:<7} checked {wide.count()} {layer_name} lines wider than {width:g} um for "
        f"{space:g} um over a run above {run:g} um, violations {len(violations)}",
        flush=True,
    )
    for distance, piece in violations[:SHOWN]:
        middle = piece.bbox().center()
        print(
            f"        space {distance * layout.dbu:.3f} um over {piece.length() * layout.dbu:.3f} um "
            f"beside {point_text(layout, middle.x, middle.y)}",
            flush=True,
        )


def run_checks(path, top_name):
    say(f"reading {path}")
    layout = read_layout(path)
    top = pick_top(layout, top_name)
    say(f"flattening top cell {top.name}, database unit {layout.dbu:g} um")

    # Check latch-up rule LU.b
    say("checking LU.b")
    nplus, ties, uncovered = check_latchup(layout, top)

    # Flatten every metal with a rule
    metals = {}
    for _, _, layer, _, _, _ in WIDE_RULES:
        metals[layer] = flat_region(layout, top, layer)
    metal_shapes = sum(region.count() for region in metals.values())

    # Refuse a layout with nothing to check
    if nplus.is_empty() and metal_shapes == 0:
        raise RuleError(f"{path} holds no N+ area outside NWell and no Metal1 to Metal5 or TopMetal2, nothing to check")

    # Report LU.b
    report_latchup(layout, nplus, ties, uncovered)
    failed = ["LU.b"] if not uncovered.is_empty() else []

    # Check wide-line spacing on every metal
    for rule in WIDE_RULES:
        name, _, layer, width, run, space = rule
        say(f"checking {name}")
        wide, violations = check_wide(layout, metals[layer], width, run, space)
        report_wide(layout, rule, wide, violations)
        if violations:
            failed.append(name)

    # Sum up
    if failed:
        say(f"FAIL in {', '.join(failed)}")
        return VIOLATION
    say(f"PASS, {nplus.count()} N+ areas and {metal_shapes} metal shapes checked")
    return PASS


def main():
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacings of IHP SG13G2 on a GDS file.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--top", help="top cell, needed when the file has more than one")
    arguments = parser.parse_args()
    try:
        return run_checks(arguments.gds, arguments.top)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr, flush=True)
        return ERROR


if __name__ == "__main__":
    sys.exit(main())
