"""Broken-loop gain of each channel's injection pair"""

import sys

import iq
from measure import netlist

# Quad gate states: name and the gate held high, none for a terminated LO
# With the LO terminated the four gates rest on their feeds at one level. In
# the other states one gate is held 0.2 V above v_locm and the other three
# 0.2 V below it, so one channel's quad is switched and the other's is off.
GATES = ("gate_ip", "gate_in", "gate_qp", "gate_qn")
STATES = (("terminated", None), ("ip_high", "gate_ip"), ("in_high", "gate_in"), ("qp_high", "gate_qp"), ("qn_high", "gate_qn"))
SWING = 0.2
CHANNELS = ("i", "q")

# Flatten the mixer
run = iq.command.Run("loopgain")
try:
    subcircuits = netlist.read_subcircuits(iq.mixer_text(run))
    flat = netlist.flatten(subcircuits, "mixer_iq")
    devices = netlist.mos_devices(flat)
except netlist.NetlistError as error:
    sys.exit(f"cannot read the mixer: {error}")

# Find the injector gates of each channel and side
gates = {}
for channel in CHANNELS:
    for side in ("x", "y"):
        found = netlist.between(devices, netlist.PMOS, {f"{side}_{channel}"}, {"vdd"})
        if not found:
            sys.exit(f"no injector from vdd to {side}_{channel}")
        gates[(channel, side)] = sorted({device.gate for device in found})
        print(f"injectors on {side}_{channel}: {len(found)}, gates {gates[(channel, side)]}", flush=True)

# Break every injector's gate
# Each network keeps its node, each injector gets the broken node, which a
# 1 GH choke holds at the network's DC and a 1 F capacitor drives in antiphase.
injectors = {device.name for device in devices if device.model == netlist.PMOS and device.drain != device.source
             and device.gate in {gate for names in gates.values() for gate in names}}
for element in flat.elements:
    if element.name in injectors:
        element.nets[1] = f"{element.nets[1]}_break"
for (channel, side), names in gates.items():
    drive = f"loop_drive_{channel}_{'p' if side == 'x' else 'n'}"
    for gate in names:
        flat.elements.append(netlist.Element(f"lchoke_{gate}", None, None, [f"lchoke_{gate} {gate} {gate}_break 1e9"]))
        flat.elements.append(netlist.Element(f"cdrive_{gate}", None, None, [f"cdrive_{gate} {gate}_break {drive} 1"]))
run.write("broken.spice", netlist.write_subcircuit(flat))

# Measure each state and channel
steps = []
for state, high in STATES:
    for gate in GATES:
        offset = 0.0 if high is None else (SWING if gate == high else -SWING)
        steps.append(f"alterparam offset_{gate} = {offset}")
    steps.append(f"alterparam hold_r = {1e12 if high is None else 10.0}")
    steps.append("reset")
    for channel in CHANNELS:
        for other in CHANNELS:
            magnitude = 0.5 if other == channel else 0.0
            steps.append(f"alter @vdrive_{other}_p[acmag] = {magnitude}")
            steps.append(f"alter @vdrive_{other}_n[acmag] = {magnitude}")
        steps.append("ac lin 1 1k 1k")
        for index, gate_x in enumerate(gates[(channel, "x")]):
            gate_y = gates[(channel, "y")][index]
            steps.append(f"let applied = v(xdut.{gate_x}_break) - v(xdut.{gate_y}_break)")
            steps.append(f"let returned = v(xdut.{gate_x}) - v(xdut.{gate_y})")
            steps.append("let loop = real(returned / applied)")
            steps.append(f'echo "loop_{state}_{channel}_{index} = $&loop"')
        steps.append("destroy all")
control = "\n".join(steps)

# Write the deck
holds = "\n".join(
    f"bhold_{gate} hold_{gate} 0 v = v(xdut.v_locm) + offset_{gate}\nrhold_{gate} hold_{gate} xdut.{gate} {{hold_r}}"
    for gate in GATES
)
parameters = " ".join(f"offset_{gate}=0" for gate in GATES)
deck = f"""loopgain: injection pairs with every injector gate broken
.include {run.header}
.include broken.spice
.global loop_drive_i_p loop_drive_i_n loop_drive_q_p loop_drive_q_n
xdut rf_p rf_n lo_p lo_n if_i_p if_i_n if_q_p if_q_n ibias vdd 0 mixer_iq
vdd vdd 0 {{vdd}}
ibias vdd ibias 50u
rload_i if_i_p if_i_n 10k
cload_i if_i_p if_i_n 1p
rload_q if_q_p if_q_n 10k
cload_q if_q_p if_q_n 1p
rlo_p lo_p 0 50
rlo_n lo_n 0 50
rrf_p rf_p 0 50
rrf_n rf_n 0 50
vdrive_i_p loop_drive_i_p 0 dc 0 ac 0.5
vdrive_i_n loop_drive_i_n 0 dc 0 ac 0.5 180
vdrive_q_p loop_drive_q_p 0 dc 0 ac 0.5
vdrive_q_n loop_drive_q_n 0 dc 0 ac 0.5 180

* Hold the quad gates through a small resistor
.param {parameters} hold_r=1e12
{holds}

.option reltol=1e-4
.control
{control}
.endc
.end
"""
figures = dict(run.ngspice("loopgain.sp", deck))

# Take the worst pair, channel and state
pairs = {channel: len(gates[(channel, "x")]) for channel in CHANNELS}
expected = len(STATES) * sum(pairs.values())
if len(figures) != expected:
    sys.exit(f"ngspice printed {len(figures)} figures, {expected} expected; see {run.path('loopgain.log')}")
worst = None
for state, _ in STATES:
    for channel in CHANNELS:
        value = max(figures[f"loop_{state}_{channel}_{index}"] for index in range(pairs[channel]))
        print(f"loop_gain_{state}_{channel} = {value:.5g}")
        if worst is None or value > worst[0]:
            worst = (value, state, channel)
print(f"worst state {worst[1]}, channel {worst[2]}", flush=True)
print(f"loop_gain = {worst[0]:.5g}")
