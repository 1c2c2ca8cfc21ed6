"""Threshold gradient runs"""

# Splits every MOS instance of the merged core netlist into the units that
# layout/core.py placed, gives each unit a threshold shift from its position
# in a linear gradient, and runs the gain and feedthrough stimuli on the
# mixer with that core at tt. The shift is a DC source in series with the
# unit's gate, since the kit's MOS subcircuit fixes delvto at zero. An NMOS
# unit sees its gate lowered by the shift and a PMOS unit raised, so the
# magnitude of every threshold grows along the gradient.
#
# Run from the project's root after make layout:
#   python3 layout/gradient.py --name after
# It writes its netlists, decks and raw files under build/gradient/NAME and
# prints the IF DC offset and the LO lines of each case. --groups puts the
# gradient on some matched groups only, and --origin refers it to another
# group's centre, so that a group's own shift can be told from the shift it
# shares with its partner.

import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import raw, settling, spectrum  # noqa: E402

# Cell instance of each recorded group's members
DEVICES = {"quad": "xsw_{}", "transconductors": "xgm_{}", "injectors": "xinject_{}", "limiters": "xclamp_{}"}

# Gradient cases: volts per um in x and in y, 1 mV per 10 um
SLOPE = 1e-4
CASES = {"none": (0.0, 0.0), "x": (SLOPE, 0.0), "y": (0.0, SLOPE)}

# Benches whose stimulus is run, and the window each measures, as its post does
BENCHES = ["feedthrough", "gain"]
WINDOWS = {"feedthrough": (30e-9, 10e-9), "gain": (60e-9, 50e-9)}
LO = 2.4e9

# Typical corner as the sign-off run sets it
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
CORNER = [
    ".lib {kit}/models/cornerMOSlv.lib mos_tt",
    ".lib {kit}/models/cornerMOShv.lib mos_tt",
    ".lib {kit}/models/cornerRES.lib res_typ",
    ".lib {kit}/models/cornerCAP.lib cap_typ",
    ".lib {kit}/models/cornerHBT.lib hbt_typ",
    ".lib {kit}/models/cornerDIO.lib dio_tt",
    ".temp 27",
    ".param vdd=1.2",
]
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
SCHEMATICS = ["bias", "lo_buffer", "if_buffer", "mixer"]


def subcircuits(path):
    """Instances of each subcircuit in a netlist, as (name, nets, model, rest)."""
    cells, current = {}, None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].lower() == ".subckt":
                current = fields[1]
                cells[current] = {"ports": fields[2:], "instances": []}
            elif fields[0].lower() == ".ends":
                current = None
            elif current and fields[0][0] in "Xx":
                nets = [field for field in fields[1:] if "=" not in field]
                cells[current]["instances"].append((fields[0], nets[:-1], nets[-1], [f for f in fields[1:] if "=" in f]))
    return cells


def device_nets():
    """Gate, bulk, model and the two ends of every MOS device of the core, by instance name."""
    cells = {}
    for name in ("core", "rf_gm", "quad", "if_load"):
        cells.update(subcircuits(os.path.join(ROOT, "cells", name + ".spice")))
    devices = {}
    for block, nets, cell, _ in cells["core"]["instances"]:
        mapping = dict(zip(cells[cell]["ports"], nets))
        for name, terminals, model, _ in cells[cell]["instances"]:
            if not model.startswith("sg13_lv_"):
                continue
            drain, gate, source, bulk = [mapping.get(net, f"{block}_{net}") for net in terminals]
            devices[name] = (model, gate, bulk, tuple(sorted((drain, source))))
    return devices


def value(text):
    """Read a SPICE number with an SI suffix."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if match is None:
        sys.exit(f"gradient: cannot read the number {text}")
    return float(match.group(1)) * scale[match.group(2)]


def split_netlist(merged, units, slope_x, slope_y, output, groups=tuple(DEVICES), origin="quad"):
    """Write the core with one instance and one gate shift a unit.

    Only the units of groups see the gradient, which is referred to the
    centre of the group origin; the others are split with no shift.
    """
    devices = device_nets()
    by_key = {key: name for name, key in devices.items()}

    # Refer the gradient to the origin group's centre
    chosen = [unit for unit in units if unit["group"] == origin]
    if not chosen:
        sys.exit(f"gradient: no unit of the group {origin} in the units file")
    area = sum(unit["area"] for unit in chosen)
    x0 = sum(unit["area"] * unit["x"] for unit in chosen) / area
    y0 = sum(unit["area"] * unit["y"] for unit in chosen) / area
    placed = {}
    for unit in units:
        if unit["group"] in DEVICES:
            placed.setdefault(DEVICES[unit["group"]].format(unit["member"]), []).append(unit)

    # Replace each merged device by its units
    lines, found, shifts = [], set(), []
    with open(merged) as handle:
        for line in handle.read().splitlines():
            fields = line.split()
            if len(fields) < 6 or fields[0][0] not in "Xx" or not fields[5].startswith("sg13_lv_"):
                lines.append(line)
                continue
            name, drain, gate, source, bulk, model = fields[:6]
            parameters = dict(field.split("=", 1) for field in fields[6:])
            key = (model, gate, bulk, tuple(sorted((drain, source))))
            if key not in by_key:
                if {drain, gate, source, bulk} in ({"vss"}, {"vdd"}):
                    lines.append(line)
                    continue
                sys.exit(f"gradient: {name} ({drain} {gate} {source}) is no device of the core")
            device = by_key[key]
            found.add(device)
            fingers = int(value(parameters["ng"]))
            if sum(unit["fingers"] for unit in placed.get(device, [])) != fingers:
                sys.exit(f"gradient: the units of {device} do not add up to its {fingers} fingers")
            sign = -1.0 if model.endswith("nmos") else 1.0
            for index, unit in enumerate(placed[device]):
                share = unit["fingers"] / fingers
                shift = slope_x * (unit["x"] - x0) + slope_y * (unit["y"] - y0) if unit["group"] in groups else 0.0
                inner = f"{gate}_{device}_{index}"
                scaled = " ".join(
                    f"{k}={value(v) * share * (1e6 if k in ('w', 'pd', 'ps') else 1e12):.6g}{'u' if k in ('w', 'pd', 'ps') else 'p'}"
                    for k, v in parameters.items() if k in ("w", "ad", "as", "pd", "ps"))
                rest = " ".join(f"{k}={v}" for k, v in parameters.items() if k not in ("w", "ad", "as", "pd", "ps", "ng"))
                lines.append(f"{name}_{index} {drain} {inner} {source} {bulk} {model} ng={unit['fingers']} {scaled} {rest}")
                lines.append(f"vshift_{device}_{index} {inner} {gate} dc {sign * shift:.6e}")
                shifts.append((device, unit["x"], unit["y"], shift))
    missing = set(devices) - found
    if missing:
        sys.exit(f"gradient: {', '.join(sorted(missing))} not found in {merged}")
    with open(output, "w") as handle:
        handle.write(f"* Core with a threshold gradient of {slope_x * 1e4:g} mV per 10 um in x and {slope_y * 1e4:g} in y"
                     f" on {', '.join(groups)} from the centre of {origin}, written by layout/gradient.py\n")
        handle.write("\n".join(lines) + "\n")
    return shifts


def write_deck(folder, bench, core):
    """Write a bench's deck with the schematic blocks and the given core."""
    with open(os.path.join(ROOT, "benches", bench + ".sp")) as handle:
        body = [line for line in handle.read().splitlines() if not line.lower().startswith(".include")]
    head = [body[0]] + [line.format(kit=KIT) for line in CORNER]
    head += [f".include {os.path.join(ROOT, 'cells', name + '.spice')}" for name in SCHEMATICS]
    head += [f".include {core}"]
    with open(os.path.join(folder, bench + ".sp"), "w") as handle:
        handle.write("\n".join(head + body[1:]) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
        handle.write("".join(f"osdi {KIT}/osdi/{name}\n" for name in OSDI))


def simulate(folder, bench):
    """Run one deck in its folder and return the path of its raw file."""
    result = subprocess.run(["ngspice", "-b", bench + ".sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, bench + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    path = os.path.join(folder, bench + ".raw")
    if result.returncode != 0 or not os.path.exists(path):
        sys.exit(f"gradient: ngspice failed on {folder}/{bench}.sp, see {bench}.log")
    return path


def measure(path, bench):
    """IF DC offset, x-y offset and the LO and 2 f_LO lines of one run."""
    start, window = WINDOWS[bench]
    plot = raw.read_last_plot(path)
    time = plot["time"]
    figures = {}
    for name, (positive, negative) in (("if", ("if_p", "if_n")), ("xy", ("xdut.x", "xdut.y"))):
        values = plot[positive] - plot[negative]
        _, means = settling.window_means(time, values, start, start + window, window)
        lo, twice = spectrum.lines(time, values, start, window, [LO, 2 * LO])
        figures[f"{name}_offset_mv"] = 1e3 * float(means[0])
        figures[f"{name}_lo_uv"] = 1e6 * float(lo)
        figures[f"{name}_2lo_uv"] = 1e6 * float(twice)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--name", required=True, help="folder under build/gradient for this layout")
    parser.add_argument("--units", default=os.path.join(ROOT, "build", "layout", "units.json"))
    parser.add_argument("--merged", default=os.path.join(ROOT, "build", "layout", "core_merged.spice"))
    parser.add_argument("--cases", default=",".join(CASES), help="gradient cases to run, of " + ", ".join(CASES))
    parser.add_argument("--benches", default=",".join(BENCHES), help="bench stimuli to run, of " + ", ".join(BENCHES))
    parser.add_argument("--groups", default=",".join(DEVICES), help="groups that see the gradient, of " + ", ".join(DEVICES))
    parser.add_argument("--origin", default="quad", help="group whose centre the gradient is referred to")
    arguments = parser.parse_args()

    # Check the chosen cases, benches and groups
    cases = arguments.cases.split(",")
    benches = arguments.benches.split(",")
    groups = arguments.groups.split(",")
    for chosen, known, kind in ((cases, CASES, "case"), (benches, BENCHES, "bench"), (groups, DEVICES, "group")):
        unknown = [name for name in chosen if name not in known]
        if unknown or not chosen:
            sys.exit(f"gradient: unknown {kind} {', '.join(unknown)}; known are {', '.join(known)}")
    with open(arguments.units) as handle:
        units = json.load(handle)["units"]
    base = os.path.join(ROOT, "build", "gradient", arguments.name)

    # Write the netlists and decks of every case
    print(f"gradient: {arguments.name}, gradient on {', '.join(groups)} from the centre of {arguments.origin}")
    jobs = []
    for case in cases:
        slope_x, slope_y = CASES[case]
        folder = os.path.join(base, case)
        os.makedirs(folder, exist_ok=True)
        core = os.path.join(folder, "core.spice")
        shifts = split_netlist(arguments.merged, units, slope_x, slope_y, core, groups, arguments.origin)
        largest = max(abs(shift) for *_, shift in shifts)
        print(f"gradient: {case}: {len(shifts)} units, largest shift {1e3 * largest:.2f} mV, wrote {os.path.relpath(core, ROOT)}")
        for bench in benches:
            write_deck(folder, bench, core)
            jobs.append((case, bench, folder))

    # Run two decks at a time
    print(f"gradient: running {len(jobs)} decks at tt, two at a time")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        paths = list(pool.map(lambda job: simulate(job[2], job[1]), jobs))

    # Print the figures of each case
    windows = ", ".join(f"{bench} {start * 1e9:g} to {(start + window) * 1e9:g} ns" for bench, (start, window) in WINDOWS.items())
    print(f"gradient: {arguments.name}, tt, windows {windows}")
    print(f"{'case':6s} {'bench':12s} {'if_offset_mv':>13s} {'xy_offset_mv':>13s} {'if_lo_uv':>10s} {'if_2lo_uv':>10s} {'xy_lo_uv':>10s} {'xy_2lo_uv':>10s}")
    for (case, bench, folder), path in zip(jobs, paths):
        figures = measure(path, bench)
        print(f"{case:6s} {bench:12s} {figures['if_offset_mv']:13.4f} {figures['xy_offset_mv']:13.4f} "
              f"{figures['if_lo_uv']:10.3f} {figures['if_2lo_uv']:10.3f} {figures['xy_lo_uv']:10.3f} {figures['xy_2lo_uv']:10.3f}")


if __name__ == "__main__":
    main()
