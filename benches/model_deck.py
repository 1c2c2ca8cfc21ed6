"""Decks around the mixer and its model"""

import os
import sys

import command
from measure import figures, raw, spectrum

# Model-card parameters of model/mixer.va, in the order they print
PARAMETERS = (
    "r_in",
    "c_in",
    "r_lo",
    "c_lo",
    "g_c",
    "v_3",
    "v_sw",
    "theta_deg",
    "f_lo",
    "r_eff",
    "c_if",
    "v_lim",
    "a_sf",
    "r_out",
    "v_if_dc",
    "theta_rf_deg",
    "v_5",
)
OSDI = os.path.join(command.ROOT, "build", "model", "mixer.osdi")
SOURCE = os.path.join(command.ROOT, "model", "mixer.va")

# Stimulus shared with the gain bench
LO_FREQUENCY = 2.4e9
RF_FREQUENCY = 2.42e9
IF_FREQUENCY = 20e6
WINDOW = 50e-9
GAIN_START = 60e-9


def check_osdi():
    """Stop unless the compiled model exists and is not older than its source."""
    if not os.path.isfile(OSDI):
        sys.exit(f"{OSDI} is missing; run make model")
    if os.path.getmtime(OSDI) < os.path.getmtime(SOURCE):
        sys.exit(f"{OSDI} is older than {SOURCE}; run make model")
    print(f"model from {OSDI}", flush=True)


def half_amplitude(power_dbm):
    """Half the open-circuit source voltage for an available power from 100 ohm."""
    return figures.available_to_open_circuit(power_dbm) / 2


def model_card(parameters):
    """The .model line of the fitted card."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        sys.exit(f"the model card lacks {', '.join(missing)}")
    values = " ".join(f"{name}={parameters[name]:.6g}" for name in PARAMETERS)
    return f".model mixer_card mixer {values}"


def options(kind):
    """Simulator options, tighter on the model, whose IM3 lines lie near the default error."""
    if kind == "model":
        return ".option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15"
    return ".option method=gear reltol=1e-4"


def top(kind):
    """The device under test with its sources and load, as a transistor mixer or as the model."""
    if kind == "transistors":
        device = "xdut rf_p rf_n lo_p lo_n if_p if_n ibias vdd 0 mixer\nvdd vdd 0 {vdd}\nibias vdd ibias 50u"
    elif kind == "model":
        device = "ndut rf_p rf_n lo_p lo_n if_p if_n 0 mixer_card"
    else:
        raise ValueError(f"unknown kind {kind!r}")
    return f"""{device}
rload if_p if_n 10k
cload if_p if_n 1p
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50
"""


def preamble(kind, header, netlist, parameters=None):
    """Includes of a transistor deck, or the model card and its loader for a model deck."""
    if kind == "transistors":
        mixer = os.path.join(command.ROOT, "cells", "mixer.spice")
        return f".include {header}\n.include {netlist}\n.include {mixer}\n", ""
    check_osdi()
    return model_card(parameters) + "\n", f"pre_osdi {OSDI}\n"


def gain_deck(kind, header=None, netlist=None, parameters=None, extra=""):
    """The gain bench's stimulus, -30 dBm at 2.42 GHz, writing gain.raw."""
    includes, loader = preamble(kind, header, netlist, parameters)
    return f"""model: {kind} gain at -30 dBm
{includes}{top(kind)}
vlo_p lo_source_p 0 sin(0 {half_amplitude(0):.6g} {LO_FREQUENCY:g})
vlo_n lo_source_n 0 sin(0 {-half_amplitude(0):.6g} {LO_FREQUENCY:g})
vrf_p rf_source_p 0 sin(0 {half_amplitude(-30):.6g} {RF_FREQUENCY:g})
vrf_n rf_source_n 0 sin(0 {-half_amplitude(-30):.6g} {RF_FREQUENCY:g})
{extra}
{options(kind)}
.control
{loader}set filetype=binary
save v(if_p) v(if_n)
tran 5p 110n 0 5p
write gain.raw v(if_p) v(if_n)
.endc
.end
"""


def read_plots(run, name, count):
    """Every plot of a raw file in the run folder, insisting on the count."""
    try:
        plots = raw.read_raw(run.path(name))
    except raw.RawFileError as error:
        sys.exit(str(error))
    if len(plots) != count:
        sys.exit(f"{name} holds {len(plots)} plots, {count} expected")
    return plots


def output(plot):
    return plot["if_p"] - plot["if_n"]


def line(plot, values, frequency, start=GAIN_START):
    return float(spectrum.lines(plot["time"], values, start, WINDOW, [frequency])[0])


def gain_db(plot, power_dbm=-30, start=GAIN_START):
    """Conversion gain of a plot's 20 MHz output line."""
    amplitude = line(plot, output(plot), IF_FREQUENCY, start)
    return figures.conversion_gain_db(amplitude, figures.available_to_open_circuit(power_dbm))
