"""Broken-loop gain of the injection pair"""

import sys

import command
from measure import netlist

# Quad gate states: name, gate_p and gate_n offsets from v_locm, hold resistance
# The crossing state leaves the gates on the LO buffer's own 20 kohm feeds, as a
# terminated LO does. The switched states hold them at the buffer's swing.
SWING = 0.2
STATES = (("crossing", 0.0, 1e12), ("p_high", SWING, 10.0), ("n_high", -SWING, 10.0))
PROBE = "xdut.xcore"

# Read the run's core
run = command.Run("loopgain")
flat, groups = command.core(run)

# Find the injector gates on each side
gates = {"x": set(), "y": set()}
for device in groups["injectors"]:
    gates[device.drain].add(device.gate)
if gates["x"] & gates["y"]:
    sys.exit(f"injector gates {sorted(gates['x'] & gates['y'])} serve both x and y")
print(f"injector gates: x side {sorted(gates['x'])}, y side {sorted(gates['y'])}", flush=True)

# Break every injector finger's gate
# The network keeps its node, each finger gets the broken node, which a 1 GH
# choke holds at the network's DC and a 1 F capacitor drives in antiphase.
fingers = {device.name for device in groups["injectors"]}
for element in flat.elements:
    if element.name in fingers:
        element.nets[1] = f"{element.nets[1]}_break"
for side, drive in (("x", "loop_drive_p"), ("y", "loop_drive_n")):
    for gate in sorted(gates[side]):
        flat.elements.append(netlist.Element(f"lchoke_{gate}", None, None, [f"lchoke_{gate} {gate} {gate}_break 1e9"]))
        flat.elements.append(netlist.Element(f"cdrive_{gate}", None, None, [f"cdrive_{gate} {gate}_break {drive} 1"]))
run.write("broken.spice", run.mixer_with_flat_core(netlist.write_subcircuit(flat, netlist.CORE_PORTS)))

# Sum the injector gm and current on the x side
sums = ["let injector_gm = 0", "let injector_id = 0"]
for device in groups["injectors"]:
    if device.drain == "x":
        element = f"@n.{PROBE}.{device.name}.nsg13_lv_pmos"
        sums.append(f"let injector_gm = injector_gm + {element}[gm]")
        sums.append(f"let injector_id = injector_id + abs({element}[ids])")

# Measure each state, each pair of gate nets
pairs = [(gate_x, gate_y) for gate_x in sorted(gates["x"]) for gate_y in sorted(gates["y"])]
steps = []
for state, offset, resistance in STATES:
    steps.append(f"alterparam hold_offset = {offset}")
    steps.append(f"alterparam hold_r = {resistance}")
    steps.append("reset")
    steps.append("op")
    steps.append(f'echo "state {state}: gate_p - v_locm $&v(xdut.gate_p) - $&v(xdut.v_locm), gate_n $&v(xdut.gate_n)"')
    steps.append(f"let gate_difference = v(xdut.gate_p) - v(xdut.gate_n)")
    steps.append(f'echo "gate_difference_{state} = $&gate_difference"')
    if state == "crossing":
        steps.extend(sums)
        steps.append("let gm_over_id = injector_gm / injector_id")
        steps.append('echo "injector_gm_id = $&gm_over_id"')
        steps.append("let injector_current = 1e6 * injector_id")
        steps.append('echo "injector_ua = $&injector_current"')
    steps.append("ac lin 1 1k 1k")
    for index, (gate_x, gate_y) in enumerate(pairs):
        steps.append(f"let applied = v({PROBE}.{gate_x}_break) - v({PROBE}.{gate_y}_break)")
        steps.append(f"let returned = v({PROBE}.{gate_x}) - v({PROBE}.{gate_y})")
        steps.append("let loop = real(returned / applied)")
        steps.append("let quadrature = imag(returned / applied)")
        steps.append(f'echo "loop_{state}_{index} = $&loop"')
        steps.append(f'echo "quadrature_{state}_{index} = $&quadrature"')
    steps.append("destroy all")
control = "\n".join(steps)

# Write the deck
deck = f"""loopgain: injection pair with every injector gate broken
.include {run.header}
.include broken.spice
.global loop_drive_p loop_drive_n
xdut rf_p rf_n lo_p lo_n if_p if_n ibias vdd 0 mixer
vdd vdd 0 {{vdd}}
ibias vdd ibias 50u
rload if_p if_n 10k
cload if_p if_n 1p
rlo_p lo_p 0 50
rlo_n lo_n 0 50
rrf_p rf_p 0 50
rrf_n rf_n 0 50
vdrive_p loop_drive_p 0 dc 0 ac 0.5
vdrive_n loop_drive_n 0 dc 0 ac 0.5 180

* Hold the quad gates apart through a small resistor
.param hold_offset=0 hold_r=1e12
bhold_p hold_p 0 v = v(xdut.v_locm) + hold_offset
bhold_n hold_n 0 v = v(xdut.v_locm) - hold_offset
rhold_p hold_p xdut.gate_p {{hold_r}}
rhold_n hold_n xdut.gate_n {{hold_r}}

.option reltol=1e-4
.control
{control}
.endc
.end
"""
figures = dict(run.ngspice("loopgain.sp", deck))

# Take the worst pair in each state, then the worst state
expected = 2 + len(STATES) * (1 + 2 * len(pairs))
if len(figures) != expected:
    sys.exit(f"ngspice printed {len(figures)} figures, {expected} expected; see {run.path('loopgain.log')}")
worst = None
for state, _, _ in STATES:
    index = max(range(len(pairs)), key=lambda number: figures[f"loop_{state}_{number}"])
    value = figures[f"loop_{state}_{index}"]
    print(f"loop_gain_{state} = {value:.5g}")
    print(f"gate_difference_{state} = {figures[f'gate_difference_{state}']:.4g}")
    if worst is None or value > worst[0]:
        worst = (value, figures[f"quadrature_{state}_{index}"], state)
print(f"injector_gm_id = {figures['injector_gm_id']:.5g}")
print(f"injector_ua = {figures['injector_ua']:.5g}")
print(f"worst state {worst[2]}", flush=True)
print(f"loop_gain = {worst[0]:.5g}")
print(f"loop_gain_imaginary = {worst[1]:.5g}")
