"""Two-tone intercept on stepped levels"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "post"))
import common  # noqa: E402
from measure import figures, raw  # noqa: E402

# Tones, the level step between a pair and the least margin over the leak
LOW_TONE, HIGH_TONE = 2.44e9, 2.46e9
STEP_DB = 5
LEAST_MARGIN_DB = 20

# Timing of a run after the settling stretch
# The second tone joins one window after the first window starts, and the
# levels rise one step later still. Each change waits a quarter of a window
# before the next window starts.
CHANGE_WAIT = 25e-9


class Plan:
    """What a bench measures: its levels, its settling stretch and its channels."""

    def __init__(self, first_level, least_level, settle, channels, saves):
        self.first_level = first_level
        self.least_level = least_level
        self.settle = settle
        self.channels = channels
        self.saves = saves

    def windows(self, rises):
        """Window starts of the single tone, the pair at the lower level and, if rises, the upper level."""
        single = self.settle
        joined = single + common.WINDOW
        lower = joined + CHANGE_WAIT
        starts = {"single": single, "lower": lower}
        if rises:
            starts["upper"] = lower + common.WINDOW + CHANGE_WAIT
        return starts

    def stop(self, rises):
        return max(self.windows(rises).values()) + common.WINDOW


def half_amplitude(level_dbm):
    """Peak of each side's source for an available power in dBm from 100 ohm."""
    return figures.available_to_open_circuit(level_dbm) / 2


def sign_at(frequency, time):
    """Sign that keeps a sine delayed to time in phase with one from zero."""
    cycles = frequency * time
    if abs(cycles - round(cycles)) < 1e-6:
        return 1
    if abs(cycles - math.floor(cycles) - 0.5) < 1e-6:
        return -1
    sys.exit(f"a {frequency / 1e9:.2f} GHz tone delayed to {1e9 * time:.1f} ns starts neither on a whole nor on a half period")


def sources(plan, level, rises):
    """Source lines: the lower tone from zero, the upper tone joining, both rising by one step if rises."""
    starts = plan.windows(rises)
    join = starts["single"] + common.WINDOW
    half = half_amplitude(level)
    rows = [(LOW_TONE, 0.0, half), (HIGH_TONE, join, half * sign_at(HIGH_TONE, join))]
    if rises:
        rise = starts["lower"] + common.WINDOW
        extra = half_amplitude(level + STEP_DB) - half
        rows.append((LOW_TONE, rise, extra * sign_at(LOW_TONE, rise)))
        rows.append((HIGH_TONE, rise, extra * sign_at(HIGH_TONE, rise)))

    # Chain the sources in series on each side
    lines = []
    for side, polarity in (("p", 1), ("n", -1)):
        node = f"rf_source_{side}"
        for index, (frequency, delay, amplitude) in enumerate(rows):
            after = "0" if index == len(rows) - 1 else f"tone_{side}{index}"
            lines.append(f"vtone_{side}{index} {node} {after} sin(0 {polarity * amplitude:.9g} {frequency:.6g} {delay:.9g})")
            node = after
    lines.append("rrf_p rf_source_p rf_p 50")
    lines.append("rrf_n rf_source_n rf_n 50")
    return "\n".join(lines)


def simulate(run, plan, header, level, rises):
    """Run the single tone and the pair at level, and the pair one step up if rises; return the plot."""
    name = f"iip3_{-level}"
    deck = f"""iip3: single tone, then two tones at {level} dBm{f' and {level + STEP_DB} dBm' if rises else ''}
{header}

{sources(plan, level, rises)}

.option method=gear reltol=1e-4
.control
set filetype=binary
save {plan.saves}
tran 5p {plan.stop(rises):.9g} 0 5p
write {name}.raw {plan.saves}
.endc
.end
"""
    start = plan.windows(rises)
    print(f"running {level} dBm: windows from {', '.join(f'{1e9 * value:.0f}' for value in start.values())} ns", flush=True)
    run.ngspice(f"{name}.sp", deck)
    try:
        return raw.read_last_plot(run.path(f"{name}.raw"))
    except raw.RawFileError as error:
        sys.exit(str(error))


def check_stimulus(plot, plan, level, rises):
    """Insist that each window holds its intended tones."""
    source = common.differential(plot, "rf_source_p", "rf_source_n")
    starts = plan.windows(rises)
    expected = [("single", level, (LOW_TONE,)), ("lower", level, (LOW_TONE, HIGH_TONE))]
    if rises:
        expected.append(("upper", level + STEP_DB, (LOW_TONE, HIGH_TONE)))
    for window, intended, tones in expected:
        for tone in tones:
            power = figures.open_circuit_to_available_dbm(common.line(plot, source, starts[window], tone))
            if abs(power - intended) > 0.05:
                sys.exit(f"the {tone / 1e9:.2f} GHz tone in the {window} window is {power:.2f} dBm, {intended} dBm intended")


def lines(plot, start, positive, negative):
    """Lines at 20, 40, 60 and 80 MHz of one channel over the window from start."""
    output = common.differential(plot, positive, negative)
    return {frequency: common.line(plot, output, start, frequency * 1e6) for frequency in (20, 40, 60, 80)}


def drift_mv(plot, start, net="xdut.v_locm"):
    """Change of a net's mean from the first to the last 10 ns of the window from start."""
    values = plot[net]
    return 1e3 * (common.mean(plot, values, start + 40e-9, 10e-9) - common.mean(plot, values, start, 10e-9))


class Level:
    """The measured lines of one level: the single tone and the pair at that level."""

    def __init__(self, level, plot, starts, key, plan):
        self.level = level
        self.single = {}
        self.pair = {}
        for channel, positive, negative in plan.channels:
            self.single[channel] = lines(plot, starts["single"], positive, negative)
            self.pair[channel] = lines(plot, starts[key], positive, negative)
        self.drifts = [drift_mv(plot, starts["single"]), drift_mv(plot, starts[key])]


def judge(lower, upper, channel):
    """Margin, slopes and intercepts of one channel on a pair of levels."""
    single, low, high = lower.single[channel], lower.pair[channel], upper.pair[channel]
    leak_dbc = 20 * math.log10(single[20] / single[40])
    products_dbc = {20: 20 * math.log10(low[20] / low[40]), 80: 20 * math.log10(low[80] / low[60])}
    slopes = {product: figures.im3_slope(lower.level, low[product], upper.level, high[product]) for product in (20, 80)}
    worst, low_side, high_side = figures.iip3_dbm(upper.level, high[40], high[60], high[20], high[80])
    reasons = []
    margin = min(products_dbc.values()) - leak_dbc
    if margin < LEAST_MARGIN_DB:
        reasons.append(f"products only {margin:.2f} dB above the single-tone leak")
    for product, slope in slopes.items():
        try:
            figures.check_im3_slope(slope)
        except ValueError as error:
            reasons.append(f"{product} MHz: {error}")
    return {
        "leak_dbc": leak_dbc,
        "products_dbc": products_dbc,
        "margin": margin,
        "slopes": slopes,
        "worst": worst,
        "low_side": low_side,
        "high_side": high_side,
        "reasons": reasons,
    }


def measure(run, plan, header):
    """Step the pair of levels down until one qualifies, print its figures, and exit non-zero if none does."""

    # Run the first level with its rise, then one level lower a run
    level = plan.first_level
    plot = simulate(run, plan, header, level, rises=True)
    check_stimulus(plot, plan, level, rises=True)
    starts = plan.windows(True)
    upper = Level(level + STEP_DB, plot, starts, "upper", plan)
    lower = Level(level, plot, starts, "lower", plan)
    tried = []
    while True:
        verdicts = {channel: judge(lower, upper, channel) for channel, _, _ in plan.channels}
        for channel, verdict in verdicts.items():
            label = f"channel {channel}, " if channel else ""
            state = "; ".join(verdict["reasons"]) or "qualifies"
            print(
                f"pair {lower.level}/{upper.level} dBm, {label}slopes {verdict['slopes'][20]:.3f} and "
                f"{verdict['slopes'][80]:.3f}, margin {verdict['margin']:.2f} dB: {state}",
                flush=True,
            )
        tried.append(lower.level)
        if not any(verdict["reasons"] for verdict in verdicts.values()):
            break
        if lower.level - STEP_DB < plan.least_level:
            print(f"pairs tried from {plan.first_level} down to {lower.level} dBm, none qualifies")
            sys.exit(f"no pair of levels down to {plan.least_level} dBm gives third-order products 20 dB above the leak")

        # Reuse the lower pair as the next upper one
        upper = lower
        level = lower.level - STEP_DB
        plot = simulate(run, plan, header, level, rises=False)
        check_stimulus(plot, plan, level, rises=False)
        lower = Level(level, plot, plan.windows(False), "lower", plan)

    # Print the pair used and the figures of each channel
    common.report("iip3_low_level_dbm", lower.level, 0)
    common.report("iip3_high_level_dbm", upper.level, 0)
    common.report("iip3_pairs_tried", len(tried), 0)
    drifts = lower.drifts + upper.drifts[-1:]
    common.report("v_locm_drift_mv", max(drifts, key=abs), 3)
    worst = None
    for channel, verdict in verdicts.items():
        suffix = f"_{channel}" if channel else ""
        common.report(f"single_tone_leak{suffix}_dbc", verdict["leak_dbc"], 2)
        common.report(f"leak_margin{suffix}_db", verdict["margin"], 2)
        common.report(f"iip3{suffix}_low_side_dbm", verdict["low_side"], 3)
        common.report(f"iip3{suffix}_high_side_dbm", verdict["high_side"], 3)
        common.report(f"im3_slope{suffix}_low_side", verdict["slopes"][20], 3)
        common.report(f"im3_slope{suffix}_high_side", verdict["slopes"][80], 3)
        worst = verdict["worst"] if worst is None else min(worst, verdict["worst"])
    common.report("iip3_dbm", worst, 3)
