"""P1dB bench figures"""

import common
from measure import figures

# Read every level of the sweep
levels = [-30, -18, -17, -16, -15, -14, -13, -12, -11, -10]
plots = common.read_all("p1db.raw", len(levels))

# Gain at each level
gains = []
for level, plot in zip(levels, plots):
    amplitude = common.line(plot, common.differential(plot), 60e-9, common.IF_FREQUENCY)
    gains.append(common.gain_db(amplitude, level))
    print(f"level {level} dBm gives {gains[-1]:.3f} dB")

# Interpolate between the bracketing steps
common.report("gain_reference_db", gains[0], 3)
if gains[-1] > gains[0] - 1:
    # No step reached 1 dB of compression, so the point lies above the sweep.
    # Report the sweep's top as a bound, which understates the mixer.
    print("no step is 1 dB compressed; p1db_dbm is the sweep's top, a lower bound")
    common.report("p1db_dbm", levels[-1], 3)
else:
    common.report("p1db_dbm", figures.p1db_dbm(levels[1:], gains[1:], gains[0]), 3)
