"""P1dB on a bracketing staircase"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "post"))
import common  # noqa: E402
from measure import figures, raw  # noqa: E402

# Reference level, the coarse staircase and the step of the fine one
# The coarse levels span the old 1 dB sweep from -18 to -3 dBm in 3 dB steps.
# A second run fills the bracketing pair in the specification's 1 dB steps,
# so the point is always interpolated between two levels 1 dB apart.
REFERENCE = -30
COARSE = [-18, -15, -12, -9, -6, -3]
FINE_STEP = 1
RF = 2.42e9

# Timing of a staircase
# The first level holds from the operating point until its window at 60 ns
# ends, as in the gain bench. Each later level ramps in 1 ns and waits 4 ns
# before its window.
FIRST_WINDOW = 60e-9
LEVEL_TIME = 55e-9
RAMP = 1e-9


class Plan:
    """What a bench compresses: its deck's head and its output channels."""

    def __init__(self, header, channels, saves):
        self.header = header
        self.channels = channels
        self.saves = saves


def label(channel):
    """Prefix of a channel's progress lines, empty for a single output."""
    return f"channel {channel}: " if channel else ""


def suffix(channel):
    """Part of a channel's figure names, empty for a single output."""
    return f"_{channel}" if channel else ""


def windows(count):
    """Window starts of a staircase of count levels."""
    first_end = FIRST_WINDOW + common.WINDOW
    return [FIRST_WINDOW] + [first_end + LEVEL_TIME * index + LEVEL_TIME - common.WINDOW for index in range(count - 1)]


def envelope(levels):
    """pwl points of each side's half amplitude for a staircase of levels."""
    points = []
    change = FIRST_WINDOW + common.WINDOW
    for index, level in enumerate(levels):
        half = figures.available_to_open_circuit(level) / 2
        if index == 0:
            points.append((0.0, half))
        else:
            points.append((change + RAMP, half))
            change += LEVEL_TIME
        points.append((change, half))

    # Repeat the last level at 1 us, since pwl carries its last slope onward
    points.append((1e-6, points[-1][1]))
    return ", ".join(f"{time:.6g}, {value:.7g}" for time, value in points)


def staircase(run, plan, name, levels):
    """Run one staircase of levels and return each channel's gains and the v_locm drifts."""
    stop = windows(len(levels))[-1] + common.WINDOW
    deck = f"""p1db: staircase of {', '.join(str(level) for level in levels)} dBm at 2.42 GHz
{plan.header}
* RF at 2.42 GHz whose level steps once a window
brf_p rf_source_p 0 v = pwl(time, {envelope(levels)}) * sin(2 * pi * 2.42e9 * time)
erf_n rf_source_n 0 rf_source_p 0 -1
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50

.option method=gear reltol=1e-4
.control
set filetype=binary
save {plan.saves}
tran 5p {stop:.6g} 0 5p
write {name}.raw {plan.saves}
.endc
.end
"""
    print(f"running the staircase {', '.join(str(level) for level in levels)} dBm", flush=True)
    run.ngspice(f"{name}.sp", deck)
    try:
        plot = raw.read_last_plot(run.path(f"{name}.raw"))
    except raw.RawFileError as error:
        sys.exit(str(error))

    # Check each window's stimulus, then take its gains and the v_locm drift across it
    source = common.differential(plot, "rf_source_p", "rf_source_n")
    outputs = {channel: common.differential(plot, positive, negative) for channel, positive, negative in plan.channels}
    gains = {channel: [] for channel in outputs}
    drifts = []
    locm = plot["xdut.v_locm"]
    for level, start in zip(levels, windows(len(levels))):
        power = figures.open_circuit_to_available_dbm(common.line(plot, source, start, RF))
        if abs(power - level) > 0.05:
            sys.exit(f"the window from {1e9 * start:.0f} ns holds {power:.2f} dBm, {level} dBm intended")
        for channel, output in outputs.items():
            gains[channel].append(common.gain_db(common.line(plot, output, start, common.IF_FREQUENCY), level))
        drifts.append(1e3 * (common.mean(plot, locm, start + 40e-9, 10e-9) - common.mean(plot, locm, start, 10e-9)))
    return gains, drifts


def measure(run, plan):
    """Run the coarse staircase, fill each channel's bracketing pair and print the worse P1dB."""

    # Run the reference and the coarse staircase
    gains, drifts = staircase(run, plan, "p1db_coarse", [REFERENCE] + COARSE)
    references, measured = {}, {}
    for channel in gains:
        references[channel] = gains[channel][0]
        measured[channel] = dict(zip(COARSE, gains[channel][1:]))
        for level in COARSE:
            compression = references[channel] - measured[channel][level]
            print(f"{label(channel)}level {level} dBm gives {measured[channel][level]:.3f} dB, {compression:.3f} dB compressed")
        common.report(f"gain_reference{suffix(channel)}_db", references[channel], 3)

    # Find each channel's first coarse level compressed by 1 dB
    fine = set()
    spacing = COARSE[1] - COARSE[0]
    for channel in gains:
        compressed = [level for level in COARSE if references[channel] - measured[channel][level] >= 1.0]
        if not compressed:
            sys.exit(f"{label(channel)}no P1dB: no level up to {COARSE[-1]} dBm is 1 dB compressed")
        if compressed[0] == COARSE[0]:
            first = references[channel] - measured[channel][COARSE[0]]
            sys.exit(f"{label(channel)}no P1dB: the first level {COARSE[0]} dBm is already {first:.3f} dB compressed")
        above = compressed[0]
        fine.update(range(above - spacing + FINE_STEP, above, FINE_STEP))

    # Fill the bracketing pairs in 1 dB steps
    # Channels whose first compressed level is the same share one pair, so a
    # matched I and Q add no level.
    fine = sorted(fine)
    fine_gains, fine_drifts = staircase(run, plan, "p1db_fine", fine)
    for channel in gains:
        for level, gain in zip(fine, fine_gains[channel]):
            measured[channel][level] = gain
            print(f"{label(channel)}level {level} dBm gives {gain:.3f} dB, {references[channel] - gain:.3f} dB compressed")

    # Interpolate each channel between its bracketing steps
    common.report("levels_run", len(COARSE) + len(fine), 0)
    common.report("v_locm_drift_mv", max(drifts + fine_drifts, key=abs), 3)
    points = []
    for channel in gains:
        levels = sorted(measured[channel])
        try:
            point = figures.p1db_dbm(levels, [measured[channel][level] for level in levels], references[channel])
        except ValueError as error:
            sys.exit(f"{label(channel)}no P1dB: {error}")
        if len(gains) > 1:
            common.report(f"p1db{suffix(channel)}_dbm", point, 3)
        points.append(point)

    # Take the worse channel
    common.report("p1db_dbm", min(points), 3)
