"""IM3 curve point against input power per tone"""

import math
import os

import common

# Read the level this run was given
level = float(os.environ.get("SIGNOFF_TONE_DBM", "-32"))
START = 250e-9

# Tones at 40 and 60 MHz, products at 20 and 80 MHz
plot = common.read("curve_im3_pin.raw")
output = common.differential(plot)
amplitudes = {f: common.line(plot, output, START, f * 1e6) for f in (20, 40, 60, 80)}

# Report each line in dBV, peak and differential
common.report("tone_dbm", level, 2)
for frequency, amplitude in amplitudes.items():
    common.report(f"line_{frequency}mhz_dbv", 20 * math.log10(amplitude), 3)
