"""Invariants bench figures"""

import numpy

import common

# Read the run
plot = common.read("invariants.raw")
time = plot["time"]
burst = (time >= 100e-9) & (time <= 300e-9)


def probe(device, quantity):
    # ngspice writes a device probe as a current or a voltage by its unit
    kind = "i" if quantity == "ids" else "v"
    return plot[f"{kind}(@n.xdut.xcore.{device}.nsg13_lv_nmos[{quantity}])"]


# Transconductor margin over the whole LO cycle
gm_margin = {
    side: plot[f"xdut.xcore.d_{side}"] - probe(f"xgm.xgm_{side}", "vdss")
    for side in ("p", "n")
}
gm_least = min(float(margin[burst].min()) for margin in gm_margin.values())

# Transconductor margin at the LO crossings
lo = plot["xdut.gate_p"] - plot["xdut.gate_n"]
crossings = numpy.nonzero(burst[1:] & (numpy.sign(lo[1:]) != numpy.sign(lo[:-1])))[0]
if len(crossings) < 100:
    raise SystemExit(f"only {len(crossings)} LO crossings found in the burst")
at_crossing = []
for index in crossings:
    share = lo[index] / (lo[index] - lo[index + 1])
    for margin in gm_margin.values():
        at_crossing.append(margin[index] + share * (margin[index + 1] - margin[index]))
gm_crossing = min(at_crossing)

# Conducting quad device of each pair, the one with the larger current
quad_least = numpy.inf
pairs = {"p": (("xsw_px", "xdut.x"), ("xsw_py", "xdut.y")), "n": (("xsw_nx", "xdut.x"), ("xsw_ny", "xdut.y"))}
for side, devices in pairs.items():
    source = plot[f"xdut.xcore.d_{side}"]
    (first, first_drain), (second, second_drain) = devices
    first_on = probe(f"xquad.{first}", "ids") >= probe(f"xquad.{second}", "ids")
    first_margin = plot[first_drain] - source - probe(f"xquad.{first}", "vdss")
    second_margin = plot[second_drain] - source - probe(f"xquad.{second}", "vdss")
    conducting = numpy.where(first_on, first_margin, second_margin)
    quad_least = min(quad_least, float(conducting[burst].min()))

# Peak swing across the IF nodes and the limiter current
across = plot["xdut.x"] - plot["xdut.y"]
limiter = numpy.abs(probe("xload.xclamp_x", "ids")) + numpy.abs(probe("xload.xclamp_y", "ids"))

# IF DC before the burst and 100 ns after it ends
output = common.differential(plot)
before = common.mean(plot, output, 60e-9, 40e-9)
after = common.mean(plot, output, 400e-9, 40e-9)

common.report("gm_margin_crossing_mv", 1e3 * gm_crossing, 2)
common.report("gm_margin_cycle_mv", 1e3 * gm_least, 2)
common.report("quad_margin_mv", 1e3 * quad_least, 2)
common.report("peak_xy_mv", 1e3 * float(numpy.abs(across).max()), 2)
common.report("limiter_peak_ua", 1e6 * float(limiter.max()), 3)
common.report("sat_margin_mv", 1e3 * min(gm_least, quad_least), 2)
common.report("latch_residue_mv", 1e3 * abs(after - before), 3)
