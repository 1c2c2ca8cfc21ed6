"""Shared steps of the quadrature command benches"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import command  # noqa: E402

# Levels above the leaf cells, which the configuration's netlist lacks
LEVELS = ("lo_quadrature", "core_iq", "mixer_iq")

# Mixer with a baseband filter load on each channel
INSTANCE = """xdut rf_p rf_n lo_p lo_n if_i_p if_i_n if_q_p if_q_n ibias vdd 0 mixer_iq
vdd vdd 0 {vdd}
ibias vdd ibias 50u
rload_i if_i_p if_i_n 10k
cload_i if_i_p if_i_n 1p
rload_q if_q_p if_q_n 10k
cload_q if_q_p if_q_n 1p
"""

# LO at 2.40 GHz, 0 dBm available from 100 ohm
LO = """vlo_p lo_source_p 0 sin(0 0.4472 2.4g)
vlo_n lo_source_n 0 sin(0 -0.4472 2.4g)
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50
"""


def mixer_text(run):
    """The configuration's leaf cells followed by the levels above them from cells/."""
    parts = [run.text]
    for level in LEVELS:
        print(f"taking {level} from cells/{level}.spice", flush=True)
        with open(os.path.join(command.ROOT, "cells", f"{level}.spice")) as stream:
            parts.append(stream.read())
    return "\n".join(parts)
