"""Quadrature IIP3 on stepped pairs of levels"""

import os
import sys

import iq

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import command  # noqa: E402
import two_tone  # noqa: E402

# Levels of the first pair and the least lower level, windows from 200 ns
# The quad gate level settles from the operating point with a time constant
# of about 24 ns at tt once the LO starts, and the gain drifts with it, so
# the first window starts at 200 ns. After that the single tone's leak stays
# near -95 dBc of its line in the Q channel at ff_cold, so the tones start
# 2 dB above the mixer's to keep the products 20 dB clear of it.
PLAN = two_tone.Plan(
    first_level=-30,
    least_level=-45,
    settle=200e-9,
    channels=[("i", "if_i_p", "if_i_n"), ("q", "if_q_p", "if_q_n")],
    saves="v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(xdut.v_locm) v(rf_source_p) v(rf_source_n)",
)

# Read the leaf cells and take the levels above them from cells/
run = command.Run("iip3")
run.write("mixer_iq.spice", iq.mixer_text(run))

# Mixer with a baseband filter load on each channel and the LO
header = f""".include {run.header}
.include mixer_iq.spice
{iq.INSTANCE}{iq.LO}"""

two_tone.measure(run, PLAN, header)
