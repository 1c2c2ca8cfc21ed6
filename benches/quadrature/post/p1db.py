"""Quadrature P1dB bench figures"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "post"))
import common  # noqa: E402
from measure import figures  # noqa: E402

# Levels of the deck's staircase and the start of each window
REFERENCE = -30
STEPS = [-14, -11, -9, -8, -7, -6]
WINDOWS = [60e-9] + [115e-9 + 55e-9 * index for index in range(len(STEPS))]
LEVELS = [REFERENCE] + STEPS

# Read the run
plot = common.read("p1db.raw")
source = common.differential(plot, "rf_source_p", "rf_source_n")

# Check each window's stimulus against its intended level
for level, start in zip(LEVELS, WINDOWS):
    power = figures.open_circuit_to_available_dbm(common.line(plot, source, start, 2.42e9))
    if abs(power - level) > 0.05:
        raise SystemExit(f"the window from {1e9 * start:.0f} ns holds {power:.2f} dBm, {level} dBm intended")

# Compress each channel
points = []
for channel in ("i", "q"):
    output = common.differential(plot, f"if_{channel}_p", f"if_{channel}_n")
    gains = [common.gain_db(common.line(plot, output, start, common.IF_FREQUENCY), level) for level, start in zip(LEVELS, WINDOWS)]
    for level, gain in zip(LEVELS[1:], gains[1:]):
        print(f"channel {channel}: {level} dBm gives {gain:.3f} dB, {gains[0] - gain:.3f} dB compressed")
    common.report(f"gain_reference_{channel}_db", gains[0], 3)

    # Interpolate between the bracketing steps
    # A staircase that ends without a step 1 dB compressed has no point, and fails.
    try:
        point = figures.p1db_dbm(STEPS, gains[1:], gains[0])
    except ValueError as error:
        raise SystemExit(f"channel {channel} has no P1dB: {error}")
    common.report(f"p1db_{channel}_dbm", point, 3)
    points.append(point)

common.report("p1db_dbm", min(points), 3)
