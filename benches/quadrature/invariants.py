"""Saturation and latching of the quadrature version from -14 dBm up to compression"""

import os
import sys

import numpy

import iq  # noqa: I001, puts the project root on the path
import bursts
from measure import margins, raw

# Transconductors by drain, and each drain's four switches by channel and gate,
# as paths inside the quadrature core
TRANSCONDUCTORS = {"xcore.d_p": "xcore.xgm.xgm_p", "xcore.d_n": "xcore.xgm.xgm_n"}
SWITCHES = {
    "xcore.d_p": {
        "i": {"gate_ip": ("xcore.xquad_i.xsw_px", "x_i"), "gate_in": ("xcore.xquad_i.xsw_py", "y_i")},
        "q": {"gate_qp": ("xcore.xquad_q.xsw_px", "x_q"), "gate_qn": ("xcore.xquad_q.xsw_py", "y_q")},
    },
    "xcore.d_n": {
        "i": {"gate_ip": ("xcore.xquad_i.xsw_ny", "y_i"), "gate_in": ("xcore.xquad_i.xsw_nx", "x_i")},
        "q": {"gate_qp": ("xcore.xquad_q.xsw_ny", "y_q"), "gate_qn": ("xcore.xquad_q.xsw_nx", "x_q")},
    },
}
LIMITERS = ("xcore.xload_i.xclamp_x", "xcore.xload_i.xclamp_y", "xcore.xload_q.xclamp_x", "xcore.xload_q.xclamp_y")

# Follower sinks by their output
SINKS = {
    "if_i_p": "xbuffer_i.xsink_p",
    "if_i_n": "xbuffer_i.xsink_n",
    "if_q_p": "xbuffer_q.xsink_p",
    "if_q_n": "xbuffer_q.xsink_n",
}


def probe(device, quantity):
    return f"@n.xdut.{device}.nsg13_lv_nmos[{quantity}]"


def vector(plot, device, quantity):
    # ngspice writes a device probe as a current or a voltage by its unit
    kind = "i" if quantity == "ids" else "v"
    return plot[f"{kind}({probe(device, quantity)})"]


# Write the netlist and the deck
run = iq.command.Run("invariants")
run.write("mixer_iq.spice", iq.mixer_text(run))
switches = [(device, drain) for channels in SWITCHES.values() for gates in channels.values() for device, drain in gates.values()]
saves = ["save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(xdut.xcore.d_p) v(xdut.xcore.d_n) v(xdut.x_i) v(xdut.y_i) v(xdut.x_q) v(xdut.y_q)"]
saves += [f"save {probe(device, 'vdss')}" for device in TRANSCONDUCTORS.values()]
saves += [f"save {probe(device, 'vdss')} {probe(device, 'ids')}" for device, _ in switches]
saves += [f"save {probe(device, 'ids')}" for device in LIMITERS]
saves += [f"save {probe(device, 'vdss')}" for device in SINKS.values()]
save_lines = "\n".join(saves)
deck = f"""invariants: saturation and latching from -14 dBm up to compression
.include {run.header}
.include mixer_iq.spice

{iq.INSTANCE}
{iq.LO}
{bursts.sources()}
.option method=gear reltol=1e-4
.control
set filetype=binary
{save_lines}
{bursts.control({"i": ("if_i_p", "if_i_n"), "q": ("if_q_p", "if_q_n")})}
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
    outputs = {channel: plot[f"if_{channel}_p"] - plot[f"if_{channel}_n"] for channel in "iq"}
    steps, p1db = bursts.measure(time, levels, outputs)

    # Transconductor margins over the whole LO cycle
    gm_margins = {
        device: plot[f"xdut.{drain}"] - vector(plot, device, "vdss") for drain, device in TRANSCONDUCTORS.items()
    }
    sink_margins = {device: plot[output] - vector(plot, device, "vdss") for output, device in SINKS.items()}

    # Conducting switch of each drain's four, the one with the largest current
    conducting = {}
    for drain, channels in SWITCHES.items():
        sides = {}
        for gates in channels.values():
            for gate, (device, node) in gates.items():
                margin = plot[f"xdut.{node}"] - plot[f"xdut.{drain}"] - vector(plot, device, "vdss")
                sides[gate] = ({device: vector(plot, device, "ids")}, {device: margin})
        conducting[drain] = margins.conducting_margin(sides)
    limiter = numpy.max([numpy.abs(vector(plot, device, "ids")) for device in LIMITERS], axis=0)

    # Margins of each burst
    for step in steps:
        burst = bursts.mask(time, step)
        step["gm_device"], step["gm"] = margins.least_finger(gm_margins, burst)
        step["quad_drain"], step["quad"] = margins.least_finger(conducting, burst)
        step["sink_device"], step["sink"] = margins.least_finger(sink_margins, burst)
        step["peaks"] = {
            channel: float(numpy.abs(plot[f"xdut.x_{channel}"] - plot[f"xdut.y_{channel}"])[burst].max())
            for channel in "iq"
        }
        step["limiter"] = float(limiter[burst].max())
except (KeyError, ValueError) as error:
    sys.exit(f"cannot measure {run.path('invariants.raw')}: {error}")

# Report each burst
print("burst  level dBm  compression dB  gm mV  quad mV  sink mV  residue I mV  residue Q mV  counted")
for index, step in enumerate(steps):
    print(
        f"{index:5d}  {step['level']:9.2f}  {step['compression']:14.3f}  {1e3 * step['gm']:5.1f}  "
        f"{1e3 * step['quad']:7.1f}  {1e3 * step['sink']:7.1f}  {1e3 * step['residues']['i']:12.3f}  "
        f"{1e3 * step['residues']['q']:12.3f}  {'yes' if step['counted'] else 'no, ' + ('reference' if step['level'] < bursts.FIRST_DBM else 'above compression')}",
        flush=True,
    )

# Report the worst of the bursts up to compression, and where each lies
counted = [step for step in steps if step["counted"]]
worst = {key: min(counted, key=lambda step: step[key]) for key in ("gm", "quad", "sink")}
residue = {channel: max(counted, key=lambda step: step["residues"][channel]) for channel in "iq"}
saturation = min(counted, key=lambda step: min(step["gm"], step["quad"]))
print(
    f"least transconductor {worst['gm']['gm_device']}, conducting switch from {worst['quad']['quad_drain']}, "
    f"least sink {worst['sink']['sink_device']}",
    flush=True,
)
results = (
    ("bursts_run", len(steps), 0),
    ("p1db_dbm", p1db, 3),
    ("gm_margin_cycle_mv", 1e3 * worst["gm"]["gm"], 2),
    ("quad_margin_mv", 1e3 * worst["quad"]["quad"], 2),
    ("quad_margin_level_dbm", worst["quad"]["level"], 2),
    ("sink_margin_mv", 1e3 * worst["sink"]["sink"], 2),
    ("sink_margin_level_dbm", worst["sink"]["level"], 2),
    ("peak_xy_i_mv", 1e3 * max(step["peaks"]["i"] for step in counted), 2),
    ("peak_xy_q_mv", 1e3 * max(step["peaks"]["q"] for step in counted), 2),
    ("limiter_peak_ua", 1e6 * max(step["limiter"] for step in counted), 3),
    ("latch_residue_i_mv", 1e3 * residue["i"]["residues"]["i"], 3),
    ("latch_residue_q_mv", 1e3 * residue["q"]["residues"]["q"], 3),
    ("sat_margin_mv", 1e3 * min(saturation["gm"], saturation["quad"]), 2),
    ("sat_margin_level_dbm", saturation["level"], 2),
    ("latch_residue_mv", 1e3 * max(residue["i"]["residues"]["i"], residue["q"]["residues"]["q"]), 3),
)
bursts.report(results)

# Drop the raw file, which holds every device's probes
os.remove(run.path("invariants.raw"))
