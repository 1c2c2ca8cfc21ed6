"""Broken-loop gain of the injection pair"""

import os
import re
import subprocess
import sys

# Locate the run
root = os.getcwd()
run = os.environ["SIGNOFF_DIR"]
header = os.environ["SIGNOFF_HEADER"]
netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
print(f"loop gain run in {run}", flush=True)

# Find the if_load subcircuit
match = re.search(r"^\.subckt\s+if_load\b.*?^\.ends\b[^\n]*", netlist, re.M | re.S | re.I)
if not match:
    sys.exit("if_load is not in the netlist")
body = match.group(0)

# Break every injector gate: the network keeps its node, the device gets a new one
# that a 1 GH choke holds at the network's DC and a 1 F cap drives in antiphase.
breaks = []
lines = []
for line in body.splitlines():
    words = line.split()
    if words and words[0].lower().startswith("x") and "sg13_lv_pmos" in [w.lower() for w in words]:
        gate = words[2]
        words[2] = f"{gate}_break"
        breaks.append((words[0], gate))
        line = " ".join(words)
    lines.append(line)
if len(breaks) != 2:
    sys.exit(f"expected two injectors in if_load, found {len(breaks)}")
ends = lines.pop()
for (device, gate), drive in zip(breaks, ("loop_drive_p", "loop_drive_n")):
    lines.append(f"lchoke_{gate} {gate} {gate}_break 1e9")
    lines.append(f"cdrive_{gate} {gate}_break {drive} 1")
lines.append(ends)
netlist = netlist.replace(body, "\n".join(lines))

# Take every block that the netlist lacks from cells/
defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I)}
includes = []
for block in ("rf_gm", "quad", "if_load", "lo_buffer", "bias", "if_buffer", "core", "mixer"):
    if block not in defined:
        includes.append(f".include {root}/cells/{block}.spice")
open(os.path.join(run, "broken.spice"), "w").write(netlist)

# Write the deck
probe = "xdut.xcore.xload"
(first, first_gate), (second, second_gate) = breaks
deck = f"""loopgain: injection pair with both gates broken
.include {header}
.include broken.spice
{chr(10).join(includes)}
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
.option reltol=1e-4
.control
op
let gm_over_id = @n.{probe}.{first}.nsg13_lv_pmos[gm] / abs(@n.{probe}.{first}.nsg13_lv_pmos[ids])
echo "injector_gm_id = $&gm_over_id"
let injector_current = 1e6 * abs(@n.{probe}.{first}.nsg13_lv_pmos[ids])
echo "injector_ua = $&injector_current"
ac lin 1 1k 1k
let applied = v({probe}.{first_gate}_break) - v({probe}.{second_gate}_break)
let returned = v({probe}.{first_gate}) - v({probe}.{second_gate})
let loop = real(returned / applied)
let quadrature = imag(returned / applied)
echo "loop_gain = $&loop"
echo "loop_gain_imaginary = $&quadrature"
.endc
.end
"""
open(os.path.join(run, "loopgain.sp"), "w").write(deck)

# Run ngspice on one thread with the kit's OSDI models
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
with open(os.path.join(run, ".spiceinit"), "w") as init:
    init.write("set num_threads=1\nset ng_nomodcheck\n")
    for model in ("psp103", "r3_cmc"):
        init.write(f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{model}.osdi\n")
result = subprocess.run(["ngspice", "-b", "loopgain.sp"], cwd=run, capture_output=True, text=True)
open(os.path.join(run, "loopgain.log"), "w").write(result.stdout + result.stderr)

# Pass on the figures, and fail on any simulator error
figures = [line for line in result.stdout.splitlines() if re.match(r"^\w+ = \S+$", line.strip())]
errors = [line for line in (result.stdout + result.stderr).splitlines() if re.search(r"error|fatal", line, re.I)]
if result.returncode != 0 or errors or len(figures) != 4:
    print("\n".join(errors[:10]))
    sys.exit(f"ngspice failed (exit {result.returncode}); see {run}/loopgain.log")
for line in figures:
    name, value = line.split(" = ")
    print(f"{name} = {float(value):.5g}")
