"""Leakage comparison of the model and the transistors"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import model_deck
from measure import raw, settling

COMMAND = "make leakage"
FIT = ["signoff", "sim", "signoff/mixer.toml", "model", "--corner", "tt", "--out", "build/sim/leakage_fit"]
FIT_FOLDER = os.path.join(model_deck.command.ROOT, "build", "sim", "leakage_fit", "spec", "model", "tt")
FOLDER = os.path.join(model_deck.command.ROOT, "build", "leakage")
DOCUMENT = os.path.join(model_deck.command.ROOT, "doc", "leakage.md")

# Cases: leakage level in dBm and its lag behind the LO source in degrees
LEVELS = (-25, -20, -15)
LAGS = (0, 90)
CASES = [("clean", None, 0)] + [(f"leak_{-level}dbm_{lag}deg", level, lag) for level in LEVELS for lag in LAGS]
WANTED_DBM = -30

# Two transistor runs at once
PARALLEL = 2


def fit():
    """Fit the model at tt through signoff and read the card from its printed figures."""
    print(f"fitting the model: {' '.join(FIT)}", flush=True)
    result = subprocess.run(FIT, cwd=model_deck.command.ROOT, capture_output=True, text=True)
    print(result.stdout, flush=True)
    if result.returncode != 0:
        sys.exit(f"the model fit failed:\n{result.stderr}")

    # Read the bench's line of figures, name=value separated by commas
    line = next((text for text in result.stdout.splitlines() if text.startswith("model tt:")), None)
    if line is None:
        sys.exit("the fit printed no line of model figures")
    printed = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
    missing = [name for name in model_deck.PARAMETERS if name not in printed]
    if missing:
        sys.exit(f"the fit printed no {', '.join(missing)}")
    return {name: float(printed[name]) for name in model_deck.PARAMETERS}, printed


def deck(kind, name, level, lag, parameters):
    """One case's deck: the wanted tone and the leakage in series at the RF source."""
    header = os.path.join(FIT_FOLDER, "header.spice")
    netlist = os.path.join(FIT_FOLDER, "cells.spice")
    includes, loader = model_deck.preamble(kind, header, netlist, parameters)
    leak = 0 if level is None else model_deck.half_amplitude(level)
    wanted = model_deck.half_amplitude(WANTED_DBM)
    lo = model_deck.half_amplitude(0)
    return f"""leakage: {kind} {name}
{includes}{model_deck.top(kind)}
vlo_p lo_source_p 0 sin(0 {lo:.6g} 2.4g)
vlo_n lo_source_n 0 sin(0 {-lo:.6g} 2.4g)
vwanted_p rf_source_p leak_p sin(0 {wanted:.6g} 2.42g)
vleak_p leak_p 0 sin(0 {leak:.6g} 2.4g 0 0 {-lag})
vwanted_n rf_source_n leak_n sin(0 {-wanted:.6g} 2.42g)
vleak_n leak_n 0 sin(0 {-leak:.6g} 2.4g 0 0 {-lag})
{model_deck.options(kind)}
.control
{loader}set filetype=binary
save v(if_p) v(if_n)
tran 5p 110n 0 5p
write {kind}_{name}.raw v(if_p) v(if_n)
.endc
.end
"""


def simulate(kind, name, level, lag, parameters):
    """Run one case and return its IF DC and 20 MHz line."""
    deck_name = f"{kind}_{name}.sp"
    with open(os.path.join(FOLDER, deck_name), "w") as stream:
        stream.write(deck(kind, name, level, lag, parameters))
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=FOLDER, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(FOLDER, f"{kind}_{name}.log"), "w") as stream:
        stream.write(log)
    if result.returncode != 0 or re.search(r"error|timestep too small", log, re.I):
        raise RuntimeError(f"ngspice failed on {deck_name}; see {FOLDER}")
    plot = raw.read_raw(os.path.join(FOLDER, f"{kind}_{name}.raw"))[-1]
    values = model_deck.output(plot)
    start = model_deck.GAIN_START
    _, means = settling.window_means(plot["time"], values, start, start + model_deck.WINDOW, model_deck.WINDOW)
    offset = float(means[0])
    line = model_deck.line(plot, values, model_deck.IF_FREQUENCY)
    print(f"{kind} {name}: IF DC {1e3 * offset:.2f} mV, line {1e3 * line:.3f} mV", flush=True)
    return offset, line


# Fit, then run every case on both
os.makedirs(FOLDER, exist_ok=True)
parameters, printed = fit()
model_deck.check_osdi()
with open(os.path.join(FOLDER, ".spiceinit"), "w") as init:
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    init.write("set num_threads=1\nset ng_nomodcheck\n")
    for model in ("psp103", "r3_cmc"):
        init.write(f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{model}.osdi\n")
results = {}
print(f"running {len(CASES)} transistor cases, {PARALLEL} at once", flush=True)
with ThreadPoolExecutor(PARALLEL) as pool:
    futures = {name: pool.submit(simulate, "transistors", name, level, lag, None) for name, level, lag in CASES}
    for name, future in futures.items():
        results[("transistors", name)] = future.result()
print(f"running {len(CASES)} model cases", flush=True)
for name, level, lag in CASES:
    results[("model", name)] = simulate("model", name, level, lag, parameters)

# Tabulate IF DC and desensitisation against the clean case
rows = []
worst = 0.0
for name, level, lag in CASES[1:]:
    row = [f"{level}", f"{lag}"]
    desensitisation = {}
    for kind in ("transistors", "model"):
        offset, line = results[(kind, name)]
        desensitisation[kind] = 20 * math.log10(results[(kind, "clean")][1] / line)
        row.append(f"{1e3 * offset:+.1f}")
    for kind in ("transistors", "model"):
        row.append(f"{desensitisation[kind]:.2f}")
    difference = desensitisation["model"] - desensitisation["transistors"]
    worst = max(worst, abs(difference))
    row.append(f"{difference:+.2f}")
    rows.append(row)
clean = [f"{round(1e3 * results[(kind, 'clean')][0], 1) + 0.0:.1f}" for kind in ("transistors", "model")]
print(f"worst desensitisation difference {worst:.2f} dB", flush=True)

# Find the phase that the IF DC follows at each level
# The DC is -K cos(phi - theta) for a lag phi, so the lags of 0 and 90 degrees
# give theta as the angle of (-DC at 0, -DC at 90).
phases = []
for level in LEVELS:
    angles = []
    for kind in ("transistors", "model"):
        in_phase = results[(kind, f"leak_{-level}dbm_0deg")][0]
        quadrature = results[(kind, f"leak_{-level}dbm_90deg")][0]
        angles.append(math.degrees(math.atan2(-quadrature, -in_phase)) % 360)
        angles.append(1e3 * math.hypot(in_phase, quadrature))
    phases.append([f"{level}", f"{angles[0]:.1f}", f"{angles[2]:.1f}", f"{angles[1]:.1f}", f"{angles[3]:.1f}"])

# Write the table
card = ", ".join(f"{name} = {printed[name]}" for name in model_deck.PARAMETERS)
text = f"""# Transmitter leakage, model against transistors

This table compares the Verilog-A model with the transistor mixer under transmitter leakage at exactly the LO frequency. `{COMMAND}` wrote it. It fits the model at tt with `{' '.join(FIT)}`, then runs seven cases on the transistor mixer (extracted core, schematic bias, lo_buffer and if_buffer) and on the model with the fitted card.

Each case has the wanted tone at {WANTED_DBM} dBm and 2.42 GHz, and the leakage at 2.40 GHz at the level shown, lagging the LO source by 0° or 90°. Both sources are available power from 100 Ω. The IF DC is the differential output's mean from 60 to 110 ns, and the desensitisation is the drop of the 20 MHz line against the case without leakage. Without leakage the IF DC is {clean[0]} mV on the transistors and {clean[1]} mV on the model.

| leakage (dBm) | lag (°) | IF DC, transistors (mV) | IF DC, model (mV) | desensitisation, transistors (dB) | desensitisation, model (dB) | model − transistors (dB) |
|---|---|---|---|---|---|---|
""" + "\n".join("| " + " | ".join(row) + " |" for row in rows) + f"""

The largest difference in desensitisation is {worst:.2f} dB, against an aim of 1 dB.

The IF DC at a lag φ is −K cos(φ − θ). This table gives θ and K as the two lags of each level imply them. The model's fitted card puts θ at theta_deg less theta_rf_deg, {parameters["theta_deg"]:.1f}° less {parameters["theta_rf_deg"]:.1f}°, which is {parameters["theta_deg"] - parameters["theta_rf_deg"]:.1f}°.

| leakage (dBm) | θ, transistors (°) | θ, model (°) | K, transistors (mV) | K, model (mV) |
|---|---|---|---|---|
""" + "\n".join("| " + " | ".join(row) + " |" for row in phases) + f"""

The fitted card was {card}.
"""
with open(DOCUMENT, "w") as stream:
    stream.write(text)
print(f"wrote {DOCUMENT}", flush=True)
