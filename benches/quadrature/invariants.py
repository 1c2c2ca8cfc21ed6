"""Saturation and latching of the quadrature version under a -14 dBm burst"""

import os
import sys

import numpy

import iq
from measure import margins, raw, settling

# Burst from 100 to 150 ns, one IF period, which starts and ends at zero phase of 2.42 GHz
BURST = (100e-9, 150e-9)
WINDOW = 40e-9
BEFORE = 55e-9
AFTER = BURST[1] + 100e-9

# Transconductors by drain, and each drain's four switches by channel and gate
TRANSCONDUCTORS = {"d_p": "xgm.xgm_p", "d_n": "xgm.xgm_n"}
SWITCHES = {
    "d_p": {
        "i": {"gate_ip": ("xquad_i.xsw_px", "x_i"), "gate_in": ("xquad_i.xsw_py", "y_i")},
        "q": {"gate_qp": ("xquad_q.xsw_px", "x_q"), "gate_qn": ("xquad_q.xsw_py", "y_q")},
    },
    "d_n": {
        "i": {"gate_ip": ("xquad_i.xsw_ny", "y_i"), "gate_in": ("xquad_i.xsw_nx", "x_i")},
        "q": {"gate_qp": ("xquad_q.xsw_ny", "y_q"), "gate_qn": ("xquad_q.xsw_nx", "x_q")},
    },
}
LIMITERS = ("xload_i.xclamp_x", "xload_i.xclamp_y", "xload_q.xclamp_x", "xload_q.xclamp_y")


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
saves = ["save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(xdut.d_p) v(xdut.d_n) v(xdut.x_i) v(xdut.y_i) v(xdut.x_q) v(xdut.y_q)"]
saves += [f"save {probe(device, 'vdss')}" for device in TRANSCONDUCTORS.values()]
saves += [f"save {probe(device, 'vdss')} {probe(device, 'ids')}" for device, _ in switches]
saves += [f"save {probe(device, 'ids')}" for device in LIMITERS]
save_lines = "\n".join(saves)
deck = f"""invariants: saturation and latching under a -14 dBm burst
.include {run.header}
.include mixer_iq.spice

{iq.INSTANCE}
{iq.LO}
* Burst of -14 dBm at 2.42 GHz from 100 ns to 150 ns
* The second source cancels the first after 121 whole RF periods.
vburst_p rf_source_p stop_p sin(0 89.231m 2.42g 100n)
vstop_p stop_p 0 sin(0 -89.231m 2.42g 150n)
vburst_n rf_source_n stop_n sin(0 -89.231m 2.42g 100n)
vstop_n stop_n 0 sin(0 89.231m 2.42g 150n)
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50

.option method=gear reltol=1e-4
.control
set filetype=binary
{save_lines}
tran 5p 290n 0 5p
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

    # Transconductor margins over the whole LO cycle
    gm_margins = {
        device: plot[f"xdut.{drain}"] - vector(plot, device, "vdss") for drain, device in TRANSCONDUCTORS.items()
    }
    gm_device, gm_least = margins.least_finger(gm_margins, burst)

    # Conducting switch of each drain's four, the one with the largest current
    quad_least = {}
    for drain, channels in SWITCHES.items():
        sides = {}
        for gates in channels.values():
            for gate, (device, node) in gates.items():
                margin = plot[f"xdut.{node}"] - plot[f"xdut.{drain}"] - vector(plot, device, "vdss")
                sides[gate] = ({device: vector(plot, device, "ids")}, {device: margin})
        conducting = margins.conducting_margin(sides)
        quad_least[drain] = float(conducting[burst].min())
        print(f"conducting switch from {drain}: least margin {1e3 * quad_least[drain]:.2f} mV", flush=True)

    # Peak swing across each channel's IF nodes and the limiter current
    peaks = {channel: float(numpy.abs(plot[f"xdut.x_{channel}"] - plot[f"xdut.y_{channel}"]).max()) for channel in "iq"}
    limiter = max(float(numpy.abs(vector(plot, device, "ids")).max()) for device in LIMITERS)

    # IF DC of each channel before the burst and 100 ns after it ends
    residues = {}
    for channel in "iq":
        output = plot[f"if_{channel}_p"] - plot[f"if_{channel}_n"]
        before = settling.window_means(time, output, BEFORE, BEFORE + WINDOW, WINDOW)[1][0]
        after = settling.window_means(time, output, AFTER, AFTER + WINDOW, WINDOW)[1][0]
        residues[channel] = abs(after - before)
except (KeyError, ValueError) as error:
    sys.exit(f"cannot measure {run.path('invariants.raw')}: {error}")

# Report the figures
print(f"least transconductor {gm_device}", flush=True)
quad = min(quad_least.values())
results = (
    ("gm_margin_cycle_mv", 1e3 * gm_least, 2),
    ("quad_margin_mv", 1e3 * quad, 2),
    ("peak_xy_i_mv", 1e3 * peaks["i"], 2),
    ("peak_xy_q_mv", 1e3 * peaks["q"], 2),
    ("limiter_peak_ua", 1e6 * limiter, 3),
    ("latch_residue_i_mv", 1e3 * residues["i"], 3),
    ("latch_residue_q_mv", 1e3 * residues["q"], 3),
    ("sat_margin_mv", 1e3 * min(gm_least, quad), 2),
    ("latch_residue_mv", 1e3 * max(residues.values()), 3),
)
for name, value, digits in results:
    if not numpy.isfinite(value):
        sys.exit(f"{name} is not a finite number: {value}")
    print(f"{name} = {value:.{digits}f}")

# Drop the raw file, which holds every device's probes
os.remove(run.path("invariants.raw"))
