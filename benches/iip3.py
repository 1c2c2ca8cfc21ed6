"""IIP3 on stepped pairs of levels"""

import command
import two_tone

# Levels of the first pair and the least lower level, windows from 250 ns
# From the LO-off operating point v_locm settles with a time constant of
# 18 ns at tt (a 600 ns run of these tones), and vb_rf more slowly but by
# far less (45 ns at tt). While they drift the gain moves, which spreads each
# tone into the neighbouring 20 MHz bins. At ss_cold that leak stays above
# -100 dBc until about 225 ns, so the first window starts at 250 ns.
PLAN = two_tone.Plan(
    first_level=-32,
    least_level=-47,
    settle=250e-9,
    channels=[("", "if_p", "if_n")],
    saves="v(if_p) v(if_n) v(xdut.v_locm) v(rf_source_p) v(rf_source_n)",
)

# Read the configuration's blocks and take the top from cells/
run = command.Run("iip3")
run.write("mixer.spice", command.mixer_text(run))
header = f".include {run.header}\n.include mixer.spice\n{command.MIXER_INSTANCE}"

two_tone.measure(run, PLAN, header)
