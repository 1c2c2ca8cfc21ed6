"""Gain curve point against IF frequency"""

import os

import common

# Read the IF this run was given
frequency = float(os.environ.get("SIGNOFF_F_IF", "20e6"))
window = 1 / frequency if frequency < 20e6 else common.WINDOW

# Gain from the IF line over the deck's window
plot = common.read("curve_gain_if.raw")
output = common.differential(plot)
amplitude = common.line(plot, output, 60e-9, frequency, window)

common.report("f_if_mhz", frequency / 1e6, 3)
common.report("if_amplitude_mv", 1e3 * amplitude, 4)
common.report("cg_db", common.gain_db(amplitude, -30), 3)
