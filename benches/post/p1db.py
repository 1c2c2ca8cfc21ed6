"""P1dB bench figures"""

import common
from measure import figures, raw

# Levels of the deck's list, the reference first
REFERENCE = -30
STEPS = list(range(-18, -2))

# Read every level that the sweep ran
print(f"reading {common.run_file('p1db.raw')}")
try:
    plots = raw.read_raw(common.run_file("p1db.raw"))
except raw.RawFileError as error:
    raise SystemExit(str(error))
if not 2 <= len(plots) <= 1 + len(STEPS):
    raise SystemExit(f"p1db.raw holds {len(plots)} plots, 2 to {1 + len(STEPS)} expected")
levels = [REFERENCE] + STEPS[: len(plots) - 1]

# Gain at each level
gains = []
for level, plot in zip(levels, plots):
    amplitude = common.line(plot, common.differential(plot), 60e-9, common.IF_FREQUENCY)
    gains.append(common.gain_db(amplitude, level))
    print(f"level {level} dBm gives {gains[-1]:.3f} dB, {gains[0] - gains[-1]:.3f} dB compressed")

# Interpolate between the bracketing steps
# A sweep that ends without a step 1 dB compressed has no point to print, and fails.
common.report("gain_reference_db", gains[0], 3)
common.report("steps_run", len(levels) - 1, 0)
try:
    point = figures.p1db_dbm(levels[1:], gains[1:], gains[0])
except ValueError as error:
    raise SystemExit(f"no P1dB: {error}")
common.report("p1db_dbm", point, 3)
