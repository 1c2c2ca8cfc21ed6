"""Model fitting bench"""

import math
import os
import sys

import numpy

import command
import model_deck
from measure import figures, fitting, netlist, spectrum

# Levels of the held-node runs: RF, LO, both in dBm
# The higher RF level gives v_3 and the lower LO drive gives v_sw, each
# against the first run.
HELD_RUNS = (("reference", -30, 0), ("strong_rf", -16, 0), ("weak_lo", -30, -12))
HELD_START = 60e-9

# RF levels of the free-node runs in dBm, the second near the transistors'
# P1dB at the four corners
FREE_RUNS = (("reference", -30), ("strong_rf", -9))

# v_5 that leaves the fifth-order term out, the model's default
NO_FIFTH_ORDER = 1e6

# Frequencies of the small-signal fits
RF_PORT_FREQUENCY = 2.42e9
LO_PORT_FREQUENCY = 2.4e9
NODE_FREQUENCY = 20e6
POLE_FREQUENCY = 200e6
HOLD_OFFSETS = (0.0, 0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.08, 0.1, 0.125, 0.15, 0.2, 0.25, 0.3, 0.4)

# Limiter sweep across x-y
LIMITER_STOP = 1.2
LIMITER_STEP = 0.002

# Load of the follower, differential
LOAD_RESISTANCE = 10e3
LOAD_CAPACITANCE = 1e-12

# IIP3 and P1dB stimuli of the transistor benches
IIP3_LEVELS = (-32, -27)
IIP3_START = 250e-9
P1DB_REFERENCE = -30
P1DB_STEPS = tuple(range(-18, -2))

run = command.Run("model")
model_deck.check_osdi()
netlist_path = os.environ["SIGNOFF_NETLIST"]
mixer_path = os.path.join(command.ROOT, "cells", "mixer.spice")
includes = f".include {run.header}\n.include {netlist_path}\n.include {mixer_path}\n"
fitted = {"f_lo": model_deck.LO_FREQUENCY}


def figure_map(deck_name, deck, names):
    """Run a deck and return its figures by name, insisting on each name."""
    found = dict(run.ngspice(deck_name, deck))
    missing = [name for name in names if name not in found]
    if missing:
        sys.exit(f"{deck_name} printed no {', '.join(missing)}; see {run.path(deck_name)}")
    return found


def echo(name, expression):
    return f'let {name} = {expression}\necho "{name} = $&{name}"'


# Find the operating point and the port admittances of the whole mixer
# The port sources stand at 0 V, where the terminated ports settle, since
# every port is AC-coupled inside.
print("step 1: operating point and port admittances", flush=True)
deck = f"""model: operating point and port admittances
{includes}
xdut rf_p rf_n lo_p lo_n if_p if_n ibias vdd 0 mixer
vdd vdd 0 {{vdd}}
ibias vdd ibias 50u
rload if_p if_n {LOAD_RESISTANCE:g}
cload if_p if_n {LOAD_CAPACITANCE:g}
vrf_p rf_p 0 dc 0 ac 1
vrf_n rf_n 0 dc 0 ac 1 180
vlo_p lo_p 0 dc 0 ac 0
vlo_n lo_n 0 dc 0 ac 0 180
.option reltol=1e-4
.control
op
{echo("x_dc", "v(xdut.x)")}
{echo("y_dc", "v(xdut.y)")}
{echo("if_p_dc", "v(if_p)")}
{echo("if_n_dc", "v(if_n)")}
{echo("v_locm", "v(xdut.v_locm)")}
ac lin 1 {RF_PORT_FREQUENCY:g} {RF_PORT_FREQUENCY:g}
{echo("rf_conductance", "real(-i(vrf_p) / v(rf_p))")}
{echo("rf_susceptance", "imag(-i(vrf_p) / v(rf_p))")}
alter vrf_p acmag=0
alter vrf_n acmag=0
alter vlo_p acmag=1
alter vlo_n acmag=1
ac lin 1 {LO_PORT_FREQUENCY:g} {LO_PORT_FREQUENCY:g}
{echo("lo_conductance", "real(-i(vlo_p) / v(lo_p))")}
{echo("lo_susceptance", "imag(-i(vlo_p) / v(lo_p))")}
.endc
.end
"""
point = figure_map(
    "operating.sp",
    deck,
    ("x_dc", "y_dc", "if_p_dc", "if_n_dc", "v_locm", "rf_conductance", "rf_susceptance", "lo_conductance", "lo_susceptance"),
)
fitted["r_in"], fitted["c_in"] = fitting.parallel_rc(
    complex(point["rf_conductance"], point["rf_susceptance"]), RF_PORT_FREQUENCY
)
fitted["r_lo"], fitted["c_lo"] = fitting.parallel_rc(
    complex(point["lo_conductance"], point["lo_susceptance"]), LO_PORT_FREQUENCY
)
fitted["v_if_dc"] = (point["if_p_dc"] + point["if_n_dc"]) / 2
print(f"x at {point['x_dc']:.4f} V, y at {point['y_dc']:.4f} V, v_locm at {point['v_locm']:.4f} V", flush=True)


# Run the core with x and y held, at each RF and LO level
print("step 2: core with x and y held, three transients", flush=True)
steps = []
for name, rf_dbm, lo_dbm in HELD_RUNS:
    steps.append(f"alterparam rf_half = {model_deck.half_amplitude(rf_dbm):.6g}")
    steps.append(f"alterparam lo_half = {model_deck.half_amplitude(lo_dbm):.6g}")
    steps.append("reset")
    steps.append("tran 5p 110n 0 5p")
    steps.append(f"write held.raw {' '.join(f'v({net})' for net in ('rf_p', 'rf_n', 'lo_p', 'lo_n', 'gate_p', 'gate_n'))} i(vhold_x) i(vhold_y)")
    steps.append(f'echo "held run {name} done"')
held_control = "\n".join(steps)
deck = f"""model: core with x and y held at their DC levels
{includes}
xbias ibias vb_rf v_inj v_locm vb_sf vdd 0 bias
xlo lo_p lo_n gate_p gate_n v_locm vdd 0 lo_buffer
xcore rf_p rf_n gate_p gate_n x y vb_rf v_inj vdd 0 core
vdd vdd 0 {{vdd}}
ibias vdd ibias 50u
vhold_x x 0 dc {point['x_dc']:.6g}
vhold_y y 0 dc {point['y_dc']:.6g}
.param rf_half=0.01 lo_half=0.4472
vlo_p lo_source_p 0 sin(0 {{lo_half}} {model_deck.LO_FREQUENCY:g})
vlo_n lo_source_n 0 sin(0 {{-lo_half}} {model_deck.LO_FREQUENCY:g})
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50
vrf_p rf_source_p 0 sin(0 {{rf_half}} {model_deck.RF_FREQUENCY:g})
vrf_n rf_source_n 0 sin(0 {{-rf_half}} {model_deck.RF_FREQUENCY:g})
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50
.option method=gear reltol=1e-4
.control
set filetype=binary
set appendwrite
save v(rf_p) v(rf_n) v(lo_p) v(lo_n) v(gate_p) v(gate_n) i(vhold_x) i(vhold_y)
{held_control}
.endc
.end
"""
run.ngspice("held.sp", deck)
plots = model_deck.read_plots(run, "held.raw", len(HELD_RUNS))


def held_lines(plot):
    """RF gate amplitude, LO port amplitude, IF current and the gate and LO phasors of one run."""

    def phasor(values, frequency):
        return complex(spectrum.phasors(plot["time"], values, HELD_START, model_deck.WINDOW, [frequency])[0])

    rf = abs(phasor((plot["rf_p"] - plot["rf_n"]) / 2, model_deck.RF_FREQUENCY))
    lo = phasor(plot["lo_p"] - plot["lo_n"], model_deck.LO_FREQUENCY)
    gate = phasor(plot["gate_p"] - plot["gate_n"], model_deck.LO_FREQUENCY)

    # Take the differential half of the held currents
    rf_phasor = phasor((plot["rf_p"] - plot["rf_n"]) / 2, model_deck.RF_FREQUENCY)
    current_phasor = phasor((plot["i(vhold_x)"] - plot["i(vhold_y)"]) / 2, model_deck.IF_FREQUENCY)
    return {
        "rf": abs(rf_phasor),
        "lo": lo,
        "gate": gate,
        "current": abs(current_phasor),
        "rf_phasor": rf_phasor,
        "current_phasor": current_phasor,
    }


held = {name: held_lines(plot) for (name, _, _), plot in zip(HELD_RUNS, plots)}
for name, values in held.items():
    print(
        f"{name}: RF {1e3 * values['rf']:.3f} mV, LO {abs(values['lo']):.4f} V, "
        f"IF current {1e6 * values['current']:.3f} uA",
        flush=True,
    )
reference, strong, weak = held["reference"], held["strong_rf"], held["weak_lo"]

# Fit v_sw, then v_3, then g_c with both in place
try:
    fitted["v_sw"] = fitting.switching_voltage(
        abs(reference["lo"]), reference["current"], abs(weak["lo"]), weak["current"], reference["rf"], weak["rf"]
    )
    fitted["v_3"] = fitting.third_order_voltage(
        reference["rf"], reference["current"], strong["rf"], strong["current"]
    )
    fitted["g_c"] = fitting.conversion_transconductance(
        reference["current"], reference["rf"], abs(reference["lo"]), fitted["v_sw"], fitted["v_3"]
    )
except ValueError as error:
    sys.exit(f"cannot fit the conversion: {error}")

# Take theta from the gate drive against the LO port
fitted["theta_deg"] = fitting.lag_degrees(reference["lo"], reference["gate"])
print(f"gate drive {1e3 * abs(reference['gate']) / 2:.1f} mV peak a gate at the fundamental", flush=True)

# Take the rest of the conversion's lag from the IF current's phase
# The held current's phase against the RF and LO ports holds the whole lag
# of the conversion, the transconductor, the d_p node and the quad's
# steering included. What exceeds the gate drive's lag goes on the RF path.
try:
    fitted["theta_rf_deg"] = fitting.rf_lag_degrees(
        reference["rf_phasor"], reference["lo"], reference["current_phasor"], fitted["theta_deg"]
    )
except ValueError as error:
    sys.exit(f"cannot fit theta_rf_deg: {error}")
print(f"conversion lags {fitted['theta_deg'] - fitted['theta_rf_deg']:.2f} degrees net at the ports", flush=True)


# Measure the IF node with the injection loop closed, the quad held at each offset
# The gates are held at v_locm plus and minus an offset through 10 ohm, as in
# the switched state of the loop gain bench. The node's conductance falls
# from the crossing to the switched state, so r_eff and c_if are the means of
# the conductance and susceptance over one LO period of the gate drive, each
# interpolated at the gate offset of that instant.
print("step 3: IF node impedance and limiter sweep", flush=True)
steps = []
for index, offset in enumerate(HOLD_OFFSETS):
    steps.append(f"alterparam hold_offset = {offset}")
    steps.append("reset")
    steps.append("op")
    steps.append(echo(f"held_gate_difference_{index}", "v(xdut.gate_p) - v(xdut.gate_n)"))
    steps.append(f"ac lin 1 {NODE_FREQUENCY:g} {NODE_FREQUENCY:g}")
    steps.append(echo(f"node_conductance_{index}", "real(1 / (v(xdut.x) - v(xdut.y)))"))
    steps.append("destroy all")
    steps.append(f"ac lin 1 {POLE_FREQUENCY:g} {POLE_FREQUENCY:g}")
    steps.append(echo(f"pole_susceptance_{index}", "imag(1 / (v(xdut.x) - v(xdut.y)))"))
    steps.append("destroy all")
node_control = "\n".join(steps)
deck = f"""model: IF node impedance across x-y
{includes}
xdut rf_p rf_n lo_p lo_n if_p if_n ibias vdd 0 mixer
vdd vdd 0 {{vdd}}
ibias vdd ibias 50u
rload if_p if_n {LOAD_RESISTANCE:g}
cload if_p if_n {LOAD_CAPACITANCE:g}
rlo_p lo_p 0 50
rlo_n lo_n 0 50
rrf_p rf_p 0 50
rrf_n rf_n 0 50
.param hold_offset=0
bhold_p hold_p 0 v = v(xdut.v_locm) + hold_offset
bhold_n hold_n 0 v = v(xdut.v_locm) - hold_offset
rhold_p hold_p xdut.gate_p 10
rhold_n hold_n xdut.gate_n 10
iinject xdut.y xdut.x dc 0 ac 1
.option reltol=1e-4
.control
{node_control}
.endc
.end
"""
names = [f"{kind}_{index}" for index in range(len(HOLD_OFFSETS)) for kind in ("node_conductance", "pole_susceptance")]
node = figure_map("node.sp", deck, names)

# Average over one LO period of the reference run's gate drive
plot = plots[0]
time = numpy.linspace(HELD_START, HELD_START + 1 / model_deck.LO_FREQUENCY, 256, endpoint=False)
offset = numpy.abs(numpy.interp(time, plot["time"], (plot["gate_p"] - plot["gate_n"]) / 2))
if offset.max() > HOLD_OFFSETS[-1]:
    sys.exit(f"the gate drive reaches {offset.max():.3f} V, beyond the held offsets")
conductance = numpy.interp(offset, HOLD_OFFSETS, [node[f"node_conductance_{i}"] for i in range(len(HOLD_OFFSETS))])
susceptance = numpy.interp(offset, HOLD_OFFSETS, [node[f"pole_susceptance_{i}"] for i in range(len(HOLD_OFFSETS))])
fitted["r_eff"] = 1 / float(conductance.mean())
fitted["c_if"] = float(susceptance.mean()) / (2 * math.pi * POLE_FREQUENCY)
print(
    f"node resistance {1 / node['node_conductance_0']:.1f} ohm at the crossing, "
    f"{1 / node[f'node_conductance_{len(HOLD_OFFSETS) - 1}']:.1f} ohm at {HOLD_OFFSETS[-1]} V, "
    f"{fitted['r_eff']:.1f} ohm over the LO period",
    flush=True,
)

# Sweep the core's limiters across x-y, symmetric about the node's DC level
flat, groups = command.core(run)
names = {device.name for device in groups["limiters"]}
limiter = netlist.Subcircuit("limiters", ["x", "y", "vss"], [element for element in flat.elements if element.name in names], None)
stray = {net for element in limiter.elements for net in element.nets} - {"x", "y", "vss"}
if stray:
    sys.exit(f"limiters reach nets {sorted(stray)} besides x, y and vss")
deck = f"""model: limiter current across x-y
.include {run.header}
{netlist.write_subcircuit(limiter)}
xlimiters x y 0 limiters
vacross across 0 dc 0
bx x 0 v = {(point['x_dc'] + point['y_dc']) / 2:.6g} + v(across) / 2
by y 0 v = {(point['x_dc'] + point['y_dc']) / 2:.6g} - v(across) / 2
.option reltol=1e-4
.control
set filetype=binary
dc vacross 0 {LIMITER_STOP:g} {LIMITER_STEP:g}
write limiter.raw v(x) v(y) i(bx)
.endc
.end
"""
run.ngspice("limiter.sp", deck)
sweep = model_deck.read_plots(run, "limiter.raw", 1)[0]
try:
    fitted["v_lim"] = fitting.soft_limit(sweep["x"] - sweep["y"], sweep["i(bx)"], fitted["r_eff"])
except ValueError as error:
    sys.exit(f"cannot fit v_lim: {error}")


# Run the core with x and y free, at a low and a high RF level
# The node compresses more than the held core and the limiters explain. A
# current driven across x-y with the RF off compresses the node more than
# the RF does at the same swing, so the fit drives the node through the core
# as the mixer does. The followers, which compress by a few hundredths of a
# dB there, are left out.
print("step 3b: core with x and y free, two transients", flush=True)
steps = []
for name, rf_dbm in FREE_RUNS:
    steps.append(f"alterparam rf_half = {model_deck.half_amplitude(rf_dbm):.6g}")
    steps.append("reset")
    steps.append("tran 5p 110n 0 5p")
    steps.append("write free.raw v(rf_p) v(rf_n) v(x) v(y)")
    steps.append(f'echo "free run {name} done"')
free_control = "\n".join(steps)
deck = f"""model: core with x and y free
{includes}
xbias ibias vb_rf v_inj v_locm vb_sf vdd 0 bias
xlo lo_p lo_n gate_p gate_n v_locm vdd 0 lo_buffer
xcore rf_p rf_n gate_p gate_n x y vb_rf v_inj vdd 0 core
vdd vdd 0 {{vdd}}
ibias vdd ibias 50u
.param rf_half=0.01
vlo_p lo_source_p 0 sin(0 {model_deck.half_amplitude(0):.6g} {model_deck.LO_FREQUENCY:g})
vlo_n lo_source_n 0 sin(0 {-model_deck.half_amplitude(0):.6g} {model_deck.LO_FREQUENCY:g})
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50
vrf_p rf_source_p 0 sin(0 {{rf_half}} {model_deck.RF_FREQUENCY:g})
vrf_n rf_source_n 0 sin(0 {{-rf_half}} {model_deck.RF_FREQUENCY:g})
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50
.option method=gear reltol=1e-4
.control
set filetype=binary
set appendwrite
save v(rf_p) v(rf_n) v(x) v(y)
{free_control}
.endc
.end
"""
run.ngspice("free.sp", deck)
free = []
for (name, rf_dbm), plot in zip(FREE_RUNS, model_deck.read_plots(run, "free.raw", len(FREE_RUNS))):
    rf = model_deck.line(plot, (plot["rf_p"] - plot["rf_n"]) / 2, model_deck.RF_FREQUENCY, HELD_START)
    node = model_deck.line(plot, plot["x"] - plot["y"], model_deck.IF_FREQUENCY, HELD_START)
    free.append((rf, node))
    print(f"free {name}: RF {1e3 * rf:.3f} mV, x-y {1e3 * node:.2f} mV", flush=True)

# Fit v_5 to the rest of the compression at the high level
# The low level's node amplitude, scaled by the RF and by the core's cubic
# term, is what the high level would give without the node's compression.
# Where the limiters' tanh alone compresses the node as much as the core
# does or more (ss_cold), no fifth-order term can help, and v_5 stays at its
# default, which leaves the term out.
(rf_low, node_low), (rf_high, node_high) = free
linear = node_low * fitting.cubic_fundamental(rf_high, fitted["v_3"]) / fitting.cubic_fundamental(rf_low, fitted["v_3"])
limited = fitting.node_readout_fundamental(linear, fitted["v_lim"], NO_FIFTH_ORDER)
print(
    f"node compressed {20 * math.log10(linear / node_high):.3f} dB at {1e3 * node_high:.1f} mV, "
    f"the tanh of v_lim alone {20 * math.log10(linear / limited):.3f} dB",
    flush=True,
)
if limited <= node_high:
    fitted["v_5"] = NO_FIFTH_ORDER
    print(f"v_5 left at {NO_FIFTH_ORDER:g} V, no term, so the model compresses the node more than the core", flush=True)
else:
    try:
        fitted["v_5"] = fitting.fifth_order_voltage(linear, node_high, fitted["v_lim"])
    except ValueError as error:
        sys.exit(f"cannot fit v_5: {error}")


# Measure the followers into their load, then their output impedance
print("step 4: followers", flush=True)
deck = f"""model: followers into 10 kohm parallel 1 pF
{includes}
xbias ibias vb_rf v_inj v_locm vb_sf vdd 0 bias
xbuffer x y if_p if_n vb_sf vdd 0 if_buffer
vdd vdd 0 {{vdd}}
ibias vdd ibias 50u
vx x 0 dc {point['x_dc']:.6g} ac 0.5
vy y 0 dc {point['y_dc']:.6g} ac 0.5 180
rload if_p if_n {LOAD_RESISTANCE:g}
cload if_p if_n {LOAD_CAPACITANCE:g}
iout if_n if_p dc 0 ac 0
.option reltol=1e-4
.control
ac lin 1 {model_deck.IF_FREQUENCY:g} {model_deck.IF_FREQUENCY:g}
{echo("loaded_gain_real", "real(v(if_p) - v(if_n))")}
{echo("loaded_gain_imaginary", "imag(v(if_p) - v(if_n))")}
alter vx acmag=0
alter vy acmag=0
alter iout acmag=1
ac lin 1 {model_deck.IF_FREQUENCY:g} {model_deck.IF_FREQUENCY:g}
{echo("output_real", "real(v(if_p) - v(if_n))")}
{echo("output_imaginary", "imag(v(if_p) - v(if_n))")}
.endc
.end
"""
follower = figure_map(
    "follower.sp", deck, ("loaded_gain_real", "loaded_gain_imaginary", "output_real", "output_imaginary")
)
omega = 2 * math.pi * model_deck.IF_FREQUENCY
load = 1 / (1 / LOAD_RESISTANCE + 1j * omega * LOAD_CAPACITANCE)
total = complex(follower["output_real"], follower["output_imaginary"])
source = 1 / (1 / total - 1 / load)
fitted["r_out"] = source.real / 2
if not fitted["r_out"] > 0:
    sys.exit(f"the followers' output impedance {source:.4g} ohm has no positive resistance")
loaded = abs(complex(follower["loaded_gain_real"], follower["loaded_gain_imaginary"]))
fitted["a_sf"] = loaded * abs(load + 2 * fitted["r_out"]) / abs(load)


# Print the card
for name in model_deck.PARAMETERS:
    print(f"{name} = {fitted[name]:.6g}")
card = model_deck.model_card(fitted)
run.write("mixer_card.spice", card + "\n")


# Compare the conversion gain of the transistors and the model
print("step 5: transistor and model gain decks", flush=True)
run.ngspice("gain_transistors.sp", model_deck.gain_deck("transistors", run.header, netlist_path))
cg_transistor = model_deck.gain_db(model_deck.read_plots(run, "gain.raw", 1)[0])
os.rename(run.path("gain.raw"), run.path("gain_transistors.raw"))
run.ngspice("gain_model.sp", model_deck.gain_deck("model", parameters=fitted))
cg_model = model_deck.gain_db(model_deck.read_plots(run, "gain.raw", 1)[0])
os.rename(run.path("gain.raw"), run.path("gain_model.raw"))
print(f"cg_transistor_db = {cg_transistor:.4f}")
print(f"cg_model_db = {cg_model:.4f}")
print(f"gain_error_db = {abs(cg_model - cg_transistor):.4f}")


# Run the model with the IIP3 bench's tones
print("step 6: model IIP3 and P1dB", flush=True)
_, loader = model_deck.preamble("model", None, None, fitted)
steps = []
for label, level, high_on in (("single", IIP3_LEVELS[0], 0), ("low", IIP3_LEVELS[0], 1), ("high", IIP3_LEVELS[1], 1)):
    steps.append(f"alterparam tone_half = {model_deck.half_amplitude(level):.6g}")
    steps.append(f"alterparam high_on = {high_on}")
    steps.append("reset")
    steps.append("tran 5p 300n 0 5p")
    steps.append("write iip3.raw v(if_p) v(if_n)")
iip3_control = "\n".join(steps)
deck = f"""model: two tones at 2.44 and 2.46 GHz
{card}
{model_deck.top("model")}
vlo_p lo_source_p 0 sin(0 {model_deck.half_amplitude(0):.6g} {model_deck.LO_FREQUENCY:g})
vlo_n lo_source_n 0 sin(0 {-model_deck.half_amplitude(0):.6g} {model_deck.LO_FREQUENCY:g})
.param tone_half=0.01 high_on=1
.param high_half={{high_on*tone_half}}
vlow_p rf_source_p low_p sin(0 {{tone_half}} 2.44g)
vhigh_p low_p 0 sin(0 {{high_half}} 2.46g)
vlow_n rf_source_n low_n sin(0 {{-tone_half}} 2.44g)
vhigh_n low_n 0 sin(0 {{-high_half}} 2.46g)
{model_deck.options("model")}
.control
{loader}set filetype=binary
set appendwrite
save v(if_p) v(if_n)
{iip3_control}
.endc
.end
"""
run.ngspice("iip3_model.sp", deck)
single, low, high = model_deck.read_plots(run, "iip3.raw", 3)
amplitudes = []
for plot in (low, high):
    values = model_deck.output(plot)
    amplitudes.append({f: model_deck.line(plot, values, f * 1e6, IIP3_START) for f in (20, 40, 60, 80)})
lower, upper = amplitudes
try:
    iip3, iip3_low, iip3_high = figures.iip3_dbm(IIP3_LEVELS[1], upper[40], upper[60], upper[20], upper[80])
    slopes = [figures.im3_slope(IIP3_LEVELS[0], lower[f], IIP3_LEVELS[1], upper[f]) for f in (20, 80)]
    for slope in slopes:
        figures.check_im3_slope(slope)
except ValueError as error:
    sys.exit(f"no model IIP3: {error}")
print(f"model IM3 slopes {slopes[0]:.3f} and {slopes[1]:.3f}", flush=True)
print(f"iip3_model_dbm = {iip3:.4f}")

# Run the model with the P1dB bench's levels
steps = []
for level in (P1DB_REFERENCE, *P1DB_STEPS):
    steps.append(f"alterparam rf_half = {model_deck.half_amplitude(level):.6g}")
    steps.append("reset")
    steps.append("tran 5p 110n 0 5p")
    steps.append("write p1db.raw v(if_p) v(if_n)")
p1db_control = "\n".join(steps)
deck = f"""model: compression at 2.42 GHz
{card}
{model_deck.top("model")}
vlo_p lo_source_p 0 sin(0 {model_deck.half_amplitude(0):.6g} {model_deck.LO_FREQUENCY:g})
vlo_n lo_source_n 0 sin(0 {-model_deck.half_amplitude(0):.6g} {model_deck.LO_FREQUENCY:g})
.param rf_half=0.01
vrf_p rf_source_p 0 sin(0 {{rf_half}} {model_deck.RF_FREQUENCY:g})
vrf_n rf_source_n 0 sin(0 {{-rf_half}} {model_deck.RF_FREQUENCY:g})
{model_deck.options("model")}
.control
{loader}set filetype=binary
set appendwrite
save v(if_p) v(if_n)
{p1db_control}
.endc
.end
"""
run.ngspice("p1db_model.sp", deck)
plots = model_deck.read_plots(run, "p1db.raw", 1 + len(P1DB_STEPS))
gains = [model_deck.gain_db(plot, level) for level, plot in zip((P1DB_REFERENCE, *P1DB_STEPS), plots)]
try:
    p1db = figures.p1db_dbm(list(P1DB_STEPS), gains[1:], gains[0])
except ValueError as error:
    sys.exit(f"no model P1dB: {error}")
print(f"p1db_model_dbm = {p1db:.4f}")
