"""Quadrature startup bench figures"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "post"))
import common  # noqa: E402

# Read the run
plot = common.read("startup.raw")
ramp_end = 10e-6
FINAL = 100e-9
TOLERANCE = 0.01

# Settle each quantity against its final 100 ns
signals = {
    "if_i_p": plot["if_i_p"],
    "if_i_n": plot["if_i_n"],
    "if_q_p": plot["if_q_p"],
    "if_q_n": plot["if_q_n"],
    "supply": plot["i(vdd)"],
    "vb_rf": plot["xdut.vb_rf"],
    "v_inj": plot["xdut.v_inj"],
    "v_locm": plot["xdut.v_locm"],
    "v_gate": plot["xdut.xlo.v_gate"],
}
common.report_settling(plot, signals, ramp_end, FINAL, TOLERANCE)
