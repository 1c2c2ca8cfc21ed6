"""Quadrature feedthrough bench figures"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "post"))
import common  # noqa: E402

# Read the run
plot = common.read("feedthrough.raw")

# Window of 24 LO periods from 30 ns
# The bias still settles here, but the differential figures barely see it.
# Read over the 20 seeds of a 110 ns run at tt, the LO line moved by 0.10 dB
# at the most and the offsets by 0.02 mV against the window of 50 ns from
# 60 ns, so the run ends at 40 ns.
start = 30e-9
window = 10e-9

# LO line at each channel's output against the LO drive
lines = {}
for channel in ("i", "q"):
    output = common.differential(plot, f"if_{channel}_p", f"if_{channel}_n")
    lines[channel] = common.line(plot, output, start, 2.4e9, window)
    common.report(f"lo_line_{channel}_uv", 1e6 * lines[channel], 3)
    common.report(f"if_offset_{channel}_mv", 1e3 * common.mean(plot, output, start, window), 3)
    common.report(f"if_offset_{channel}_drift_mv", 1e3 * common.half_drift(plot, output, start, window), 4)

# Worse channel
common.report("lo_if_dbc", 20 * math.log10(max(lines.values()) / common.LO_DRIVE), 3)

# Drift of v_locm across the window, second half less first
common.report("v_locm_drift_mv", 1e3 * common.half_drift(plot, plot["xdut.v_locm"], start, window), 3)
