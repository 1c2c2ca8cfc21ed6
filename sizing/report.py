"""First-cut sizing points"""

# Prints the first-cut device points of the mixer at tt, 1.2 V from the gm/ID
# tables. Each point names the VDS table it reads, since the tables hold
# |VDS| = 0.3 V and 0.6 V only.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import lookup  # noqa: E402

NMOS = "lv_nmos"
PMOS = "lv_pmos"

# Transconductor at VDS about 0.4 V, read from the 0.3 V table
TRANSCONDUCTOR = {"current": 0.75e-3, "gm_id": 6.0, "lengths": [0.13, 0.18], "vds": 0.3}

# Quad switch at full current with VOV about 0.07 V, then at half current
SWITCH = {"current": 0.75e-3, "vov": 0.07, "length": 0.13, "vds": 0.3}

# Injector at VSD 0.24 V, read from the 0.3 V table
INJECTOR = {"current": 0.19e-3, "gm_id": 15.0, "lengths": [0.5, 0.75, 1.0], "vds": 0.3}

# Source follower with its drain at the supply, read from the 0.6 V table
FOLLOWER = {"current": 0.5e-3, "gm_id": 10.0, "length": 0.13, "vds": 0.6}

# Diode-connected mirror with VDS = VGS, read from the 0.6 V table
MIRROR = {"current": 50e-6, "gm_id": 8.0, "length": 0.5, "vds": 0.6}

HEADINGS = ["point", "device", "L um", "VDS", "ID mA", "gm/ID", "W um", "VGS",
            "VOV", "VDSAT", "gm mS", "gm/gds", "ft GHz"]
FORMATS = ["{:<22}", "{:<7}", "{:>5}", "{:>4}", "{:>6.3f}", "{:>5.1f}", "{:>6.2f}",
           "{:>5.3f}", "{:>6.3f}", "{:>5.3f}", "{:>6.2f}", "{:>6.1f}", "{:>6.2f}"]


def row(label, device, length, vds, current, width, values):
    """Format one point from its table columns"""
    gm = current * values["gm_id"]
    return [label, device, f"{length:g}", f"{vds:g}", current * 1e3, values["gm_id"],
            width, values["vgs"], values["vgs"] - values["vth"], values["vdsat"],
            gm * 1e3, values["gm_gds"], values["ft_hz"] / 1e9]


def at_gm_id(label, device, length, vds, current, gm_id):
    """Size one device for a current at one gm/ID"""
    values = lookup.point(device, length, gm_id, vds)
    width = lookup.width_for(device, length, gm_id, current, vds)
    return row(label, device, length, vds, current, width, values)


def points():
    """Compute every first-cut point"""
    rows = []

    # Size the RF transconductor
    for length in TRANSCONDUCTOR["lengths"]:
        rows.append(at_gm_id("RF transconductor", NMOS, length, TRANSCONDUCTOR["vds"],
                             TRANSCONDUCTOR["current"], TRANSCONDUCTOR["gm_id"]))

    # Size the quad switch at full current, then keep its width at half current
    length, vds = SWITCH["length"], SWITCH["vds"]
    gm_id = lookup.gm_id_for_vov(NMOS, length, SWITCH["vov"], vds)
    width = lookup.width_for(NMOS, length, gm_id, SWITCH["current"], vds)
    full = lookup.point(NMOS, length, gm_id, vds)
    rows.append(row("quad switch, full", NMOS, length, vds, SWITCH["current"], width, full))
    half_current = SWITCH["current"] / 2
    half = lookup.point_for_density(NMOS, length, half_current / width, vds)
    rows.append(row("quad switch, half", NMOS, length, vds, half_current, width, half))

    # Size the injector
    for length in INJECTOR["lengths"]:
        rows.append(at_gm_id("injector", PMOS, length, INJECTOR["vds"],
                             INJECTOR["current"], INJECTOR["gm_id"]))

    # Size the follower and the mirror
    rows.append(at_gm_id("source follower", NMOS, FOLLOWER["length"], FOLLOWER["vds"],
                         FOLLOWER["current"], FOLLOWER["gm_id"]))
    rows.append(at_gm_id("bias mirror", NMOS, MIRROR["length"], MIRROR["vds"],
                         MIRROR["current"], MIRROR["gm_id"]))
    return rows


# Devices as drawn in cells/, with the currents of the tt operating point
DESIGN = [
    ("transconductor", NMOS, 0.13, 0.3, 0.745e-3, 24.0),
    ("quad switch, full", NMOS, 0.13, 0.3, 0.75e-3, 60.0),
    ("quad switch, half", NMOS, 0.13, 0.3, 0.375e-3, 60.0),
    ("injector", PMOS, 0.5, 0.3, 0.242e-3, 225.0),
    ("source follower", NMOS, 0.13, 0.6, 0.425e-3, 27.0),
    ("follower sink", NMOS, 0.13, 0.3, 0.425e-3, 60.0),
    ("Widlar reference", NMOS, 1.0, 0.6, 50e-6, 2.0),
]


def design_points():
    """Read the drawn devices back from the tables at their current density"""
    rows = []
    for label, device, length, vds, current, width in DESIGN:
        values = lookup.point_for_density(device, length, current / width, vds)
        rows.append(row(label, device, length, vds, current, width, values))
    return rows


def format_table(rows):
    """Align the headings over the formatted fields"""
    cells = [[fmt.format(field) for fmt, field in zip(FORMATS, fields)] for fields in rows]
    widths = [max([len(heading)] + [len(line[index]) for line in cells])
              for index, heading in enumerate(HEADINGS)]
    left = [fmt.startswith("{:<") for fmt in FORMATS]
    lines = []
    for line in [HEADINGS] + cells:
        lines.append("  ".join(text.ljust(width) if flush else text.rjust(width)
                               for text, width, flush in zip(line, widths, left)).rstrip())
    return "\n".join(lines)


def main():
    # Load both tables
    for device in (NMOS, PMOS):
        table = lookup.load(device)
        path = lookup.table_path(device).relative_to(ROOT)
        print(f"report: read {path} with {len(table['vgs'])} rows")

    # Compute and print the points
    print("report: computing first-cut points at tt, 27 C, VSB = 0")
    rows = points()
    print()
    print(format_table(rows))
    print()
    print("VDS is the table read, |VDS| for the PMOS. W holds for 2 um fingers. ft leaves out "
          "the fixed gate fringe per instance (0.8 fF NMOS, 0.4 fF PMOS).")
    print(f"report: {len(rows)} points done")

    # Compare the drawn devices
    print("report: reading the drawn devices back at their current density")
    drawn = design_points()
    print()
    print(format_table(drawn))
    print()
    print("The transconductor is drawn with 1 um fingers and the follower with 3 um fingers, "
          "so their rows are approximate.")
    print(f"report: {len(drawn)} drawn devices done")


if __name__ == "__main__":
    main()
