"""Quadrature gain bench figures"""

import math
import os
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "post"))
import common  # noqa: E402
from measure import edges, spectrum  # noqa: E402

# Gate nodes in the order the LO hands the transconductor current on
PHASES = ("xdut.gate_qp", "xdut.gate_ip", "xdut.gate_qn", "xdut.gate_in")

# Read the run
plot = common.read("gain.raw")
start = 60e-9
stop = start + common.WINDOW
time = plot["time"]

# Gain and phase of each channel at the output and across the IF nodes
channels = {}
for channel in ("i", "q"):
    output = common.differential(plot, f"if_{channel}_p", f"if_{channel}_n")
    nodes = common.differential(plot, f"xdut.x_{channel}", f"xdut.y_{channel}")
    phasor = complex(spectrum.phasors(time, output, start, common.WINDOW, [common.IF_FREQUENCY])[0])
    channels[channel] = phasor
    common.report(f"cg_{channel}_db", common.gain_db(abs(phasor), -30), 3)
    node_gain = common.line(plot, nodes, start, common.IF_FREQUENCY) / (common.open_circuit(-30) / 2)
    common.report(f"gnode_{channel}", node_gain, 3)
    common.report(f"x_{channel}_dc", common.mean(plot, plot[f"xdut.x_{channel}"], start))
    common.report(f"y_{channel}_dc", common.mean(plot, plot[f"xdut.y_{channel}"], start))

# Errors of Q against I
# The Q channel's LO leads the I channel's by 90 degrees, so with the RF above
# the LO its IF lags by 90 degrees.
gain_error = 20 * math.log10(abs(channels["i"]) / abs(channels["q"]))
lag = math.degrees(math.remainder(numpy.angle(channels["i"]) - numpy.angle(channels["q"]), 2 * math.pi))
common.report("iq_gain_error_db", gain_error, 3)
common.report("iq_phase_error_deg", lag - 90, 3)

# Overlap of each hand-over between adjacent phases
least = None
for index, ending in enumerate(PHASES):
    starting = PHASES[(index + 1) % len(PHASES)]
    values = edges.overlaps(time, plot[ending], plot[starting], start, stop)
    if values.size < 100:
        raise SystemExit(f"only {values.size} hand-overs from {ending} to {starting} in the window")
    print(f"hand-over {ending} to {starting}: {1e12 * values.min():.2f} to {1e12 * values.max():.2f} ps")
    least = values.min() if least is None else min(least, values.min())
common.report("overlap_ps", 1e12 * least, 2)

# Levels of the quad gates
window = (time >= start) & (time < stop)
for phase in PHASES:
    name = phase.split(".")[-1]
    common.report(f"{name}_high", float(plot[phase][window].max()))
    common.report(f"{name}_low", float(plot[phase][window].min()))
common.report("v_locm", common.mean(plot, plot["xdut.v_locm"], start))
common.report("v_gate", common.mean(plot, plot["xdut.xlo.v_gate"], start))

# Drift of v_locm and the quad gate level across the window, first and last 10 ns
# Both still settle from the LO start at 60 ns. In a 310 ns run of this
# stimulus the gain over the window from 260 ns lay 0.015 dB (I) and
# 0.012 dB (Q) below this window's at tt, with -1.9 mV of v_locm drift and
# -4.4 mV of gate level drift across this one, and 0.020 and 0.024 dB below
# at ss_cold (-2.4 and -6.1 mV). The I/Q gain error moved by 0.004 dB.
for name, net in (("v_locm", "xdut.v_locm"), ("v_gate", "xdut.xlo.v_gate")):
    values = plot[net]
    drift = common.mean(plot, values, start + 40e-9, 10e-9) - common.mean(plot, values, start, 10e-9)
    common.report(f"{name}_drift_mv", 1e3 * drift, 3)

# Supply power with the LO running; ibias is drawn from vdd in this bench
current = -common.mean(plot, plot["i(vdd)"], start)
common.report("supply_mw", 1e3 * current * common.mean(plot, plot["vdd"], start))
