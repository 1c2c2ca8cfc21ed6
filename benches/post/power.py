"""Power bench figures"""

import common

# Read the run
plot = common.read("power.raw")
start = 60e-9

# Mean over 120 whole LO periods; ibias is drawn from vdd in this bench
current = -common.mean(plot, plot["i(vdd)"], start)
supply = common.mean(plot, plot["vdd"], start)

common.report("supply_ma", 1e3 * current)
common.report("supply_mw", 1e3 * current * supply)
