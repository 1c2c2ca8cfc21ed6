"""Feedthrough bench figures"""

import math

import common

# Read the run
plot = common.read("feedthrough.raw")
start = 60e-9

# LO line at the output against the LO drive
output = common.differential(plot)
lo_line = common.line(plot, output, start, 2.4e9)
offset = common.mean(plot, common.differential(plot, "xdut.x", "xdut.y"), start)

# Untrimmed offset at the output, followers included
output_offset = common.mean(plot, output, start)

common.report("lo_line_uv", 1e6 * lo_line, 3)
common.report("xy_offset_mv", 1e3 * offset, 3)
common.report("if_offset_mv", 1e3 * output_offset, 3)
common.report("lo_if_dbc", 20 * math.log10(lo_line / common.LO_DRIVE), 3)
