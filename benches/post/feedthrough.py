"""Feedthrough bench figures"""

import math

import common

# Read the run
plot = common.read("feedthrough.raw")

# Window of 24 LO periods from 30 ns
# The bias still settles here, with a time constant near 18 ns at tt, but the
# differential figures barely see it. Over the 20 seeds at tt the LO line
# moved by 0.13 dB at the most and the offsets by 0.04 mV against the window
# of 50 ns from 60 ns, so the run ends at 40 ns.
start = 30e-9
window = 10e-9

# LO line at the output against the LO drive
output = common.differential(plot)
lo_line = common.line(plot, output, start, 2.4e9, window)
offset = common.mean(plot, common.differential(plot, "xdut.x", "xdut.y"), start, window)

# Untrimmed offset at the output, followers included
output_offset = common.mean(plot, output, start, window)

common.report("lo_line_uv", 1e6 * lo_line, 3)
common.report("xy_offset_mv", 1e3 * offset, 3)
common.report("if_offset_mv", 1e3 * output_offset, 3)
common.report("lo_if_dbc", 20 * math.log10(lo_line / common.LO_DRIVE), 3)

# Drift of the output offset and v_locm across the window, second half less first
common.report("if_offset_drift_mv", 1e3 * common.half_drift(plot, output, start, window), 4)
common.report("v_locm_drift_mv", 1e3 * common.half_drift(plot, plot["xdut.v_locm"], start, window), 3)
