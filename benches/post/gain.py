"""Gain bench figures"""

import common

# Read the run
plot = common.read("gain.raw")
start = 60e-9

# Gain at the output and across the IF nodes
output = common.differential(plot)
nodes = common.differential(plot, "xdut.x", "xdut.y")
cg = common.gain_db(common.line(plot, output, start, common.IF_FREQUENCY), -30)
node_gain = common.line(plot, nodes, start, common.IF_FREQUENCY) / (common.open_circuit(-30) / 2)

# DC levels of the IF nodes, replicas and followers
x_dc = common.mean(plot, plot["xdut.x"], start)
y_dc = common.mean(plot, plot["xdut.y"], start)
supply = common.mean(plot, plot["vdd"], start)

common.report("cg_db", cg, 3)
common.report("gnode", node_gain, 3)
common.report("x_dc", x_dc)
common.report("y_dc", y_dc)
common.report("vrl", supply - (x_dc + y_dc) / 2)
common.report("v_inj", common.mean(plot, plot["xdut.v_inj"], start))
common.report("v_locm", common.mean(plot, plot["xdut.v_locm"], start))

# Drift of v_locm across the window, first and last 10 ns
# v_locm settles from the LO-off operating point with a time constant of
# 18 ns, so the window from 60 ns still holds its tail. In a 310 ns run of
# this stimulus the gain over the window from 260 ns lay 0.0035 dB below
# this window's at tt (drift -0.37 mV here) and 0.0047 dB at ss_cold
# (-0.46 mV), so the window stays where it is.
locm = plot["xdut.v_locm"]
common.report("v_locm_drift_mv", 1e3 * (common.mean(plot, locm, start + 40e-9, 10e-9) - common.mean(plot, locm, start, 10e-9)), 3)
common.report("vb_rf", common.mean(plot, plot["xdut.vb_rf"], start))
common.report("if_p_dc", common.mean(plot, plot["if_p"], start))
common.report("if_n_dc", common.mean(plot, plot["if_n"], start))

# LO swing at the quad gates and the reference pin
time = plot["time"]
window = (time >= start) & (time < start + common.WINDOW)
gate = plot["xdut.gate_p"][window]
common.report("lo_gate_peak", (gate.max() - gate.min()) / 2)
common.report("ibias_pin", common.mean(plot, plot["ibias"], start))
