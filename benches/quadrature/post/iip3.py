"""Quadrature IIP3 bench figures"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "post"))
import common  # noqa: E402
from measure import figures  # noqa: E402

# Stages of the run: the single tone, then two tones at each level
LOW_LEVEL, HIGH_LEVEL = -30, -25
SINGLE, LOW, HIGH = 200e-9, 275e-9, 350e-9

# Read the run
plot = common.read("iip3.raw")

# Check the stimulus in each window against its intended level
source = common.differential(plot, "rf_source_p", "rf_source_n")
for start, level, tones in ((SINGLE, LOW_LEVEL, (2.44e9,)), (LOW, LOW_LEVEL, (2.44e9, 2.46e9)), (HIGH, HIGH_LEVEL, (2.44e9, 2.46e9))):
    for tone in tones:
        power = figures.open_circuit_to_available_dbm(common.line(plot, source, start, tone))
        if abs(power - level) > 0.05:
            raise SystemExit(f"the {tone / 1e9:.2f} GHz tone from {1e9 * start:.0f} ns is {power:.2f} dBm, {level} dBm intended")

# Drift of v_locm across the last window, first and last 10 ns
locm = plot["xdut.v_locm"]
drift = common.mean(plot, locm, HIGH + 40e-9, 10e-9) - common.mean(plot, locm, HIGH, 10e-9)
common.report("v_locm_drift_mv", 1e3 * drift, 3)

# Measure each channel
worst = None
for channel in ("i", "q"):
    output = common.differential(plot, f"if_{channel}_p", f"if_{channel}_n")

    # Lines at 40 and 60 MHz, products at 20 and 80 MHz
    lower = {f: common.line(plot, output, LOW, f * 1e6) for f in (20, 40, 60, 80)}
    upper = {f: common.line(plot, output, HIGH, f * 1e6) for f in (20, 40, 60, 80)}

    # Leak of the single tone into the neighbouring bin, relative to its line
    # The 2.44 GHz tone alone gives the leak into 20 MHz. The 2.46 GHz tone's
    # leak into 80 MHz comes from the same drift and is taken to be alike.
    leak_dbc = 20 * math.log10(common.line(plot, output, SINGLE, 20e6) / common.line(plot, output, SINGLE, 40e6))
    products_dbc = {
        "low_side": 20 * math.log10(lower[20] / lower[40]),
        "high_side": 20 * math.log10(lower[80] / lower[60]),
    }
    margin = min(products_dbc.values()) - leak_dbc
    print(f"channel {channel}: IM3 at {LOW_LEVEL} dBm {products_dbc['low_side']:.2f} and {products_dbc['high_side']:.2f} dBc")

    # Intercept at the upper level, the worse side, and the slope of each product
    intercept, low_side, high_side = figures.iip3_dbm(HIGH_LEVEL, upper[40], upper[60], upper[20], upper[80])
    slopes = {product: figures.im3_slope(LOW_LEVEL, lower[product], HIGH_LEVEL, upper[product]) for product in (20, 80)}
    common.report(f"single_tone_leak_{channel}_dbc", leak_dbc, 2)
    common.report(f"leak_margin_{channel}_db", margin, 2)
    common.report(f"iip3_{channel}_low_side_dbm", low_side, 3)
    common.report(f"iip3_{channel}_high_side_dbm", high_side, 3)
    common.report(f"im3_slope_{channel}_low_side", slopes[20], 3)
    common.report(f"im3_slope_{channel}_high_side", slopes[80], 3)

    # Refuse an intercept that the leak or a wrong slope would falsify
    if margin < 20:
        raise SystemExit(f"channel {channel}: the IM3 products stand only {margin:.2f} dB above the single-tone leak, 20 dB needed")
    for product, slope in slopes.items():
        try:
            figures.check_im3_slope(slope)
        except ValueError as error:
            raise SystemExit(f"channel {channel}, IM3 at {product} MHz: {error}")
    worst = intercept if worst is None else min(worst, intercept)

common.report("iip3_dbm", worst, 3)
