"""Noise figure estimate"""

import math

import common

# Read both frozen states: output noise, drain noise, 20 MHz and 2.42 GHz gains
plots = common.read_all("noise.raw", 8)
switched, crossing = plots[0:4], plots[4:8]

# Weight the crossing state by the share of the LO period it lasts
# The gate edges take about 35 ps through the 0.4 V swing, so the quad spends
# about 20 ps of each half period near its crossing; 10% rounds that up.
crossing_share = 0.1

# Fold white noise ahead of the quad from every odd LO harmonic
# A square-wave commutation passes pi^2/8 of it, against 2 x (2/pi)^2 for the
# two main sidebands alone.
folding = math.pi ** 2 / 8 / (2 * (2 / math.pi) ** 2)

# Contributors by block, ahead of the quad and after it
front_groups = {
    "transconductors": "xdut.xcore.xgm.xgm_",
    "gate_feeds": "xdut.xcore.xgm.xfeed_",
    "bias": "xdut.xbias.",
}
back_groups = {
    "quad": "xdut.xcore.xquad.",
    "load_resistors": "xdut.xcore.xload.xload_",
    "injectors": "xdut.xcore.xload.xinject_",
    "gate_networks_rb": "xdut.xcore.xload.xrb_",
    "gate_networks_rc": "xdut.xcore.xload.xrc_",
    "limiters": "xdut.xcore.xload.xclamp_",
    "followers": "xdut.xbuffer.",
    "lo_buffer": "xdut.xlo.",
}


def contributions(plot):
    """Output noise power density of each group, V^2/Hz."""
    totals = {name: 0.0 for name in (*front_groups, *back_groups, "other")}
    for name in plot.names:
        device = name.removeprefix("onoise_").removeprefix("n.")
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue

        # Skip the parts of a device, keep its total
        if " " in device or ("." in device and not device.endswith((".nsg13_lv_nmos", ".nsg13_lv_pmos", ".nr1"))):
            continue
        prefixes = {**front_groups, **back_groups}
        group = next((key for key, prefix in prefixes.items() if device.startswith(prefix)), "other")
        totals[group] += float(plot[name][0]) ** 2
    whole = float(plot["onoise_spectrum"][0]) ** 2
    if abs(sum(totals.values()) - whole) > 0.02 * whole:
        raise SystemExit(f"device totals {sum(totals.values()):.3e} do not add up to {whole:.3e} V^2/Hz")
    return totals


def difference(plot, positive, negative):
    return abs(complex(plot[positive][0] - plot[negative][0]))


# Conversion gain estimate: frozen 20 MHz gain from the gates times the 2.42 GHz drive
output_noise, drain_noise, low_gain, rf_gain = switched
frozen = difference(low_gain, "if_p", "if_n") / difference(low_gain, "xdut.xcore.xgm.gate_p", "xdut.xcore.xgm.gate_n")
drive = difference(rf_gain, "xdut.xcore.xgm.gate_p", "xdut.xcore.xgm.gate_n")
conversion = 4 / math.pi * frozen * drive
output_per_source = conversion / 2

# Noise after the quad at the output, weighted over the two states
noise = {name: 0.0 for name in (*back_groups, "other")}
for weight, state in ((1 - crossing_share, switched), (crossing_share, crossing)):
    for name, value in contributions(state[0]).items():
        if name not in front_groups:
            noise[name] += weight * value

# Noise ahead of the quad at the drains, referred to the source, then converted like the signal
drain_gain = difference(rf_gain, "xdut.xcore.d_p", "xdut.xcore.d_n")
for name, value in contributions(drain_noise).items():
    if name in front_groups:
        noise[name] = value / drain_gain ** 2 * 2 * output_per_source ** 2 * folding
device_noise = sum(noise.values())

# Source noise from both sidebands, 100 ohm at 290 K
source_noise = 2 * output_per_source ** 2 * 4 * 1.380649e-23 * 290 * 100
for name, value in noise.items():
    common.report(f"share_{name}_pct", 100 * value / device_noise, 2)
common.report("cg_estimate_db", 20 * math.log10(conversion), 3)
common.report("output_noise_nv", 1e9 * math.sqrt(device_noise), 3)
common.report("nf_dsb_db", 10 * math.log10(1 + device_noise / source_noise), 3)
