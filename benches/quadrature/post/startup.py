"""Quadrature startup bench figures"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "post"))
import common  # noqa: E402
from measure import settling  # noqa: E402

# Read the run
plot = common.read("startup.raw")
time = plot["time"]
ramp_end = 10e-6

# Settle each quantity on 20 ns means against its final 100 ns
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
times = {}
for name, values in signals.items():
    times[name] = settling.settling_time(time, values, ramp_end, window=20e-9, tolerance=0.01, final=100e-9)
    common.report(f"settle_{name}_us", 1e6 * times[name], 4)

common.report("settle_us", 1e6 * max(times.values()), 4)
