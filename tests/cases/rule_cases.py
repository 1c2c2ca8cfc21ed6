"""Drawn cases for the layout rule script"""

import argparse
from pathlib import Path

import gdstk

# Drawing layers of IHP SG13G2 (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5}

# Every case, in the order written
CASES = (
    "clean",
    "tie_15um",
    "tie_25um",
    "tie_far_edge_19p9um",
    "tie_far_edge_20p1um",
    "tie_in_nwell",
    "ntap_far",
    "metal1_gap_0p20",
    "metal1_width_0p35",
    "metal1_notch",
    "metal1_narrow_0p30",
    "metal1_run_0p8",
    "metal1_run_1p0",
    "metal1_gap_0p23",
    "metal1_short_wide_part",
    "metal2_gap_0p23",
    "metal3_gap_0p23",
    "metal4_gap_0p23",
    "metal5_gap_0p23",
    "metal2_width_0p35",
    "metal2_narrow_0p39",
    "metal2_run_0p8",
    "metal1_wide_10um",
    "metal3_wide_10um",
    "metal3_wide_run_9um",
    "metal3_wide_width_10um",
    "topmetal2_gap_4um",
    "topmetal2_run_45um",
    "topmetal2_width_5um",
    "empty",
    "topmetal1_only",
    "two_tops",
)


def box(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def nmos(cell, x, y):
    """NMOS-like N+ area of 2 x 2 um with its lower left corner at (x, y)"""

    # Draw active, gate and source and drain contacts
    box(cell, ACTIV, x, y, x + 2.0, y + 2.0)
    box(cell, GATPOLY, x + 0.935, y - 0.18, x + 1.065, y + 2.18)
    for left in (x + 0.3, x + 1.54):
        for bottom in (y + 0.3, y + 0.9, y + 1.5):
            box(cell, CONT, left, bottom, left + 0.16, bottom + 0.16)
        box(cell, METAL1, left - 0.05, y + 0.25, left + 0.21, y + 1.71)


def ptap(cell, x, y):
    """Substrate tie of 0.78 x 2 um with its lower left corner at (x, y)"""

    # Draw active in pSD with a contact column
    box(cell, ACTIV, x, y, x + 0.78, y + 2.0)
    box(cell, PSD, x - 0.03, y - 0.03, x + 0.81, y + 2.03)
    bottom = y + 0.31
    while bottom + 0.16 <= y + 1.69:
        box(cell, CONT, x + 0.31, bottom, x + 0.47, bottom + 0.16)
        bottom += 0.36


def ntap(cell, x, y):
    """Well tie, an N+ area inside NWell"""

    box(cell, ACTIV, x, y, x + 0.78, y + 0.78)
    box(cell, NWELL, x - 0.24, y - 0.24, x + 1.02, y + 1.02)


def lines(cell, layer, width, gap, run, neighbour=None, x=0.0, y=0.0):
    """A line of the given width, and a neighbour above it at the gap over the run"""

    # Draw the line longer than the run so that the run alone sets the overlap
    length = run + 4.0
    box(cell, layer, x, y, x + length, y + width)

    # Draw the neighbour from the right end, overlapping the line by the run
    neighbour = neighbour if neighbour is not None else 0.2
    box(cell, layer, x + length - run, y + width + gap, x + length + 4.0, y + width + gap + neighbour)


def draw_clean(cell):
    # Place an NMOS-like area with a ptap 15 um to its right and a far ntap
    nmos(cell, 0.0, 0.0)
    ptap(cell, 17.0, 0.0)
    ntap(cell, 60.0, 0.0)

    # Space every wide line at exactly its limit
    lines(cell, METAL1, 0.4, 0.22, 2.0, y=10.0)
    for row, layer in enumerate((METAL2, METAL3, METAL4, METAL5)):
        lines(cell, layer, 0.5, 0.24, 2.0, y=12.0 + 2.0 * row)
    lines(cell, METAL1, 12.0, 0.6, 12.0, neighbour=0.5, y=30.0)
    lines(cell, METAL3, 12.0, 0.6, 12.0, neighbour=0.5, y=30.0)
    lines(cell, TOPMETAL2, 6.0, 5.0, 60.0, neighbour=2.0, y=50.0)


def draw(name, cell):
    # Latch-up cases, named by the distance from the tie to the near or the far N+ edge
    if name == "clean":
        draw_clean(cell)
    elif name == "tie_15um":
        nmos(cell, 0.0, 0.0)
        ptap(cell, 17.0, 0.0)
    elif name == "tie_25um":
        nmos(cell, 0.0, 0.0)
        ptap(cell, 27.0, 0.0)
    elif name == "tie_far_edge_19p9um":
        nmos(cell, 0.0, 0.0)
        ptap(cell, 19.9, 0.0)
    elif name == "tie_far_edge_20p1um":
        nmos(cell, 0.0, 0.0)
        ptap(cell, 20.1, 0.0)
    elif name == "tie_in_nwell":
        nmos(cell, 0.0, 0.0)
        ptap(cell, 17.0, 0.0)
        box(cell, NWELL, 16.0, -1.0, 19.0, 3.0)
    elif name == "ntap_far":
        nmos(cell, 0.0, 0.0)
        ptap(cell, 17.0, 0.0)
        ntap(cell, 60.0, 0.0)

    # Metal1 cases, threshold 0.3 um wide, 1 um run, 0.22 um space
    elif name == "metal1_gap_0p20":
        lines(cell, METAL1, 0.4, 0.20, 2.0)
    elif name == "metal1_width_0p35":
        lines(cell, METAL1, 0.35, 0.20, 2.0)
    elif name == "metal1_notch":
        box(cell, METAL1, 0.0, 0.0, 0.4, 3.0)
        box(cell, METAL1, 0.6, 0.0, 1.0, 3.0)
        box(cell, METAL1, 0.0, 0.0, 1.0, 0.4)
    elif name == "metal1_narrow_0p30":
        lines(cell, METAL1, 0.30, 0.20, 2.0)
    elif name == "metal1_run_0p8":
        lines(cell, METAL1, 0.4, 0.20, 0.8)
    elif name == "metal1_run_1p0":
        lines(cell, METAL1, 0.4, 0.20, 1.0)
    elif name == "metal1_gap_0p23":
        lines(cell, METAL1, 0.4, 0.23, 2.0)
    elif name == "metal1_short_wide_part":
        # The line is 0.4 um wide for 0.8 um and 0.2 um wide beyond, flush on the gap side
        box(cell, METAL1, 0.0, 0.0, 0.8, 0.4)
        box(cell, METAL1, 0.8, 0.2, 5.0, 0.4)
        box(cell, METAL1, 0.0, 0.6, 5.0, 0.8)

    # Metal2 to Metal5 cases, threshold 0.39 um wide, 1 um run, 0.24 um space
    elif name.startswith("metal") and name.endswith("_gap_0p23"):
        lines(cell, METALS[f"Metal{name[5]}"], 0.5, 0.23, 2.0)
    elif name == "metal2_width_0p35":
        lines(cell, METAL2, 0.35, 0.23, 2.0)
    elif name == "metal2_narrow_0p39":
        lines(cell, METAL2, 0.39, 0.23, 2.0)
    elif name == "metal2_run_0p8":
        lines(cell, METAL2, 0.5, 0.23, 0.8)

    # Cases of the 10 um rule, 0.6 um space
    elif name == "metal1_wide_10um":
        lines(cell, METAL1, 12.0, 0.5, 12.0, neighbour=0.5)
    elif name == "metal3_wide_10um":
        lines(cell, METAL3, 12.0, 0.5, 12.0, neighbour=0.5)
    elif name == "metal3_wide_run_9um":
        lines(cell, METAL3, 12.0, 0.5, 9.0, neighbour=0.5)
    elif name == "metal3_wide_width_10um":
        lines(cell, METAL3, 10.0, 0.5, 12.0, neighbour=0.5)

    # TopMetal2 cases, threshold 5 um wide, 50 um run, 5 um space
    elif name == "topmetal2_gap_4um":
        lines(cell, TOPMETAL2, 6.0, 4.0, 60.0, neighbour=2.0)
    elif name == "topmetal2_run_45um":
        lines(cell, TOPMETAL2, 6.0, 4.0, 45.0, neighbour=2.0)
    elif name == "topmetal2_width_5um":
        lines(cell, TOPMETAL2, 5.0, 4.0, 60.0, neighbour=2.0)

    # Layouts with nothing to check, or with no single top cell
    elif name == "two_tops":
        draw_clean(cell)
    elif name == "empty":
        pass
    elif name == "topmetal1_only":
        box(cell, TOPMETAL1, 0.0, 0.0, 10.0, 10.0)
        box(cell, GATPOLY, 0.0, 20.0, 0.13, 22.0)
    else:
        raise ValueError(f"no drawing for case {name}")


def write_case(name, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("case")
    draw(name, cell)

    # Give this case a second top cell
    if name == "two_tops":
        tie_25um = library.new_cell("tie_25um")
        nmos(tie_25um, 0.0, 0.0)
        ptap(tie_25um, 27.0, 0.0)

    path = folder / f"{name}.gds"
    library.write_gds(path)
    return path


def main():
    parser = argparse.ArgumentParser(description="Write the drawn cases of the layout rule script.")
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args()
    arguments.folder.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        path = write_case(name, arguments.folder)
        print(f"rule_cases: wrote {path}", flush=True)


if __name__ == "__main__":
    main()
