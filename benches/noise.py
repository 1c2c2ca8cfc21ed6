"""Noise figure estimate"""

import math
import sys

import command
from measure import netlist, raw

# ngspice has no periodic noise analysis, so the quad is frozen: once fully
# switched and once at the LO crossing, and the two are weighted. Noise made
# after the quad is read at the 20 MHz output, noise made before it at the
# transconductor drains at 2.42 GHz, where the RF couplers pass it.

# Weight the crossing state by the share of the LO period it lasts
# The gate edges take about 35 ps through the 0.4 V swing, so the quad spends
# about 20 ps of each half period near its crossing; 10% rounds that up.
CROSSING_SHARE = 0.1

# Fold white noise ahead of the quad from every odd LO harmonic
# A square-wave commutation passes pi^2/8 of it, against 2 x (2/pi)^2 for the
# two main sidebands alone.
FOLDING = math.pi**2 / 8 / (2 * (2 / math.pi) ** 2)

# Contributors outside the core, by instance path
FRONT_BLOCKS = {"bias": "xdut.xbias."}
BACK_BLOCKS = {"followers": "xdut.xbuffer.", "lo_buffer": "xdut.xlo."}
FRONT = ("transconductors", "gate_feeds", "bias")
BACK = (
    "quad",
    "load_resistors",
    "injectors",
    "gate_networks_rb",
    "gate_networks_rc",
    "limiters",
    "followers",
    "lo_buffer",
)


def core_contributors(flat, groups):
    """Group of every noisy core element by its terminal nets."""
    contributors = {}
    for role, group in (
        ("transconductors", "transconductors"),
        ("switches", "quad"),
        ("injectors", "injectors"),
        ("limiters", "limiters"),
    ):
        for device in groups[role]:
            contributors[device.name] = group

    # Sort the resistors by their ends
    gm_gates = {device.gate for device in groups["transconductors"]}
    injector_gates = {device.gate for device in groups["injectors"]}
    for name, first, second in netlist.resistors(flat):
        ends = {first, second}
        if "vb_rf" in ends and ends & gm_gates:
            contributors[name] = "gate_feeds"
        elif "vdd" in ends and ends & {"x", "y"}:
            contributors[name] = "load_resistors"
        elif "v_inj" in ends and ends & injector_gates:
            contributors[name] = "gate_networks_rb"
        elif ends & injector_gates and ends & {"x", "y"}:
            contributors[name] = "gate_networks_rc"
    return contributors


def contributions(plot, contributors, index=0):
    """Output noise power density of each group at one point, V^2/Hz."""
    totals = {name: 0.0 for name in (*FRONT, *BACK, "other")}
    for name in plot.names:
        device = name.removeprefix("onoise_").removeprefix("n.")
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue

        # Skip the parts of a device, keep its total
        if " " in device or ("." in device and not device.endswith((".nsg13_lv_nmos", ".nsg13_lv_pmos", ".nr1"))):
            continue
        group = "other"
        if device.startswith("xdut.xcore."):
            group = contributors.get(device.removeprefix("xdut.xcore.").split(".")[0], "other")
        for block, prefix in {**FRONT_BLOCKS, **BACK_BLOCKS}.items():
            if device.startswith(prefix):
                group = block
        totals[group] += abs(plot[name][index]) ** 2
    whole = abs(plot["onoise_spectrum"][index]) ** 2
    if abs(sum(totals.values()) - whole) > 0.02 * whole:
        raise SystemExit(f"device totals {sum(totals.values()):.3e} do not add up to {whole:.3e} V^2/Hz")
    return totals


def difference(plot, positive, negative):
    return abs(complex(plot[positive][0] - plot[negative][0]))


# Read the run's core
run = command.Run("noise")
flat, groups = command.core(run)
run.write("mixer.spice", run.mixer_with_flat_core(netlist.write_subcircuit(flat, netlist.CORE_PORTS)))
contributors = core_contributors(flat, groups)

# Name the transconductor gates as the netlist does
gm_gate = {}
for device in groups["transconductors"]:
    gm_gate.setdefault(device.drain, set()).add(device.gate)
if any(len(gates) != 1 for gates in gm_gate.values()):
    sys.exit(f"the transconductors have gates {gm_gate}, one net a side expected")
gate_p = f"xdut.xcore.{gm_gate['d_p'].pop()}"
gate_n = f"xdut.xcore.{gm_gate['d_n'].pop()}"
print(f"transconductor gates {gate_p} and {gate_n}", flush=True)

# Write the deck
deck = f"""noise: DSB noise figure estimate from .noise
.include {run.header}
.include mixer.spice

* Mixer with its baseband filter load, the load kept noiseless
xdut rf_p rf_n lo_p lo_n if_p if_n ibias vdd 0 mixer
vdd vdd 0 {{vdd}}
ibias vdd ibias 50u
rload if_p if_n 10k noisy=0
cload if_p if_n 1p

* LO terminated, no signal
rlo_p lo_p 0 50
rlo_n lo_n 0 50

* RF source, 1 V differential open-circuit, noiseless so only the mixer counts
vrf_p rf_source_p 0 dc 0 ac 0.5
vrf_n rf_source_n 0 dc 0 ac 0.5 180
rrf_p rf_source_p rf_p 50 noisy=0
rrf_n rf_source_n rf_n 50 noisy=0

* Hold the quad gates 0.2 V either side of v_locm through their 20 kohm feeds
.param hold=0
ihold_p 0 xdut.gate_p dc {{hold}}
ihold_n xdut.gate_n 0 dc {{hold}}

.option reltol=1e-4
.control
set filetype=binary
set appendwrite

* Switched and crossing states, in that order
foreach current 10u 0
  alterparam hold = $current
  reset
  op
  echo "state hold $current: gate_p - gate_n = $&v(xdut.gate_p) - $&v(xdut.gate_n)"
  let gate_difference = v(xdut.gate_p) - v(xdut.gate_n)
  echo "gate_difference = $&gate_difference"
  noise v(if_p, if_n) vrf_p lin 1 20meg 20meg 1
  write noise.raw
  noise v(xdut.xcore.d_p, xdut.xcore.d_n) vrf_p lin 1 2.42g 2.42g 1
  write noise.raw
  ac lin 1 20meg 20meg
  write noise.raw v(if_p) v(if_n) v({gate_p}) v({gate_n})
  ac lin 1 2.42g 2.42g
  write noise.raw v({gate_p}) v({gate_n}) v(xdut.xcore.d_p) v(xdut.xcore.d_n)
end

* Sweep the IF from 1 kHz to 100 MHz in both states for the 1/f corner
* A swept noise run leaves its integral as the current plot, so each
* spectrum is picked by name: the loop above made noise1 to noise4.
alterparam hold = 10u
reset
op
noise v(if_p, if_n) vrf_p dec 10 1k 100meg 1
setplot noise5
write noise.raw
ac dec 10 1k 100meg
write noise.raw v(if_p) v(if_n) v({gate_p}) v({gate_n})
alterparam hold = 0
reset
op
noise v(if_p, if_n) vrf_p dec 10 1k 100meg 1
setplot noise7
write noise.raw
.endc
.end
"""
for name, value in run.ngspice("noise.sp", deck):
    print(f"{name} = {value:.5g}")

# Read both frozen states: output noise, drain noise, 20 MHz and 2.42 GHz gains
try:
    plots = raw.read_raw(run.path("noise.raw"))
except raw.RawFileError as error:
    sys.exit(str(error))
if len(plots) != 11:
    sys.exit(f"noise.raw holds {len(plots)} plots, 11 expected")
switched, crossing = plots[0:4], plots[4:8]
sweep_switched, sweep_gain, sweep_crossing = plots[8:11]

# Conversion gain estimate: frozen 20 MHz gain from the gates times the 2.42 GHz drive
output_noise, drain_noise, low_gain, rf_gain = switched
frozen = difference(low_gain, "if_p", "if_n") / difference(low_gain, gate_p, gate_n)
drive = difference(rf_gain, gate_p, gate_n)
conversion = 4 / math.pi * frozen * drive
output_per_source = conversion / 2

# Noise after the quad at the output, weighted over the two states
noise = {name: 0.0 for name in (*BACK, "other")}
for weight, state in ((1 - CROSSING_SHARE, switched), (CROSSING_SHARE, crossing)):
    for name, value in contributions(state[0], contributors).items():
        if name not in FRONT:
            noise[name] += weight * value

# Noise ahead of the quad at the drains, referred to the source, then converted like the signal
drain_gain = difference(rf_gain, "xdut.xcore.d_p", "xdut.xcore.d_n")
for name, value in contributions(drain_noise, contributors).items():
    if name in FRONT:
        noise[name] = value / drain_gain**2 * 2 * output_per_source**2 * FOLDING
device_noise = sum(noise.values())

# Source noise from both sidebands, 100 ohm at 290 K
source_noise = 2 * output_per_source**2 * 4 * 1.380649e-23 * 290 * 100
figures = [(f"share_{name}_pct", 100 * value / device_noise, 2) for name, value in noise.items()]
figures += [
    ("cg_estimate_db", 20 * math.log10(conversion), 3),
    ("output_noise_nv", 1e9 * math.sqrt(device_noise), 3),
    ("nf_dsb_db", 10 * math.log10(1 + device_noise / source_noise), 3),
]
for name, value, digits in figures:
    if not math.isfinite(value):
        sys.exit(f"{name} is not a finite number: {value}")
    print(f"{name} = {value:.{digits}f}")

# Sweep the IF: noise after the quad from both states, noise ahead of it white
frequencies = [abs(value) for value in sweep_switched["frequency"]]
if len(frequencies) != 51 or len(sweep_crossing["frequency"]) != 51 or len(sweep_gain["frequency"]) != 51:
    sys.exit("the IF sweep does not hold 51 points from 1 kHz to 100 MHz")
front_per_gain = sum(noise[name] for name in FRONT) / output_per_source**2
sweep = []
for index, frequency in enumerate(frequencies):
    back = {}
    for weight, plot in ((1 - CROSSING_SHARE, sweep_switched), (CROSSING_SHARE, sweep_crossing)):
        for name, value in contributions(plot, contributors, index).items():
            if name not in FRONT:
                back[name] = back.get(name, 0.0) + weight * value
    frozen_at = abs(sweep_gain["if_p"][index] - sweep_gain["if_n"][index]) / abs(
        sweep_gain[gate_p][index] - sweep_gain[gate_n][index]
    )
    per_source = 4 / math.pi * frozen_at * drive / 2
    device = sum(back.values()) + front_per_gain * per_source**2
    source = 2 * per_source**2 * 4 * 1.380649e-23 * 290 * 100
    sweep.append((frequency, device, 10 * math.log10(1 + device / source), back))

# Print the NF at each decade
for decade, label in ((1e3, "1khz"), (1e4, "10khz"), (1e5, "100khz"), (1e6, "1mhz"), (1e7, "10mhz"), (1e8, "100mhz")):
    frequency, device, figure, back = min(sweep, key=lambda point: abs(math.log10(point[0] / decade)))
    if abs(frequency / decade - 1) > 1e-3:
        sys.exit(f"the IF sweep has no point at {decade:g} Hz")
    print(f"nf_dsb_{label}_db = {figure:.3f}")

# Name what sets the noise at 100 kHz
frequency, device, figure, back = min(sweep, key=lambda point: abs(math.log10(point[0] / 1e5)))
for name in ("followers", "injectors", "quad", "gate_networks_rb"):
    print(f"share_100khz_{name}_pct = {100 * back[name] / device:.2f}")

# Find the 1/f corner, where the device noise at the output is twice its 20 MHz value
corner = None
below = [point for point in sweep if point[0] <= 20.1e6]
for upper, lower in zip(reversed(below), list(reversed(below))[1:]):
    if lower[1] >= 2 * device_noise > upper[1]:
        share = math.log(2 * device_noise / upper[1]) / math.log(lower[1] / upper[1])
        corner = upper[0] * (lower[0] / upper[0]) ** share
        break
if corner is None:
    sys.exit("the device noise never reaches twice its 20 MHz value between 1 kHz and 20 MHz")
print(f"flicker_corner_khz = {corner / 1e3:.1f}")
