"""Resistive-load comparison figures"""

import common

# Read the run
plot = common.read("resistive.raw")
start = 60e-9

# Gain of each mixer
product = common.gain_db(common.line(plot, common.differential(plot), start, common.IF_FREQUENCY), -30)
resistive = common.gain_db(common.line(plot, common.differential(plot, "res_if_p", "res_if_n"), start, common.IF_FREQUENCY), -30)

common.report("cg_db", product, 3)
common.report("resistive_cg_db", resistive, 3)
common.report("x_dc", common.mean(plot, plot["xdut.x"], start))
common.report("resistive_x_dc", common.mean(plot, plot["xres.x"], start))
common.report("gain_advantage_db", product - resistive, 3)
