"""IIP3 bench figures"""

import math

import common
from measure import figures

# Read the single tone, then both two-tone levels
LOW_LEVEL, HIGH_LEVEL = -32, -27
START = 250e-9
plots = common.read_all("iip3.raw", 3)
single, low, high = plots

# Lines at 40 and 60 MHz, products at 20 and 80 MHz
amplitudes = []
for plot in (low, high):
    output = common.differential(plot)
    amplitudes.append({f: common.line(plot, output, START, f * 1e6) for f in (20, 40, 60, 80)})
lower, upper = amplitudes

# Drift of v_locm across the window, first and last 10 ns
locm = high["xdut.v_locm"]
drift = common.mean(high, locm, START + 40e-9, 10e-9) - common.mean(high, locm, START, 10e-9)

# Leak of a single tone into the neighbouring bin, relative to its line
# The 2.44 GHz tone alone gives the leak into 20 MHz. The 2.46 GHz tone's leak
# into 80 MHz comes from the same drift and is taken to be alike.
output = common.differential(single)
leak_dbc = 20 * math.log10(common.line(single, output, START, 20e6) / common.line(single, output, START, 40e6))
products_dbc = {
    "low_side": 20 * math.log10(lower[20] / lower[40]),
    "high_side": 20 * math.log10(lower[80] / lower[60]),
}
margin = min(products_dbc.values()) - leak_dbc
print(f"IM3 at {LOW_LEVEL} dBm: {products_dbc['low_side']:.2f} and {products_dbc['high_side']:.2f} dBc")

# Intercept at the upper level, the worse side
worst, low_side, high_side = figures.iip3_dbm(HIGH_LEVEL, upper[40], upper[60], upper[20], upper[80])

# Slope of each product between the two levels
slopes = {product: figures.im3_slope(LOW_LEVEL, lower[product], HIGH_LEVEL, upper[product]) for product in (20, 80)}

common.report("v_locm_drift_mv", 1e3 * drift, 3)
common.report("single_tone_leak_dbc", leak_dbc, 2)
common.report("leak_margin_db", margin, 2)
common.report("iip3_low_side_dbm", low_side, 3)
common.report("iip3_high_side_dbm", high_side, 3)
common.report("im3_slope_low_side", slopes[20], 3)
common.report("im3_slope_high_side", slopes[80], 3)

# Refuse an intercept that the leak or a wrong slope would falsify
if margin < 20:
    raise SystemExit(f"the IM3 products stand only {margin:.2f} dB above the single-tone leak, 20 dB needed")
for product, slope in slopes.items():
    try:
        figures.check_im3_slope(slope)
    except ValueError as error:
        raise SystemExit(f"IM3 at {product} MHz: {error}")
common.report("iip3_dbm", worst, 3)
