"""Feedthrough figures over shorter windows"""

import argparse
import glob
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import common  # noqa: E402

# Reference window and the shorter ones tried, start and length in ns
# Every length holds whole LO periods, 24 to the 10 ns.
REFERENCE = (60, 50)
CANDIDATES = [(60, 20), (60, 10), (50, 20), (50, 10), (40, 20), (40, 10), (30, 20), (30, 10), (20, 20), (20, 10), (10, 10)]

# Largest moves that leave the figures unmoved
LINE_TOLERANCE_DB = 0.5
OFFSET_TOLERANCE_MV = 0.1

# Output pairs of each version
CHANNELS = {
    "mixer": [("", "if_p", "if_n"), ("xy", "xdut.x", "xdut.y")],
    "quadrature": [("i", "if_i_p", "if_i_n"), ("q", "if_q_p", "if_q_n")],
}


def figures(plot, pairs, start, window):
    """Worse LO line in dBc and each pair's mean in mV over one window."""
    lines, offsets = [], {}
    for name, positive, negative in pairs:
        values = common.differential(plot, positive, negative)
        if name != "xy":
            lines.append(common.line(plot, values, start, 2.4e9, window))
        offsets[name or "if"] = 1e3 * common.mean(plot, values, start, window)
    return 20 * math.log10(max(lines) / common.LO_DRIVE), offsets


def printed(folder):
    """Figures that each seed's post script printed, by seed."""
    seeds = {}
    for path in glob.glob(os.path.join(folder, "spec", "feedthrough", "*", "post.log")):
        with open(path) as stream:
            values = dict(re.findall(r"^(\w+) = (\S+)$", stream.read(), re.M))
        seeds[os.path.basename(os.path.dirname(path))] = {name: float(value) for name, value in values.items()}
    if not seeds:
        sys.exit(f"no seed's post.log under {folder}")
    return seeds


def compare(old_folder, new_folder):
    """Print each seed's figures of two runs side by side and the largest moves."""
    old, new = printed(old_folder), printed(new_folder)
    if sorted(old) != sorted(new):
        sys.exit(f"the runs hold different seeds: {len(old)} and {len(new)}")
    offsets = [name for name in old[next(iter(old))] if re.fullmatch(r"\w*offset(_[iq])?_mv", name)]
    print(f"seed lo_if_dbc old new, then {', '.join(offsets)} old new")
    worst_line, worst_offset = 0.0, 0.0
    for seed in sorted(old, key=lambda name: int(name.rsplit("_", 1)[1])):
        line_move = abs(new[seed]["lo_if_dbc"] - old[seed]["lo_if_dbc"])
        worst_line = max(worst_line, line_move)
        fields = [f"{old[seed]['lo_if_dbc']:.3f} {new[seed]['lo_if_dbc']:.3f}"]
        for name in offsets:
            worst_offset = max(worst_offset, abs(new[seed][name] - old[seed][name]))
            fields.append(f"{old[seed][name]:.3f} {new[seed][name]:.3f}")
        print(f"{seed} " + ", ".join(fields))
    worst_old = max(old, key=lambda seed: old[seed]["lo_if_dbc"])
    worst_new = max(new, key=lambda seed: new[seed]["lo_if_dbc"])
    print(f"worst seed: {worst_old} at {old[worst_old]['lo_if_dbc']:.3f} dBc before, {worst_new} at {new[worst_new]['lo_if_dbc']:.3f} dBc after")
    verdict = "unmoved" if worst_line <= LINE_TOLERANCE_DB and worst_offset <= OFFSET_TOLERANCE_MV else "moved"
    print(f"largest moves: lo_if_dbc {worst_line:.3f} dB, offsets {worst_offset:.4f} mV, {verdict}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("version", choices=sorted(CHANNELS))
    parser.add_argument("folder", help="a signoff sim output folder of the feedthrough bench")
    parser.add_argument("--against", help="a second run's folder whose printed figures to compare, seed by seed")
    arguments = parser.parse_args()
    if arguments.against:
        compare(arguments.folder, arguments.against)
        return

    # Find every seed's record
    paths = sorted(glob.glob(os.path.join(arguments.folder, "**", "feedthrough.raw"), recursive=True))
    if not paths:
        sys.exit(f"no feedthrough.raw under {arguments.folder}")
    print(f"reading {len(paths)} records under {arguments.folder}")
    pairs = CHANNELS[arguments.version]

    # Compare each shorter window with the reference on every seed
    worst = {candidate: (0.0, 0.0, "") for candidate in CANDIDATES}
    for path in paths:
        plot = common.raw.read_last_plot(path)
        seed = os.path.relpath(os.path.dirname(path), arguments.folder)
        line, offsets = figures(plot, pairs, REFERENCE[0] * 1e-9, REFERENCE[1] * 1e-9)
        print(f"{seed}: {line:.3f} dBc, " + ", ".join(f"{name} {value:.4f} mV" for name, value in offsets.items()))
        for candidate in CANDIDATES:
            other_line, other_offsets = figures(plot, pairs, candidate[0] * 1e-9, candidate[1] * 1e-9)
            line_move = abs(other_line - line)
            offset_move = max(abs(other_offsets[name] - offsets[name]) for name in offsets)
            old_line, old_offset, where = worst[candidate]
            worst[candidate] = (max(old_line, line_move), max(old_offset, offset_move), where if offset_move <= old_offset else seed)

    # Print each window's largest moves, shortest run first
    print("start_ns window_ns stop_ns line_move_db offset_move_mv verdict")
    for candidate in sorted(CANDIDATES, key=lambda pair: (sum(pair), pair[0])):
        line_move, offset_move, where = worst[candidate]
        verdict = "unmoved" if line_move <= LINE_TOLERANCE_DB and offset_move <= OFFSET_TOLERANCE_MV else "moved"
        print(f"{candidate[0]} {candidate[1]} {sum(candidate)} {line_move:.3f} {offset_move:.4f} {verdict} (largest offset move in {where})")


if __name__ == "__main__":
    main()
