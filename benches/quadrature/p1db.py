"""Quadrature P1dB on a bracketing staircase"""

import os
import sys

import iq

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import command  # noqa: E402
import staircase  # noqa: E402

# Read the leaf cells and take the levels above them from cells/
run = command.Run("p1db")
run.write("mixer_iq.spice", iq.mixer_text(run))

# Mixer with a baseband filter load on each channel and the LO
header = f""".include {run.header}
.include mixer_iq.spice
{iq.INSTANCE}{iq.LO}"""

# Compress both channels; the figure is the worse one
staircase.measure(run, staircase.Plan(
    header=header,
    channels=[("i", "if_i_p", "if_i_n"), ("q", "if_q_p", "if_q_n")],
    saves="v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(rf_source_p) v(rf_source_n) v(xdut.v_locm)",
))
