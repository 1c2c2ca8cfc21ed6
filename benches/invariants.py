"""Saturation and latching from -14 dBm up to compression"""

import os
import sys

import numpy

import command  # noqa: I001, puts the project root on the path
import bursts
from measure import margins, netlist, raw

# Nets of the core as the top level names them
TOP_NETS = {
    "x": "xdut.x",
    "y": "xdut.y",
    "gate_p": "xdut.gate_p",
    "gate_n": "xdut.gate_n",
    "vss": "0",
}


def node(net):
    return TOP_NETS.get(net, f"xdut.xcore.{net}")


def probe(device, quantity, path="xdut.xcore"):
    return f"@n.{path}.{device.name}.{device.model.replace('sg13', 'nsg13')}[{quantity}]"


def vector(plot, device, quantity, path="xdut.xcore"):
    # ngspice writes a device probe as a current or a voltage by its unit
    kind = "i" if quantity == "ids" else "v"
    return plot[f"{kind}({probe(device, quantity, path)})"]


def voltage(plot, net):
    if node(net) == "0":
        return numpy.zeros_like(plot["time"])
    return plot[node(net)]


def follower_sinks(run):
    """The if_buffer's NMOS fingers from an output to vss, from the netlist or else from cells/."""
    subcircuits = netlist.read_subcircuits(run.text)
    if "if_buffer" not in subcircuits:
        with open(os.path.join(command.ROOT, "cells", "if_buffer.spice")) as stream:
            subcircuits.update(netlist.read_subcircuits(stream.read()))
    try:
        devices = netlist.mos_devices(netlist.flatten(subcircuits, "if_buffer"))
    except netlist.NetlistError as error:
        sys.exit(f"cannot read if_buffer: {error}")
    sinks = netlist.between(devices, netlist.NMOS, {"if_p", "if_n"}, {"vss"})
    if {device.drain for device in sinks} != {"if_p", "if_n"}:
        sys.exit("if_buffer has no sink from each of if_p and if_n to vss")
    return sinks


# Read the run's core and the follower sinks
run = command.Run("invariants")
flat, groups = command.core(run)
run.write("mixer.spice", run.mixer_with_flat_core(netlist.write_subcircuit(flat, netlist.CORE_PORTS)))
sinks = follower_sinks(run)
print(f"follower sinks {', '.join(device.name for device in sinks)}", flush=True)

# Save the nets and each finger's probes by the names found
nets = {"x", "y", "gate_p", "gate_n", "d_p", "d_n"}
for role in ("transconductors", "switches"):
    for device in groups[role]:
        nets.update((device.drain, device.source))
saves = ["save v(if_p) v(if_n) " + " ".join(f"v({node(net)})" for net in sorted(nets) if node(net) != "0")]
saves += [f"save {probe(device, 'vdss')}" for device in groups["transconductors"]]
saves += [f"save {probe(device, 'vdss')} {probe(device, 'ids')}" for device in groups["switches"]]
saves += [f"save {probe(device, 'ids')}" for device in groups["limiters"]]
saves += [f"save {probe(device, 'vdss', 'xdut.xbuffer')}" for device in sinks]
save_lines = "\n".join(saves)

# Write the deck
deck = f"""invariants: saturation and latching from -14 dBm up to compression
.include {run.header}
.include mixer.spice

* Mixer with its baseband filter load and the LO at 0 dBm from 100 ohm
{command.MIXER_INSTANCE}
{bursts.sources()}
.option method=gear reltol=1e-4
.control
set filetype=binary
{save_lines}
{bursts.control({"if": ("if_p", "if_n")})}
write invariants.raw
echo "simulation = 1"
.endc
.end
"""
figures = run.ngspice("invariants.sp", deck)
if dict(figures).get("simulation") != 1:
    sys.exit(f"the transient did not finish; see {run.path('invariants.log')}")
levels = [value for name, value in figures if name == "burst_dbm"]

# Read the run
try:
    plot = raw.read_last_plot(run.path("invariants.raw"))
    time = plot["time"]
    output = plot["if_p"] - plot["if_n"]
    steps, p1db = bursts.measure(time, levels, {"if": output})

    # Margin of each finger over the whole LO cycle
    def margin(device):
        return voltage(plot, device.drain) - voltage(plot, device.source) - vector(plot, device, "vdss")

    gm_margins = {device.name: margin(device) for device in groups["transconductors"]}
    sink_margins = {
        device.name: plot[device.drain] - vector(plot, device, "vdss", "xdut.xbuffer") for device in sinks
    }
    lo = plot["xdut.gate_p"] - plot["xdut.gate_n"]
    across = plot["xdut.x"] - plot["xdut.y"]
    limiter = numpy.sum([numpy.abs(vector(plot, device, "ids")) for device in groups["limiters"]], axis=0)

    # Conducting switch of each pair, the side with the larger current, and its least finger
    conducting = []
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
        conducting.append(margins.conducting_margin(sides))
    quad = numpy.minimum(*conducting)

    # Margins of each burst
    for step in steps:
        burst = bursts.mask(time, step)
        step["gm_finger"], step["gm"] = margins.least_finger(gm_margins, burst)

        # Transconductor margin at the LO crossings
        crossing_values = {name: margins.at_crossings(lo, values, burst) for name, values in gm_margins.items()}
        count = min(len(values) for values in crossing_values.values())
        if count < 100:
            sys.exit(f"only {count} LO crossings found in the burst at {step['level']:.2f} dBm")
        step["gm_crossing"] = min(float(values.min()) for values in crossing_values.values())
        step["quad"] = float(quad[burst].min())
        step["sink_finger"], step["sink"] = margins.least_finger(sink_margins, burst)
        step["peak_xy"] = float(numpy.abs(across[burst]).max())
        step["limiter"] = float(limiter[burst].max())
except (KeyError, ValueError) as error:
    sys.exit(f"cannot measure {run.path('invariants.raw')}: {error}")

# Report each burst
print("burst  level dBm  compression dB  gm mV  gm at crossings mV  quad mV  sink mV  residue mV  counted")
for index, step in enumerate(steps):
    print(
        f"{index:5d}  {step['level']:9.2f}  {step['compression']:14.3f}  {1e3 * step['gm']:5.1f}  "
        f"{1e3 * step['gm_crossing']:18.1f}  {1e3 * step['quad']:7.1f}  {1e3 * step['sink']:7.1f}  "
        f"{1e3 * step['residues']['if']:10.3f}  {'yes' if step['counted'] else 'no, ' + ('reference' if step['level'] < bursts.FIRST_DBM else 'above compression')}",
        flush=True,
    )

# Report the worst of the bursts up to compression, and where each lies
counted = [step for step in steps if step["counted"]]
worst = {
    key: min(counted, key=lambda step: step[key]) for key in ("gm", "gm_crossing", "quad", "sink")
}
worst_residue = max(counted, key=lambda step: step["residues"]["if"])
saturation = min(counted, key=lambda step: min(step["gm"], step["quad"]))
print(f"least transconductor finger {worst['gm']['gm_finger']}, least sink {worst['sink']['sink_finger']}", flush=True)
results = (
    ("bursts_run", len(steps), 0),
    ("p1db_dbm", p1db, 3),
    ("gm_margin_crossing_mv", 1e3 * worst["gm_crossing"]["gm_crossing"], 2),
    ("gm_margin_cycle_mv", 1e3 * worst["gm"]["gm"], 2),
    ("quad_margin_mv", 1e3 * worst["quad"]["quad"], 2),
    ("quad_margin_level_dbm", worst["quad"]["level"], 2),
    ("sink_margin_mv", 1e3 * worst["sink"]["sink"], 2),
    ("sink_margin_level_dbm", worst["sink"]["level"], 2),
    ("peak_xy_mv", 1e3 * max(step["peak_xy"] for step in counted), 2),
    ("limiter_peak_ua", 1e6 * max(step["limiter"] for step in counted), 3),
    ("sat_margin_mv", 1e3 * min(saturation["gm"], saturation["quad"]), 2),
    ("sat_margin_level_dbm", saturation["level"], 2),
    ("latch_residue_mv", 1e3 * worst_residue["residues"]["if"], 3),
    ("latch_residue_level_dbm", worst_residue["level"], 2),
)
bursts.report(results)

# Drop the raw file, which holds every finger's probes
os.remove(run.path("invariants.raw"))
