"""Startup bench figures"""

import common

# Read the run
plot = common.read("startup.raw")
ramp_end = 10e-6
FINAL = 100e-9
TOLERANCE = 0.01

# Settle each quantity against its final 100 ns
signals = {
    "if_p": plot["if_p"],
    "if_n": plot["if_n"],
    "supply": plot["i(vdd)"],
    "vb_rf": plot["xdut.vb_rf"],
    "v_inj": plot["xdut.v_inj"],
    "v_locm": plot["xdut.v_locm"],
}
common.report_settling(plot, signals, ramp_end, FINAL, TOLERANCE)
