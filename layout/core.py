"""Mixer core layout"""

# Places the kit's PCells for rf_gm, quad and if_load and draws their wiring
# with explicit rectangles. Coordinates are in um, with the symmetry axis at
# x = 0 and the bottom edge at y = 0. Above the quad the x node runs on the
# left half and the y node on the right half. The quad and the transconductors
# are common-centroid, and the script prints the centroid offsets of every
# matched group and writes them with each unit's position to
# build/layout/units.json.

import json
import os
import re
import subprocess
import sys

import gdstk
import numpy

# Device sizes, equal to the values in cells/*.spice
SIZES = {
    "couple": {"file": "rf_gm", "instances": ["xcouple_p", "xcouple_n"], "w": 26.0, "l": 26.0},
    "feed": {"file": "rf_gm", "instances": ["xfeed_p", "xfeed_n"], "w": 0.5, "l": 9.3},
    "gm": {"file": "rf_gm", "instances": ["xgm_p", "xgm_n"], "w": 24.0, "l": 0.13, "ng": 24},
    "switch": {"file": "quad", "instances": ["xsw_px", "xsw_py", "xsw_ny", "xsw_nx"], "w": 120.0, "l": 0.13, "ng": 60},
    "load": {"file": "if_load", "instances": ["xload_x", "xload_y"], "w": 4.0, "l": 6.5},
    "inject": {"file": "if_load", "instances": ["xinject_x", "xinject_y"], "w": 225.0, "l": 0.5, "ng": 45},
    "rb": {"file": "if_load", "instances": ["xrb_x", "xrb_y"], "w": 1.0, "l": 4.9},
    "rc": {"file": "if_load", "instances": ["xrc_x", "xrc_y"], "w": 1.0, "l": 29.0},
    "clamp": {"file": "if_load", "instances": ["xclamp_x", "xclamp_y"], "w": 2.0, "l": 0.13, "ng": 1},
    "pole": {"file": "if_load", "instances": ["xpole"], "w": 17.0, "l": 17.0},
}

# Fingers in each drawn unit of gm and of the injectors; each switch is
# drawn in two halves
UNIT_FINGERS = {"gm": 4, "inject": 5}

# Injector slots, bottom row first, centred on the axis at one pitch: x and y
# are units of xinject_x and xinject_y and d a dummy tied to vdd. A device of
# 45 fingers has an odd number of units of any size, so no symmetry of two
# rows maps each device onto itself. Here both devices have five units in the
# bottom row and four in the top row, and in each row their positions from
# the axis add up to zero, so both share one centroid.
INJECT_ROWS = ["xyyxydxxyxy", "xyyxdyxxy"]

# Least switch finger width that leaves room for two drain heights
SWITCH_FINGER_MIN = 1.94

# Distance of the x and y trunks from the axis above the quad
TRUNK_X = 9.95

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")

# GDS layers of the kit
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
PIN_DATATYPE = 2
TOPMETAL1_PIN = (126, 2)


def check_sizes():
    """Stop unless the table equals the cell files and splits into units."""
    for role, size in SIZES.items():
        path = os.path.join(ROOT, "cells", size["file"] + ".spice")
        with open(path) as handle:
            text = handle.read()
        for instance in size["instances"]:
            line = re.search(rf"^{instance}\s.*$", text, re.MULTILINE)
            if line is None:
                sys.exit(f"layout: {instance} is missing from {path}")
            for key in ("w", "l", "ng"):
                if key not in size:
                    continue
                found = re.search(rf"\b{key}=([0-9.]+)u?\b", line.group(0))
                if found is None or abs(float(found.group(1)) - size[key]) > 1e-9:
                    sys.exit(f"layout: {instance} {key} differs from the table in layout/core.py")

    # Check that the fingers split into whole units
    for role, fingers in UNIT_FINGERS.items():
        if SIZES[role]["ng"] % fingers:
            sys.exit(f"layout: {role} has {SIZES[role]['ng']} fingers, no multiple of {fingers}")
    for member in ("x", "y"):
        placed = "".join(INJECT_ROWS).count(member) * UNIT_FINGERS["inject"]
        if placed != SIZES["inject"]["ng"]:
            sys.exit(f"layout: INJECT_ROWS place {placed} fingers of injector {member}, not {SIZES['inject']['ng']}")
    check_placement()
    print("layout: device sizes equal cells/*.spice")


def check_placement():
    """Stop unless the switches and transconductors split symmetrically."""
    switch, gm = SIZES["switch"], SIZES["gm"]
    if switch["ng"] % 2 or switch["ng"] < 16:
        sys.exit(f"layout: a switch of {switch['ng']} fingers does not split into two halves of 8 or more")
    if switch["w"] / switch["ng"] < SWITCH_FINGER_MIN:
        sys.exit(f"layout: switch fingers under {SWITCH_FINGER_MIN} um leave no room for two drain heights")
    if (gm["ng"] // UNIT_FINGERS["gm"]) % 2:
        sys.exit("layout: each transconductor needs an even number of units to mirror about the axis")


def number(value):
    """Format a size for a PCell parameter."""
    return f"{value:g}u"


class PCells:
    """Kit PCells, generated on first use and cached under build/pcells."""

    def __init__(self):
        self.folder = os.path.join(BUILD, "pcells")
        os.makedirs(self.folder, exist_ok=True)
        self.cells = {}
        self.generated = 0

    def get(self, kind, **parameters):
        """Return the cell of one PCell variant."""
        values = {key: (number(value) if isinstance(value, float) else value) for key, value in parameters.items()}
        key = json.dumps([kind, values], sort_keys=True)
        if key in self.cells:
            return self.cells[key]
        name = kind + "_" + re.sub(r"[^A-Za-z0-9]+", "_", "_".join(f"{k}{v}" for k, v in sorted(values.items())))
        path = os.path.join(self.folder, name + ".gds")
        stamp = path + ".key"

        # Generate a missing one in its own process, as the kit needs
        if not (os.path.exists(path) and os.path.exists(stamp) and open(stamp).read() == key):
            python = os.environ.get("PYTHON_EXE", "python3")
            script = os.path.join(ROOT, "layout", "pcells.py")
            subprocess.run([python, script, "|".join([name, kind, json.dumps(values), path])], check=True)
            with open(stamp, "w") as handle:
                handle.write(key)
            self.generated += 1

        # Read it without its text
        cell = gdstk.read_gds(path).top_level()[0]
        cell.remove(*cell.labels)
        self.cells[key] = cell
        return cell


class Drawing:
    """Top cell with helpers for wires and vias."""

    def __init__(self, pcells):
        self.cell = gdstk.Cell("core")
        self.pcells = pcells
        self.references = {}
        self.units = []

    def rect(self, layer, x0, y0, x1, y1):
        """Draw one rectangle."""
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))

    def metal(self, level, x0, y0, x1, y1):
        """Draw a metal rectangle by level."""
        self.rect(METAL[level], x0, y0, x1, y1)

    def hwire(self, level, x0, x1, y, width):
        """Draw a horizontal wire."""
        self.metal(level, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)

    def vwire(self, level, x, y0, y1, width):
        """Draw a vertical wire."""
        self.metal(level, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))

    def via(self, level, x, y):
        """Draw one via between Metal level and level + 1 with square pads."""
        half = 0.095
        self.rect(VIA[level], x - half, y - half, x + half, y + half)
        lower = 0.155 if level == 1 else 0.2
        self.metal(level, x - lower, y - lower, x + lower, y + lower)
        self.metal(level + 1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def stack(self, x, y, low, high):
        """Draw vias from Metal low up to Metal high."""
        for level in range(min(low, high), max(low, high)):
            self.via(level, x, y)

    def place(self, device, x, y, x_reflection=False):
        """Place a PCell with its origin at x, y."""
        self.cell.add(gdstk.Reference(device, (x, y), x_reflection=x_reflection))
        self.references[device.name] = device

    def record(self, group, member, cell, x, y, x_reflection=False, fingers=0):
        """Record a placed unit of a matched group with its centroid.

        A MOS unit's centroid and area are those of its channels, Activ under
        GatPoly in the PCell, and any other unit's are those of its bounding box.
        """
        if fingers:
            channels = gdstk.boolean(cell.get_polygons(layer=ACTIV[0], datatype=ACTIV[1]),
                                     cell.get_polygons(layer=GATPOLY[0], datatype=GATPOLY[1]), "and")
        else:
            (x0, y0), (x1, y1) = cell.bounding_box()
            channels = [gdstk.rectangle((x0, y0), (x1, y1))]
        area = sum(polygon.area() for polygon in channels)
        cx = sum(polygon.area() * centroid(polygon)[0] for polygon in channels) / area
        cy = sum(polygon.area() * centroid(polygon)[1] for polygon in channels) / area
        self.units.append({
            "group": group, "member": member, "cell": cell.name, "fingers": fingers,
            "x": x + cx, "y": y - cy if x_reflection else y + cy, "area": area,
        })

    def label(self, text, level, x, y, size=0.4):
        """Label a port on metal in the top cell."""
        layer = TOPMETAL1_PIN if level == "top" else (METAL[level][0], PIN_DATATYPE)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


def centroid(polygon):
    """Area centroid of a simple polygon."""
    points = polygon.points
    following = numpy.roll(points, -1, axis=0)
    cross = points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1]
    area = cross.sum() / 2
    x = ((points[:, 0] + following[:, 0]) * cross).sum() / (6 * area)
    y = ((points[:, 1] + following[:, 1]) * cross).sum() / (6 * area)
    return x, y


class Row:
    """A row of MOS units with vertical fingers drawn by the kit's PCell.

    Offsets are measured from the active edge away from the gate bar, so a
    flipped row has its gate bar below and an unflipped one above.
    """

    def __init__(self, drawing, units, base, finger_width, length, flip, group=None):
        # Each unit is (cell, x of its left active edge, fingers, tag); the
        # units of a named group are recorded, all but the dummies (tag vss
        # or vdd)
        self.drawing = drawing
        self.units = units
        self.base = base
        self.width = finger_width
        self.length = length
        self.pitch = length + 0.38
        self.flip = flip
        self.group = group

    def at(self, offset):
        """Turn an offset into y."""
        return self.base + self.width - offset if self.flip else self.base + offset

    def strip_x(self, unit, index):
        """Centre of source or drain strip index of a unit."""
        return unit[1] + index * self.pitch + 0.15

    def gate_x(self, unit, index):
        """Centre of gate index of a unit."""
        return unit[1] + 0.34 + index * self.pitch + self.length / 2

    def draw(self):
        """Place the units and draw their gate bars."""
        for unit in self.units:
            cell, left, fingers, tag = unit
            y = self.base + self.width if self.flip else self.base
            self.drawing.place(cell, left, y, x_reflection=self.flip)
            if self.group and tag not in ("vss", "vdd"):
                self.drawing.record(self.group, tag, cell, left, y, self.flip, fingers)
            self.gate_bar(unit)

    def gate_bar(self, unit):
        """Join a unit's gates with a contacted poly bar beyond the active."""
        cell, left, fingers, tag = unit
        first = self.gate_x(unit, 0)
        last = self.gate_x(unit, fingers - 1)
        x0 = min(first - self.length / 2, first - 0.15)
        x1 = max(last + self.length / 2, last + 0.15)
        edge = self.width + 0.18
        self.drawing.rect(GATPOLY, x0, self.at(edge), x1, self.at(edge + 0.36))
        for index in range(fingers):
            centre = self.gate_x(unit, index)
            self.drawing.rect(CONT, centre - 0.08, self.at(edge + 0.1), centre + 0.08, self.at(edge + 0.26))
        self.drawing.rect(METAL[1], first - 0.13, self.at(edge + 0.05), last + 0.13, self.at(edge + 0.31))

    def bar_y(self):
        """Height of the gate bar's metal."""
        return self.at(self.width + 0.36)

    def strap(self, units, kind, offset, extend=(0.0, 0.0), width=0.4):
        """Draw a Metal2 strap over the source or drain strips of units."""
        y = self.at(offset)
        xs = []
        for unit in units:
            start = 0 if kind == "source" else 1
            for index in range(start, unit[2] + 1, 2):
                x = self.strip_x(unit, index)
                xs.append(x)
                self.drawing.rect(METAL[1], x - 0.105, y - 0.145, x + 0.105, y + 0.145)
                self.drawing.rect(VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.drawing.hwire(2, min(xs) - 0.2 - extend[0], max(xs) + 0.2 + extend[1], y, width)
        return y

    def tie_dummy(self, unit, outward):
        """Put a one-finger dummy's gate, source and drain on one Metal1 net.

        The gate bar's metal is extended outward by outward um, signed.
        """
        x0 = self.strip_x(unit, 0) - 0.08
        x1 = self.strip_x(unit, 1) + 0.08
        low = self.at(-0.3)
        self.drawing.rect(METAL[1], x0, low, x1, self.at(0.0))
        self.drawing.rect(METAL[1], x0, low, x0 + 0.16, self.at(self.width + 0.49))
        bar0, bar1 = self.at(self.width + 0.23), self.at(self.width + 0.49)
        if outward < 0:
            self.drawing.rect(METAL[1], x0 + outward, bar0, x1, bar1)
        else:
            self.drawing.rect(METAL[1], x0, bar0, x1 + outward, bar1)


def gate_pair(drawing, lines, connections, stub_width=0.3):
    """Join gate bars or pads to a pair of horizontal lines.

    lines: segments (net, level, y, x0, x1), the near line on one metal and
    the far line on the other. connections: (net, x, y). A stub on the
    target line's metal runs from the bar to the line, so a stub to the far
    line crosses the near line on the other metal.
    """
    for net, level, y, x0, x1 in lines:
        drawing.hwire(level, x0, x1, y, 0.5)
    for net, x, start in connections:
        matches = [line for line in lines if line[0] == net and line[3] <= x <= line[4]]
        if not matches:
            sys.exit(f"layout: no line of {net} at x = {x:.2f}")
        _, level, y, _, _ = matches[0]
        drawing.stack(x, start, 1, level)
        drawing.vwire(level, x, start, y, stub_width)


def twisted_lines(first, second, near, far, x0, x1, twists):
    """Segments of a line pair that swap places at each twist.

    first starts on the near line. Each net keeps its metal and jogs at a
    twist, first on Metal3 and second on Metal2.
    """
    segments, jogs = [], []
    edges = [x0] + list(twists) + [x1]
    for index in range(len(edges) - 1):
        a, b = edges[index], edges[index + 1]
        first_y, second_y = (near, far) if index % 2 == 0 else (far, near)
        segments.append((first, 3, first_y, a - 0.25, b + 0.25))
        segments.append((second, 2, second_y, a - 0.25, b + 0.25))
    for x in twists:
        jogs.append((3, x, near, far))
        jogs.append((2, x, near, far))
    return segments, jogs


def draw_core(pcells):
    """Draw the core and return its cell."""
    d = Drawing(pcells)

    # Units and dimensions that follow from the sizes
    gm, switch, inject = SIZES["gm"], SIZES["switch"], SIZES["inject"]
    gm_finger = gm["w"] / gm["ng"]
    gm_pitch = gm["l"] + 0.38
    gm_fingers = UNIT_FINGERS["gm"]
    gm_units = gm["ng"] // gm_fingers
    gm_width = gm_fingers * gm_pitch + 0.3
    switch_finger = switch["w"] / switch["ng"]
    switch_pitch = switch["l"] + 0.38
    half_fingers = switch["ng"] // 2
    half_width = half_fingers * switch_pitch + 0.3
    inject_finger = inject["w"] / inject["ng"]
    inject_pitch = inject["l"] + 0.38
    inject_fingers = UNIT_FINGERS["inject"]
    inject_width = inject_fingers * inject_pitch + 0.3
    gm_cell = pcells.get("nmos", w=gm_finger * gm_fingers, l=gm["l"], ng=gm_fingers)
    gm_dummy = pcells.get("nmos", w=gm_finger, l=gm["l"], ng=1)
    half_cell = pcells.get("nmos", w=switch_finger * half_fingers, l=switch["l"], ng=half_fingers)
    switch_dummy = pcells.get("nmos", w=switch_finger, l=switch["l"], ng=1)
    inject_cell = pcells.get("pmos", w=inject_finger * inject_fingers, l=inject["l"], ng=inject_fingers)
    clamp = SIZES["clamp"]
    clamp_cell = pcells.get("nmos", w=clamp["w"], l=clamp["l"], ng=clamp["ng"])
    axis_gap, gap, dummy_gap = 3.0, 1.0, 0.6
    trunk_d = 1.2
    trunk_x = -TRUNK_X
    print("layout: PCells ready")

    # Quad columns, and the substrate ring wide enough for them
    columns = [
        -axis_gap / 2 - 2 * half_width - gap,
        -axis_gap / 2 - half_width,
        axis_gap / 2,
        axis_gap / 2 + half_width + gap,
    ]
    ring_half = max(26.0, round(columns[3] + half_width + 7.6, 1))

    # ---------------- bottom: transconductors over the vss bus ----------------
    # Units mirrored about the axis, p n p ... n | n ... n p, so that xgm_p and
    # xgm_n share their centroid
    bus_bottom, bus_top = 2.6, 4.4
    gm_y = 5.0
    units = []
    for position in range(gm_units):
        x = -axis_gap / 2 - (gm_units - position) * gm_width - (gm_units - 1 - position) * gap
        units.append((gm_cell, x, gm_fingers, "p" if position % 2 == 0 else "n"))
    for position in range(gm_units):
        mirror = units[gm_units - 1 - position]
        units.append((gm_cell, axis_gap / 2 + position * (gm_width + gap), gm_fingers, mirror[3]))
    dummy_width = gm_pitch + 0.3
    gm_dummies = [
        (gm_dummy, units[0][1] - dummy_gap - dummy_width, 1, "vss"),
        (gm_dummy, units[-1][1] + gm_width + dummy_gap, 1, "vss"),
    ]
    gm_row = Row(d, units + gm_dummies, gm_y, gm_finger, gm["l"], flip=False, group="transconductors")
    gm_row.draw()

    # Sources down to the bus on Metal1
    for unit in units:
        for index in range(0, gm_fingers + 1, 2):
            x = gm_row.strip_x(unit, index)
            d.rect(METAL[1], x - 0.08, bus_top - 0.1, x + 0.08, gm_y + 0.1)

    # Dummies: every terminal on the bus
    for unit in gm_dummies:
        x0 = gm_row.strip_x(unit, 0) - 0.08
        x1 = gm_row.strip_x(unit, 1) + 0.08
        d.rect(METAL[1], x0, bus_top - 0.1, x0 + 0.16, gm_y + gm_finger + 0.49)
        d.rect(METAL[1], x1 - 0.16, bus_top - 0.1, x1, gm_y + 0.1)
        d.rect(METAL[1], x0, gm_y + gm_finger + 0.23, x1, gm_y + gm_finger + 0.49)

    # Drain straps inside the active
    drain_strap = {}
    for unit in units:
        drain_strap[unit[1]] = gm_row.strap([unit], "drain", gm_finger / 2)

    # Gate lines on Metal3, g_p near left of the axis and far right of it, g_n
    # the other way round, with Metal2 stubs from the bars
    gate_near, gate_far = gm_y + gm_finger + 1.3, gm_y + gm_finger + 2.2
    couple = SIZES["couple"]
    couple_x = ring_half + 19.0
    feed_x = ring_half + 2.2
    tab_x = couple_x - couple["w"] / 2 - 0.6 - 0.45
    p_units = [u for u in units if u[3] == "p"]
    n_units = [u for u in units if u[3] == "n"]
    centre_x = {unit[1]: unit[1] + gm_width / 2 for unit in units}
    reach = max(abs(centre_x[u[1]]) for u in units) + 0.25
    cross = 0.9
    gate_line = {"g_p": lambda x: gate_near if x < 0 else gate_far, "g_n": lambda x: gate_far if x < 0 else gate_near}
    d.hwire(3, -tab_x, 0.0, gate_near, 0.5)
    d.vwire(3, 0.0, gate_near - 0.25, gate_far + 0.25, 0.5)
    d.hwire(3, 0.0, reach, gate_far, 0.5)
    d.hwire(3, -reach, -cross, gate_far, 0.5)
    d.hwire(3, cross, tab_x, gate_near, 0.5)

    # Cross g_n under g_p on Metal2
    middle = (gate_near + gate_far) / 2
    d.via(2, -cross, gate_far)
    d.vwire(2, -cross, middle, gate_far, 0.4)
    d.hwire(2, -cross - 0.2, cross + 0.2, middle, 0.4)
    d.vwire(2, cross, gate_near, middle, 0.4)
    d.via(2, cross, gate_near)
    for unit in units:
        x = centre_x[unit[1]]
        y = gate_line["g_" + unit[3]](x)
        d.via(1, x, gm_row.bar_y())
        d.vwire(2, x, gm_row.bar_y(), y, 0.3)
        d.via(2, x, y)

    # Drain lines on Metal3 with Metal4 stubs, twisted on the axis like the
    # gate lines: d_p near left of the axis and far right of it
    drain_near, drain_far = gate_far + 1.1, gate_far + 2.2
    drain_line = {"p": lambda x: drain_near if x < 0 else drain_far, "n": lambda x: drain_far if x < 0 else drain_near}
    d.hwire(3, min(u[1] for u in p_units), 0.0, drain_near, 0.6)
    d.vwire(3, 0.0, drain_near - 0.3, drain_far + 0.3, 0.6)
    d.hwire(3, 0.0, max(u[1] + gm_width for u in p_units), drain_far, 0.6)
    d.hwire(3, min(u[1] for u in n_units), -cross + 0.1, drain_far, 0.6)
    d.hwire(3, cross - 0.1, max(u[1] + gm_width for u in n_units), drain_near, 0.6)

    # Cross d_n under d_p on Metal2
    middle = (drain_near + drain_far) / 2
    d.via(2, -cross, drain_far)
    d.vwire(2, -cross, middle, drain_far, 0.4)
    d.hwire(2, -cross - 0.2, cross + 0.2, middle, 0.4)
    d.vwire(2, cross, drain_near, middle, 0.4)
    d.via(2, cross, drain_near)
    for unit in units:
        x = gm_row.strip_x(unit, gm_fingers - 1 if unit[1] < 0 else 1)
        y = drain_strap[unit[1]]
        target = drain_line[unit[3]](x)
        d.stack(x, y, 2, 4)
        d.vwire(4, x, y, target, 0.4)
        d.via(3, x, target)

    # ---------------- bottom corners: couplers and gate feeds ----------------
    couple_cell = pcells.get("cmim", w=couple["w"], l=couple["l"])
    feed = SIZES["feed"]
    feed_cell = pcells.get("rppd", w=feed["w"], l=feed["l"], b=0)
    couple_bottom = 3.5
    feed_bottom = drain_far + 1.5
    for side, net, rf in ((-1, "g_p", "rf_p"), (1, "g_n", "rf_n")):
        centre = side * couple_x
        d.place(couple_cell, centre - couple["w"] / 2, couple_bottom)

        # RF lead on TopMetal1 to the bottom edge
        d.rect(TOPMETAL1, centre - 1.0, 0.0, centre + 1.0, couple_bottom + 2.0)
        d.label(rf, "top", centre, 0.6)

        # Bottom plate tab on Metal5 to the gate line, near on either side
        level, line_y = 3, gate_near
        plate_edge = side * (couple_x - couple["w"] / 2 - 0.6)
        d.metal(5, plate_edge, line_y - 0.5, side * (tab_x - 0.4), line_y + 0.5)
        d.rect(VIA[4], side * tab_x - 0.095, line_y - 0.095, side * tab_x + 0.095, line_y + 0.095)
        d.metal(4, side * tab_x - 0.25, line_y - 0.25, side * tab_x + 0.25, line_y + 0.25)
        d.stack(side * tab_x, line_y, level, 4)

        # Gate feed: vb_rf below on Metal4, the gate line above
        fx = side * feed_x
        d.place(feed_cell, fx - feed["w"] / 2, feed_bottom)
        pad_bottom = feed_bottom - 0.28
        pad_top = feed_bottom + feed["l"] + 0.28
        d.stack(fx, pad_bottom, 1, 4)
        d.vwire(4, fx, pad_bottom, 1.5, 0.4)
        d.stack(fx, 1.5, 2, 4)
        offset = fx + side * 0.8
        d.via(1, fx, pad_top)
        d.hwire(2, fx, offset, pad_top, 0.4)
        d.stack(offset, pad_top, 2, level)
        d.vwire(level, offset, pad_top, line_y, 0.3)

    # vb_rf under the bus
    d.hwire(2, -feed_x - 0.2, feed_x + 0.2, 1.5, 0.5)
    d.label("vb_rf", 2, 0.0, 1.5)

    # ---------------- middle: the switching quad ----------------
    # Each switch in two halves placed point-symmetrically about the array
    # centre: top row px nx | py ny over bottom row ny py | nx px. Every switch
    # then has its centroid at the centre, d_p and d_n alternate along each
    # row, and each row holds both drains, x and y, on both halves.
    lo_far_bottom = drain_far + 2.4
    lo_near_bottom = lo_far_bottom + 0.9
    bottom_y = lo_near_bottom + 1.4
    top_y = bottom_y + switch_finger + 3.4

    # Drain, gate and source of each switch
    switches = {
        "px": ("x", "gate_p", "d_p"),
        "nx": ("x", "gate_n", "d_n"),
        "py": ("y", "gate_n", "d_p"),
        "ny": ("y", "gate_p", "d_n"),
    }
    top_order = ["px", "nx", "py", "ny"]
    orders = {"top": top_order, "bottom": top_order[::-1]}
    quad_dummy_width = switch_pitch + 0.3
    dummy_x = [columns[0] - dummy_gap - quad_dummy_width, columns[3] + half_width + dummy_gap]
    rows = {}
    for name, base, flip in (("bottom", bottom_y, True), ("top", top_y, False)):
        row_units = [(half_cell, columns[k], half_fingers, orders[name][k]) for k in range(4)]
        row_dummies = [(switch_dummy, x, 1, "vss") for x in dummy_x]
        row = Row(d, row_units + row_dummies, base, switch_finger, switch["l"], flip, group="quad")
        row.draw()
        rows[name] = (row, row_units, row_dummies)

    # Drain straps at the outer height, tapped onto Metal3 lines inside the
    # active. A row whose x units lie on the left, beside the x trunk, has a
    # straight line for each node. In the other row each node's line runs
    # back to its trunk at the inner height, and the two cross on the axis
    # with x under y on Metal2, so that the drawing stays a mirror image with
    # x and y swapped but for the crossing. The net on Metal2 there couples
    # more to the nearer LO line of the pair below, gate_p, and x takes that
    # share because the rest of the core already couples y more to gate_p
    # (doc/layout.md).
    quad_left = min(columns[0] - 0.2, trunk_x - 0.25)
    quad_right = max(columns[3] + half_width + 0.2, -trunk_x + 0.25)
    outer, inner = switch_finger - 0.3, switch_finger - 1.0
    edge, bend, rise = axis_gap / 2 - 0.2, 0.5, 1.2
    for name, (row, row_units, row_dummies) in rows.items():
        for unit in row_units:
            y = row.strap([unit], "drain", outer)
            for index in range(1, half_fingers + 1, 2):
                d.via(2, row.strip_x(unit, index), y)
        strap_y, return_y = row.at(outer), row.at(inner)
        if switches[row_units[0][3]][0] == "x":
            d.hwire(3, quad_left, -edge, strap_y, 0.4)
            d.hwire(3, edge, quad_right, strap_y, 0.4)
            d.via(3, trunk_x, strap_y)
            d.via(3, -trunk_x, strap_y)
            continue

        # y from the left half to the right trunk on Metal3
        d.hwire(3, quad_left, -bend + 0.2, strap_y, 0.4)
        d.vwire(3, -bend, strap_y, return_y, 0.4)
        d.hwire(3, -bend - 0.2, -trunk_x + 0.25, return_y, 0.4)
        d.via(3, -trunk_x, return_y)

        # x from the right half to the left trunk, under y on Metal2
        d.hwire(3, bend - 0.2, quad_right, strap_y, 0.4)
        d.via(2, bend, strap_y)
        d.vwire(2, bend, strap_y, return_y, 0.4)
        d.hwire(2, -rise - 0.2, bend + 0.2, return_y, 0.4)
        d.via(2, -rise, return_y)
        d.hwire(3, trunk_x - 0.25, -rise + 0.2, return_y, 0.4)
        d.via(3, trunk_x, return_y)
        trunk_bottom = min(strap_y, return_y) - 0.25

    # Source straps on the channel side, each stub the mirror image of its
    # partner's across the axis
    channel_low = bottom_y + switch_finger + 1.15
    channel_high = channel_low + 1.1
    source_line = {"d_p": lambda x: channel_low if x < 0 else channel_high,
                   "d_n": lambda x: channel_high if x < 0 else channel_low}
    for name, (row, row_units, row_dummies) in rows.items():
        for unit in row_units:
            y = row.strap([unit], "source", 0.3)
            net = switches[unit[3]][2]
            x = unit[1] + 1.2 if (name == "top") == (unit[1] < 0) else unit[1] + half_width - 1.2
            d.vwire(2, x, y, source_line[net](x), 0.3)
            d.via(2, x, source_line[net](x))

    # Channel lines on Metal3, d_p low left of the axis and high right of it,
    # d_n crossing under on Metal2, both fed at the low line by trunks from
    # the drain lines
    d.hwire(3, quad_left, 0.0, channel_low, 0.5)
    d.vwire(3, 0.0, channel_low - 0.25, channel_high + 0.25, 0.5)
    d.hwire(3, 0.0, quad_right, channel_high, 0.5)
    d.hwire(3, quad_left, -cross + 0.1, channel_high, 0.5)
    d.hwire(3, cross - 0.1, quad_right, channel_low, 0.5)
    middle = (channel_low + channel_high) / 2
    d.via(2, -cross, channel_high)
    d.vwire(2, -cross, middle, channel_high, 0.4)
    d.hwire(2, -cross - 0.2, cross + 0.2, middle, 0.4)
    d.vwire(2, cross, channel_low, middle, 0.4)
    d.via(2, cross, channel_low)
    for x in (-trunk_d, trunk_d):
        d.vwire(4, x, drain_near, channel_low, 0.5)
        d.via(3, x, drain_near)
        d.via(3, x, channel_low)

    # Quad dummies: every terminal on the substrate ring's sides
    for name, (row, row_units, row_dummies) in rows.items():
        row.tie_dummy(row_dummies[0], -(row_dummies[0][1] + ring_half - 0.5))
        row.tie_dummy(row_dummies[1], ring_half - 0.5 - (row_dummies[1][1] + quad_dummy_width))

    # LO pairs beyond each row, twisted in the gaps between the halves
    lo_side = ring_half - 3.0
    twist_x = axis_gap / 2 + half_width + gap / 2
    near_top = top_y + switch_finger + 1.3
    far_top = near_top + 0.9
    # The two pairs swap metals, so that each net has the same share of Metal2
    # beside the Metal2 drain straps
    for near, far, name, first, second in (
        (near_top, far_top, "top", "gate_p", "gate_n"),
        (lo_near_bottom, lo_far_bottom, "bottom", "gate_n", "gate_p"),
    ):
        row, row_units, _ = rows[name]
        segments, jogs = twisted_lines(first, second, near, far, -lo_side, lo_side, [-twist_x, twist_x])

        # gate_p reaches the left side and gate_n the right side
        trimmed = []
        for net, level, y, x0, x1 in segments:
            if net == "gate_p" and x1 > lo_side:
                x1 = quad_right
            if net == "gate_n" and x0 < -lo_side:
                x0 = quad_left
            trimmed.append((net, level, y, x0, x1))
        connections = []
        for unit in row_units:
            for index in (3, half_fingers - 4):
                connections.append((switches[unit[3]][1], row.gate_x(unit, index), row.bar_y()))
        gate_pair(d, trimmed, connections)
        for level, x, a, b in jogs:
            d.vwire(level, x, a, b, 0.5)
        for net, level, y, x0, x1 in trimmed:
            if net == "gate_p" and x0 < -lo_side:
                d.stack(-lo_side, y, level, 4)
            if net == "gate_n" and x1 > lo_side:
                d.stack(lo_side, y, level, 4)
    d.vwire(4, -lo_side, lo_far_bottom - 0.3, far_top + 0.3, 0.6)
    d.vwire(4, lo_side, lo_far_bottom - 0.3, far_top + 0.3, 0.6)
    d.label("gate_p", 4, -lo_side, (lo_far_bottom + far_top) / 2)
    d.label("gate_n", 4, lo_side, (lo_far_bottom + far_top) / 2)

    # Substrate ring around the NMOS regions, its bottom the wide vss bus
    ring_top = far_top + 1.8
    ring_width = 1.0
    width = 2 * ring_half
    d.place(pcells.get("ptap1", w=width, l=bus_top - bus_bottom), -ring_half, bus_bottom)
    side_height = round(ring_top - ring_width - bus_top, 2)
    d.place(pcells.get("ptap1", w=ring_width, l=side_height), -ring_half, bus_top)
    d.place(pcells.get("ptap1", w=ring_width, l=side_height), ring_half - ring_width, bus_top)
    d.place(pcells.get("ptap1", w=width, l=ring_width), -ring_half, bus_top + side_height)
    ring_top = bus_top + side_height + ring_width
    d.metal(1, -ring_half, bus_bottom, ring_half, bus_top)
    d.metal(1, -ring_half, ring_top - ring_width, ring_half, ring_top)
    d.metal(1, -ring_half, bus_bottom, -ring_half + ring_width, ring_top)
    d.metal(1, ring_half - ring_width, bus_bottom, ring_half, ring_top)
    d.metal(2, -ring_half, bus_bottom, ring_half, bus_top)
    for k in range(int(width // 3)):
        d.via(1, -ring_half + 1.5 + 3 * k, (bus_bottom + bus_top) / 2)
    d.label("vss", 1, 0.0, (bus_bottom + bus_top) / 2)
    print("layout: transconductors and quad drawn")

    # ---------------- top: limiters ----------------
    limit_y = ring_top + 1.5
    clamp_width = clamp["ng"] * (clamp["l"] + 0.38) + 0.3
    clamp_units = [(clamp_cell, -0.5 - clamp_width, 1, "x"), (clamp_cell, 0.5, 1, "y")]
    limiters = Row(d, clamp_units, limit_y, clamp["w"], clamp["l"], flip=True, group="limiters")
    limiters.draw()
    line_a = limit_y + clamp["w"] + 0.8
    line_b = line_a + 1.0

    # clamp_x: drain and gate on x, source on y; clamp_y mirrors it
    for unit, own, other in ((clamp_units[0], 1, 0), (clamp_units[1], 0, 1)):
        own_x = limiters.strip_x(unit, own)
        other_x = limiters.strip_x(unit, other)
        gate = limiters.gate_x(unit, 0)
        bar0, bar1 = limiters.at(clamp["w"] + 0.23), limiters.at(clamp["w"] + 0.49)
        d.rect(METAL[1], min(gate - 0.13, own_x - 0.08), bar0, max(gate + 0.13, own_x + 0.08), bar1)
        d.rect(METAL[1], own_x - 0.08, bar1, own_x + 0.08, limit_y + clamp["w"])
        own_line = line_a if unit[3] == "x" else line_b
        other_line = line_b if unit[3] == "x" else line_a
        d.rect(METAL[1], own_x - 0.08, limit_y + clamp["w"], own_x + 0.08, own_line)
        d.rect(METAL[1], other_x - 0.08, limit_y + clamp["w"], other_x + 0.08, other_line)
        d.stack(own_x, own_line, 1, 2 if own_line == line_a else 3)
        d.stack(other_x, other_line, 1, 2 if other_line == line_a else 3)

    # x on Metal2 and y on Metal3 across to their trunks
    d.hwire(2, trunk_x, limiters.strip_x(clamp_units[1], 1), line_a, 0.5)
    d.hwire(3, limiters.strip_x(clamp_units[0], 0), -trunk_x, line_b, 0.5)
    d.stack(trunk_x, line_a, 2, 4)
    d.via(3, -trunk_x, line_b)

    # ---------------- top: resistor bank ----------------
    # Each RL in two parallel halves of half its width, x y | y x about the
    # axis, so that both share their centroid. Beyond them on each side RC and
    # RB, mirrored, with a dummy strip between every two.
    bank_y = line_b + 2.6
    load, rb, rc = SIZES["load"], SIZES["rb"], SIZES["rc"]
    load_half = load["w"] / 2
    load_inner = 0.5 + load_half / 2
    load_outer = load_inner + load_half + 1.0
    load_halves = [(-load_outer, "x"), (-load_inner, "y"), (load_inner, "y"), (load_outer, "x")]
    dummy_load_x = load_outer + load_half / 2 + 1.5
    rc_x = dummy_load_x + 2.0
    dummy_rc_x = rc_x + 2.0
    rb_x = dummy_rc_x + 2.0
    dummy_rb_x = rb_x + 2.0
    bank = [
        (-dummy_load_x, pcells.get("rppd", w=1.0, l=load["l"], b=0), 1.0, load["l"]),
        (dummy_load_x, pcells.get("rppd", w=1.0, l=load["l"], b=0), 1.0, load["l"]),
        (-dummy_rc_x, pcells.get("rppd", w=1.0, l=rc["l"], b=0), 1.0, rc["l"]),
        (dummy_rc_x, pcells.get("rppd", w=1.0, l=rc["l"], b=0), 1.0, rc["l"]),
        (-dummy_rb_x, pcells.get("rppd", w=1.0, l=rb["l"], b=0), 1.0, rb["l"]),
        (dummy_rb_x, pcells.get("rppd", w=1.0, l=rb["l"], b=0), 1.0, rb["l"]),
    ]

    # Dummies: both ends and the body's metal to the ring on Metal1
    for x, cell, w, length in bank:
        d.place(cell, x - w / 2, bank_y)
        d.rect(METAL[1], x - 0.15, ring_top - 0.5, x + 0.15, bank_y + length + 0.43)
    load_cell = pcells.get("rppd", w=load_half, l=load["l"], b=0)
    for x, member in load_halves:
        d.place(load_cell, x - load_half / 2, bank_y)
        d.record("loads", member, load_cell, x - load_half / 2, bank_y)
    resistors = {}
    for side, suffix in ((-1, "x"), (1, "y")):
        for name, size, x in (("rc", rc, rc_x), ("rb", rb, rb_x)):
            resistor = pcells.get("rppd", w=size["w"], l=size["l"], b=0)
            d.place(resistor, side * x - size["w"] / 2, bank_y)
            resistors[(name, suffix)] = (side * x, bank_y - 0.28, bank_y + size["l"] + 0.28)

        # RB bottoms on v_inj
        rb_bottom = resistors[("rb", suffix)]
        d.via(1, rb_bottom[0], rb_bottom[1])
        d.vwire(2, rb_bottom[0], rb_bottom[1], bank_y - 1.6, 0.3)
        d.via(2, rb_bottom[0], bank_y - 1.6)
    d.hwire(3, -rb_x, rb_x, bank_y - 1.6, 0.5)
    d.label("v_inj", 3, 0.0, bank_y - 1.6)

    # x on Metal3 at the pads, from its trunk over the left RC to both x halves
    pad_y, y_line = bank_y - 0.28, bank_y - 0.9
    d.hwire(3, trunk_x - 0.25, load_outer + 0.2, pad_y, 0.4)
    d.via(3, trunk_x, pad_y)
    for x in (-rc_x, -load_outer, load_outer):
        d.stack(x, pad_y, 1, 3)

    # y on Metal2 below the pads, from both y halves and the right RC to its trunk
    d.hwire(2, -load_inner - 0.15, -trunk_x + 0.2, y_line, 0.4)
    for x in (-load_inner, load_inner, rc_x):
        d.via(1, x, pad_y)
        d.vwire(2, x, pad_y, y_line, 0.3)
    d.stack(-trunk_x, y_line, 2, 4)

    # ---------------- top: injectors in one NWell ----------------
    # Two rows of the slots in INJECT_ROWS, drains on the channel side, gates
    # outside; the ring leaves 2.25 um beside the longer row
    well_bottom = bank_y + rc["l"] + 2.0
    slot = inject_width + 0.8
    span = max(len(pattern) for pattern in INJECT_ROWS) * slot - 0.8
    inject_ring = round(span / 2 + 2.25, 2)
    tie = 1.0
    gate_far_low = well_bottom + 1.6
    gate_near_low = gate_far_low + 0.9
    row1_y = gate_near_low + 1.3
    inject_channel_low = row1_y + inject_finger + 1.1
    inject_channel_high = inject_channel_low + 1.1
    row2_y = inject_channel_high + 1.1
    gate_near_high = row2_y + inject_finger + 1.3
    gate_far_high = gate_near_high + 0.9
    well_top = gate_far_high + 1.6
    inject_rows = []
    for index, (base, flip) in enumerate(((row1_y, True), (row2_y, False))):
        pattern = INJECT_ROWS[index]
        row_units, row_dummies = [], []
        for k, letter in enumerate(pattern):
            left = round((k - (len(pattern) - 1) / 2) * slot - inject_width / 2, 3)
            if letter == "d":
                row_dummies.append((inject_cell, left, inject_fingers, "vdd"))
            else:
                row_units.append((inject_cell, left, inject_fingers, letter))
        row = Row(d, row_units + row_dummies, base, inject_finger, inject["l"], flip, group="injectors")
        row.draw()
        inject_rows.append((row, row_units))

        # Sources on vdd to the ring, drains into the channel
        half = -min(unit[1] for unit in row_units + row_dummies)
        reach = inject_ring + tie / 2 - half
        strap_offset = inject_finger - 0.5
        row.strap(row_units + row_dummies, "source", strap_offset, extend=(reach, reach))

        # Dummies: drains onto the source strap, the gate bar onto strip 0
        for unit in row_dummies:
            row.strap([unit], "drain", strap_offset)
            x0 = row.strip_x(unit, 0) - 0.08
            d.rect(METAL[1], x0, row.at(inject_finger - 0.3), x0 + 0.16, row.at(inject_finger + 0.49))
            d.rect(METAL[1], x0, row.at(inject_finger + 0.23), row.gate_x(unit, 0), row.at(inject_finger + 0.49))
        for unit in row_units:
            y = row.strap([unit], "drain", 0.5)
            target = inject_channel_low if unit[3] == "x" else inject_channel_high
            x = unit[1] + inject_width / 2 + (1.0 if index else -1.0)
            d.vwire(2, x, y, target, 0.3)
            d.via(2, x, target)
    d.hwire(3, -span / 2, span / 2, inject_channel_low, 0.5)
    d.hwire(3, -span / 2, span / 2, inject_channel_high, 0.5)
    d.via(3, trunk_x, inject_channel_low)
    d.via(3, -trunk_x, inject_channel_high)

    # Gate pairs: gate_x reaches the left side and gate_y the right side
    gate_side = inject_ring - 1.5
    for index, (near, far) in enumerate(((gate_near_low, gate_far_low), (gate_near_high, gate_far_high))):
        row, row_units = inject_rows[index]
        lines = [("gate_x", 3, near, -gate_side - 0.3, span / 2), ("gate_y", 2, far, -span / 2, gate_side + 0.3)]
        connections = [("gate_" + u[3], row.gate_x(u, inject_fingers // 2), row.bar_y()) for u in row_units]
        if index == 0:
            # The bank's RB and RC tops join the lower pair
            for key, net in ((("rb", "x"), "gate_x"), (("rc", "x"), "gate_y"), (("rb", "y"), "gate_y"), (("rc", "y"), "gate_x")):
                connections.append((net, resistors[key][0], resistors[key][2]))
        gate_pair(d, lines, connections)
        d.stack(-gate_side, near, 3, 4)
        d.stack(gate_side, far, 2, 4)
    d.vwire(4, -gate_side, gate_near_low - 0.3, gate_near_high + 0.3, 0.6)
    d.vwire(4, gate_side, gate_far_low - 0.3, gate_far_high + 0.3, 0.6)

    # NWell tie ring on vdd, with RL tops fed through Metal4
    d.place(pcells.get("ntap1", w=2 * inject_ring + 2 * tie, l=tie), -inject_ring - tie, well_bottom)
    d.place(pcells.get("ntap1", w=2 * inject_ring + 2 * tie, l=tie), -inject_ring - tie, well_top)
    inner_height = round(well_top - well_bottom - tie, 2)
    d.place(pcells.get("ntap1", w=tie, l=inner_height), -inject_ring - tie, well_bottom + tie)
    d.place(pcells.get("ntap1", w=tie, l=inner_height), inject_ring, well_bottom + tie)
    d.rect(NWELL, -inject_ring - tie - 0.24, well_bottom - 0.24, inject_ring + tie + 0.24, well_top + tie + 0.24)
    d.metal(1, -inject_ring - tie, well_bottom, inject_ring + tie, well_bottom + tie)
    d.metal(1, -inject_ring - tie, well_top, inject_ring + tie, well_top + tie)
    d.metal(1, -inject_ring - tie, well_bottom, -inject_ring, well_top + tie)
    d.metal(1, inject_ring, well_bottom, inject_ring + tie, well_top + tie)
    for row, row_units in inject_rows:
        y = row.at(inject_finger - 0.5)
        d.via(1, -inject_ring - tie / 2, y)
        d.via(1, inject_ring + tie / 2, y)
    for x, _ in load_halves:
        top = bank_y + load["l"] + 0.28
        d.stack(x, top, 1, 4)
        d.vwire(4, x, top, well_bottom + tie / 2, 0.5)
        d.stack(x, well_bottom + tie / 2, 1, 4)
    d.label("vdd", 1, 0.0, well_top + tie / 2)

    # ---------------- top: pole capacitor on the axis ----------------
    pole = SIZES["pole"]
    pole_bottom = well_top + tie + 3.0
    d.place(pcells.get("cmim", w=pole["w"], l=pole["l"]), -pole["w"] / 2, pole_bottom)
    centre = pole_bottom + pole["l"] / 2

    # Top plate to x through TopMetal1, TopVia1 and Metal5
    d.rect(TOPMETAL1, trunk_x - 1.0, centre - 1.2, -pole["w"] / 2 + 2.0, centre + 1.2)
    d.rect(TOPVIA1, trunk_x - 0.21, centre - 0.21, trunk_x + 0.21, centre + 0.21)
    d.metal(5, trunk_x - 0.35, centre - 0.35, trunk_x + 0.35, centre + 0.35)
    d.rect(VIA[4], trunk_x - 0.095, centre - 0.095, trunk_x + 0.095, centre + 0.095)

    # Bottom plate to y through a Metal5 tab
    d.metal(5, pole["w"] / 2, centre - 0.6, -trunk_x + 0.35, centre + 0.6)
    d.rect(VIA[4], -trunk_x - 0.095, centre - 0.095, -trunk_x + 0.095, centre + 0.095)

    # x and y trunks from the quad to the top edge
    top_edge = pole_bottom + pole["l"] + 3.0
    for side, net in ((-1, "x"), (1, "y")):
        d.vwire(4, side * -trunk_x, trunk_bottom, top_edge, 0.5)
        d.label(net, 4, side * -trunk_x, top_edge - 0.3)

    left = -couple_x - couple["w"] / 2 - 0.6
    print(f"layout: core drawn, {2 * abs(left):.1f} x {top_edge:.1f} um")
    return d.cell, (2 * abs(left), top_edge), d.units


# Matched groups and the order their members are printed in
GROUPS = {
    "quad": ["px", "py", "ny", "nx"],
    "transconductors": ["p", "n"],
    "injectors": ["x", "y"],
    "loads": ["x", "y"],
    "limiters": ["x", "y"],
}


def centroid_offsets(units):
    """Offset of each member's centroid from its group's, as (dx, dy) in um."""
    offsets = {}
    for group, members in GROUPS.items():
        chosen = [unit for unit in units if unit["group"] == group]
        if {unit["member"] for unit in chosen} != set(members):
            sys.exit(f"layout: the {group} group holds {sorted({unit['member'] for unit in chosen})}, not {members}")
        area = sum(unit["area"] for unit in chosen)
        centre = [sum(unit["area"] * unit[axis] for unit in chosen) / area for axis in ("x", "y")]
        offsets[group] = {}
        for member in members:
            own = [unit for unit in chosen if unit["member"] == member]
            own_area = sum(unit["area"] for unit in own)
            offsets[group][member] = [sum(unit["area"] * unit[axis] for unit in own) / own_area - centre[k]
                                      for k, axis in enumerate(("x", "y"))]
    return offsets


def main():
    check_sizes()
    pcells = PCells()
    cell, size, units = draw_core(pcells)
    print(f"layout: {pcells.generated} PCells generated, {len(pcells.cells)} in use")

    # Print the centroid offsets of the matched groups
    offsets = centroid_offsets(units)
    print("layout: centroid offsets from each group's centre, dx and dy in um")
    for group, members in offsets.items():
        text = "  ".join(f"{member} {round(dx, 4) + 0.0:+.4f} {round(dy, 4) + 0.0:+.4f}" for member, (dx, dy) in members.items())
        print(f"layout:   {group:16s} {text}")

    # Write the GDS with every PCell as a subcell
    library = gdstk.Library("core", unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.join(BUILD, "gds"), exist_ok=True)
    path = os.path.join(BUILD, "gds", "core.gds")
    library.write_gds(path)
    print(f"layout: wrote {os.path.relpath(path, ROOT)}, area {size[0] * size[1]:.0f} um2")

    # Write the units and offsets for the gradient netlist
    os.makedirs(os.path.join(BUILD, "layout"), exist_ok=True)
    path = os.path.join(BUILD, "layout", "units.json")
    with open(path, "w") as handle:
        json.dump({"generator": "layout/core.py", "units": units, "offsets": offsets}, handle, indent=1)
    print(f"layout: wrote {os.path.relpath(path, ROOT)}, {len(units)} units")


if __name__ == "__main__":
    main()
