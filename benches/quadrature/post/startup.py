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
FINAL = 100e-9
TOLERANCE = 0.01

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
    times[name] = settling.settling_time(time, values, ramp_end, window=20e-9, tolerance=TOLERANCE, final=FINAL)
    common.report(f"settle_{name}_us", 1e6 * times[name], 4)

# Insist that the final stretch is settled, a tenth of the band at most
# The second half of the final 100 ns against the first, relative to the mean
drifts = {name: common.final_drift(plot, values, FINAL) for name, values in signals.items()}
worst = max(drifts, key=lambda name: abs(drifts[name]))
common.report("final_drift_percent", 100 * drifts[worst], 5)
if abs(drifts[worst]) > TOLERANCE / 10:
    raise SystemExit(f"{worst} still drifts by {100 * drifts[worst]:.4f} % over the final 100 ns, more than a tenth of the 1 % band")

common.report("settle_us", 1e6 * max(times.values()), 4)
