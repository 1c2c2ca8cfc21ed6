"""Saturation and latching under a -14 dBm burst"""

import os
import sys

import numpy

import command
from measure import margins, netlist, raw, settling

# Nets of the core as the top level names them
TOP_NETS = {
    "x": "xdut.x",
    "y": "xdut.y",
    "gate_p": "xdut.gate_p",
    "gate_n": "xdut.gate_n",
    "vss": "0",
}
BURST = (100e-9, 300e-9)
WINDOW = 40e-9


def node(net):
    return TOP_NETS.get(net, f"xdut.xcore.{net}")


def probe(device, quantity):
    return f"@n.xdut.xcore.{device.name}.{device.model.replace('sg13', 'nsg13')}[{quantity}]"


def vector(plot, device, quantity):
    # ngspice writes a device probe as a current or a voltage by its unit
    kind = "i" if quantity == "ids" else "v"
    return plot[f"{kind}({probe(device, quantity)})"]


def voltage(plot, net):
    if node(net) == "0":
        return numpy.zeros_like(plot["time"])
    return plot[node(net)]


# Read the run's core
run = command.Run("invariants")
flat, groups = command.core(run)
run.write("mixer.spice", run.mixer_with_flat_core(netlist.write_subcircuit(flat, netlist.CORE_PORTS)))

# Save the nets and each finger's probes by the names found
nets = {"x", "y", "gate_p", "gate_n", "d_p", "d_n"}
for role in ("transconductors", "switches"):
    for device in groups[role]:
        nets.update((device.drain, device.source))
saves = ["save v(if_p) v(if_n) " + " ".join(f"v({node(net)})" for net in sorted(nets) if node(net) != "0")]
saves += [f"save {probe(device, 'vdss')}" for device in groups["transconductors"]]
saves += [f"save {probe(device, 'vdss')} {probe(device, 'ids')}" for device in groups["switches"]]
saves += [f"save {probe(device, 'ids')}" for device in groups["limiters"]]
save_lines = "\n".join(saves)

# Write the deck
deck = f"""invariants: saturation and latching under a -14 dBm burst
.include {run.header}
.include mixer.spice

* Mixer with its baseband filter load
xdut rf_p rf_n lo_p lo_n if_p if_n ibias vdd 0 mixer
vdd vdd 0 {{vdd}}
ibias vdd ibias 50u
rload if_p if_n 10k
cload if_p if_n 1p

* LO at 2.40 GHz, 0 dBm available from 100 ohm
vlo_p lo_source_p 0 sin(0 0.4472 2.4g)
vlo_n lo_source_n 0 sin(0 -0.4472 2.4g)
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

* Burst of -14 dBm at 2.42 GHz from 100 ns to 300 ns
* The second source cancels the first after 484 whole RF periods, so both
* edges of the burst start from zero phase.
vburst_p rf_source_p stop_p sin(0 89.231m 2.42g 100n)
vstop_p stop_p 0 sin(0 -89.231m 2.42g 300n)
vburst_n rf_source_n stop_n sin(0 -89.231m 2.42g 100n)
vstop_n stop_n 0 sin(0 89.231m 2.42g 300n)
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50

.option method=gear reltol=1e-4
.control
set filetype=binary
{save_lines}
tran 5p 440n 0 5p
write invariants.raw all
echo "simulation = 1"
.endc
.end
"""
figures = dict(run.ngspice("invariants.sp", deck))
if figures.get("simulation") != 1:
    sys.exit(f"the transient did not finish; see {run.path('invariants.log')}")

# Read the run
try:
    plot = raw.read_last_plot(run.path("invariants.raw"))
    time = plot["time"]
    burst = (time >= BURST[0]) & (time <= BURST[1])

    # Margin of each finger over the whole LO cycle
    def margin(device):
        return voltage(plot, device.drain) - voltage(plot, device.source) - vector(plot, device, "vdss")

    gm_margins = {device.name: margin(device) for device in groups["transconductors"]}
    gm_finger, gm_least = margins.least_finger(gm_margins, burst)

    # Transconductor margin at the LO crossings
    lo = plot["xdut.gate_p"] - plot["xdut.gate_n"]
    crossing_values = {name: margins.at_crossings(lo, values, burst) for name, values in gm_margins.items()}
    count = min(len(values) for values in crossing_values.values())
    if count < 100:
        sys.exit(f"only {count} LO crossings found in the burst")
    gm_crossing_finger, gm_crossing = min(
        ((name, float(values.min())) for name, values in crossing_values.items()), key=lambda item: item[1]
    )

    # Conducting switch of each pair, the side with the larger current, and its least finger
    quad_least = numpy.inf
    for source in ("d_p", "d_n"):
        sides = {}
        for gate in ("gate_p", "gate_n"):
            fingers = [device for device in groups["switches"] if device.source == source and device.gate == gate]
            if not fingers:
                sys.exit(f"no switch finger from {source} with its gate on {gate}")
            sides[gate] = (
                {device.name: vector(plot, device, "ids") for device in fingers},
                {device.name: margin(device) for device in fingers},
            )
        conducting = margins.conducting_margin(sides)
        quad_least = min(quad_least, float(conducting[burst].min()))

    # Peak swing across the IF nodes and the limiter current
    across = plot["xdut.x"] - plot["xdut.y"]
    limiter = numpy.sum([numpy.abs(vector(plot, device, "ids")) for device in groups["limiters"]], axis=0)

    # IF DC before the burst and 100 ns after it ends
    output = plot["if_p"] - plot["if_n"]
    before = settling.window_means(time, output, 60e-9, 60e-9 + WINDOW, WINDOW)[1][0]
    after = settling.window_means(time, output, 400e-9, 400e-9 + WINDOW, WINDOW)[1][0]
except (KeyError, ValueError) as error:
    sys.exit(f"cannot measure {run.path('invariants.raw')}: {error}")

# Report the figures
print(f"least transconductor finger {gm_finger}, at the crossings {gm_crossing_finger}", flush=True)
results = (
    ("gm_margin_crossing_mv", 1e3 * gm_crossing, 2),
    ("gm_margin_cycle_mv", 1e3 * gm_least, 2),
    ("quad_margin_mv", 1e3 * quad_least, 2),
    ("peak_xy_mv", 1e3 * float(numpy.abs(across).max()), 2),
    ("limiter_peak_ua", 1e6 * float(limiter.max()), 3),
    ("sat_margin_mv", 1e3 * min(gm_least, quad_least), 2),
    ("latch_residue_mv", 1e3 * abs(after - before), 3),
)
for name, value, digits in results:
    if not numpy.isfinite(value):
        sys.exit(f"{name} is not a finite number: {value}")
    print(f"{name} = {value:.{digits}f}")

# Drop the raw file, which holds every finger's probes
os.remove(run.path("invariants.raw"))
