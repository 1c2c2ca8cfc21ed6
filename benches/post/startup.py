"""Startup bench figures"""

import common
from measure import settling

# Read the run
plot = common.read("startup.raw")
time = plot["time"]
ramp_end = 10e-6
FINAL = 100e-9
TOLERANCE = 0.01

# Settle each quantity on 20 ns means against its final 100 ns
signals = {
    "if_p": plot["if_p"],
    "if_n": plot["if_n"],
    "supply": plot["i(vdd)"],
    "vb_rf": plot["xdut.vb_rf"],
    "v_inj": plot["xdut.v_inj"],
    "v_locm": plot["xdut.v_locm"],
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
