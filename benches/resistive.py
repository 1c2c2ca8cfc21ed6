"""Gain over a resistive-load version"""

import os
import sys

import command
from measure import figures, raw, settling, spectrum

# Coherent window after the bias has settled
START = 60e-9
WINDOW = 50e-9
IF_FREQUENCY = 20e6
POWER_DBM = -30

# Read the run's blocks
# The specification judges this row on the schematic, so the product's core
# and the comparison's transconductors and quad are copies of cells/ under
# names that no configuration defines.
run = command.Run("resistive")
with open(os.path.join(command.ROOT, "benches", "resistive_load.spice")) as stream:
    comparison = stream.read()
blocks = command.schematic_copies(("rf_gm", "quad", "if_load", "core", "mixer"), "_schematic")
run.write("mixers.spice", "\n".join([run.text, blocks, comparison]))

# Write the deck
deck = """resistive: gain over a resistive-load version
.include {header}
.include mixers.spice

* Product mixer and comparison mixer, each with its own sources and load
xdut rf_p rf_n lo_p lo_n if_p if_n ibias vdd 0 mixer_schematic
xres res_rf_p res_rf_n res_lo_p res_lo_n res_if_p res_if_n res_ibias vdd 0 mixer_resistive
vdd vdd 0 {{vdd}}
ibias vdd ibias 50u
ires vdd res_ibias 50u
rload if_p if_n 10k
cload if_p if_n 1p
rres_load res_if_p res_if_n 10k
cres_load res_if_p res_if_n 1p

* LO at 2.40 GHz, 0 dBm available from 100 ohm, into each mixer
vlo_p lo_source_p 0 sin(0 0.4472 2.4g)
vlo_n lo_source_n 0 sin(0 -0.4472 2.4g)
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50
rres_lo_p lo_source_p res_lo_p 50
rres_lo_n lo_source_n res_lo_n 50

* RF at 2.42 GHz, -30 dBm available from 100 ohm, into each mixer
vrf_p rf_source_p 0 sin(0 14.142m 2.42g)
vrf_n rf_source_n 0 sin(0 -14.142m 2.42g)
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50
rres_rf_p rf_source_p res_rf_p 50
rres_rf_n rf_source_n res_rf_n 50

.option method=gear reltol=1e-4
.control
set filetype=binary
save v(if_p) v(if_n) v(res_if_p) v(res_if_n) v(xdut.x) v(xres.x)
tran 5p 110n 0 5p
write resistive.raw v(if_p) v(if_n) v(res_if_p) v(res_if_n) v(xdut.x) v(xres.x)
echo "simulation = 1"
.endc
.end
""".format(header=run.header)
if dict(run.ngspice("resistive.sp", deck)).get("simulation") != 1:
    sys.exit(f"the transient did not finish; see {run.path('resistive.log')}")

# Measure the gain of each mixer and the IF DC levels
try:
    plot = raw.read_last_plot(run.path("resistive.raw"))
    time = plot["time"]
    source = figures.available_to_open_circuit(POWER_DBM)

    def gain(positive, negative):
        amplitude = spectrum.lines(time, plot[positive] - plot[negative], START, WINDOW, [IF_FREQUENCY])[0]
        return figures.conversion_gain_db(amplitude, source)

    def mean(name):
        return float(settling.window_means(time, plot[name], START, START + WINDOW, WINDOW)[1][0])

    product = gain("if_p", "if_n")
    resistive = gain("res_if_p", "res_if_n")
    results = (
        ("cg_db", product, 3),
        ("resistive_cg_db", resistive, 3),
        ("x_dc", mean("xdut.x"), 4),
        ("resistive_x_dc", mean("xres.x"), 4),
        ("gain_advantage_db", product - resistive, 3),
    )
except (KeyError, ValueError) as error:
    sys.exit(f"cannot measure {run.path('resistive.raw')}: {error}")
for name, value, digits in results:
    print(f"{name} = {value:.{digits}f}")
