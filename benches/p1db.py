"""Mixer P1dB on a bracketing staircase"""

import command
import staircase

# Read the configuration's blocks and take the top from cells/
run = command.Run("p1db")
run.write("mixer.spice", command.mixer_text(run))

# Mixer with its baseband filter load and the LO
header = f""".include {run.header}
.include mixer.spice
{command.MIXER_INSTANCE}"""

staircase.measure(run, staircase.Plan(
    header=header,
    channels=[("", "if_p", "if_n")],
    saves="v(if_p) v(if_n) v(rf_source_p) v(rf_source_n) v(xdut.v_locm)",
))
