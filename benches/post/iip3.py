"""IIP3 bench figures"""

import common
from measure import figures

# Read both levels
levels = [-25, -31]
plots = common.read_all("iip3.raw", len(levels))

# Lines at 40 and 60 MHz, products at 20 and 80 MHz
start = 60e-9
amplitudes = []
for plot in plots:
    output = common.differential(plot)
    amplitudes.append({f: common.line(plot, output, start, f * 1e6) for f in (20, 40, 60, 80)})

# Intercept at -25 dBm, the worse side
main = amplitudes[0]
worst, low_side, high_side = figures.iip3_dbm(levels[0], main[40], main[60], main[20], main[80])

# Slope of each product between the two levels
# The 20 MHz product shares its bin with the tones' difference (an IM2 leak),
# so its slope can fall below 3 while the 80 MHz product keeps it.
slopes = {product: figures.im3_slope(levels[1], amplitudes[1][product], levels[0], main[product]) for product in (20, 80)}

common.report("iip3_low_side_dbm", low_side, 3)
common.report("iip3_high_side_dbm", high_side, 3)
common.report("im3_slope_low_side", slopes[20], 3)
common.report("im3_slope_high_side", slopes[80], 3)
common.report("iip3_dbm", worst, 3)
