"""Convert bench figures"""

import common
from measure import figures, spectrum

# Read the run
plot = common.read("convert.raw")
output = common.differential(plot)

# Take one coherent window after settling
frequencies, amplitudes = spectrum.spectrum(plot["time"], output, 60e-9, common.WINDOW)
clean = figures.clean_db(frequencies, amplitudes, common.IF_FREQUENCY, 1e6, 200e6)

common.report("if_amplitude_mv", 1e3 * common.line(plot, output, 60e-9, common.IF_FREQUENCY))
common.report("clean_db", clean, 3)
