"""Gain curve point against input power"""

import os

import common

# Read the level this run was given
level = float(os.environ.get("SIGNOFF_RF_DBM", "-30"))

# Gain from the 20 MHz line
plot = common.read("curve_gain_pin.raw")
output = common.differential(plot)
amplitude = common.line(plot, output, 60e-9, common.IF_FREQUENCY)

common.report("rf_dbm", level, 2)
common.report("if_amplitude_mv", 1e3 * amplitude, 4)
common.report("cg_db", common.gain_db(amplitude, level), 3)
