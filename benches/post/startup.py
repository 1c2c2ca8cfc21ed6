"""Startup bench figures"""

import common
from measure import settling

# Read the run
plot = common.read("startup.raw")
time = plot["time"]
ramp_end = 10e-6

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
    times[name] = settling.settling_time(time, values, ramp_end, window=20e-9, tolerance=0.01, final=100e-9)
    common.report(f"settle_{name}_us", 1e6 * times[name], 4)

common.report("settle_us", 1e6 * max(times.values()), 4)
