"""Beat-tone SFDR records on the model"""

import argparse
import concurrent.futures
import csv
import glob
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import figures, raw, settling, spectrum  # noqa: E402

# Stimulus
LO_FREQUENCY = 2.4e9
LO_DRIVE = 0.4472
BEAT_FREQUENCY = 2e6
BEAT_DBM = -30.0
LEAKAGE_DBM = [-30, -25, -20, -15, -10, -5]

# Sweep the leakage's lag over half a circle
# The model is odd in its RF input and a beat period holds an even number of
# LO periods, so a lag of 180 degrees more flips the sign of the IF DC and
# leaves every line's amplitude as it was.
LEAKAGE_LAGS = [0, 45, 90, 135]

# Record and window
# The window holds 4800 LO periods and 4 beat periods, so the LO, the beat
# tone and every product of the two fall on whole 500 kHz bins.
START = 200e-9
WINDOW = 2e-6
BAND = (1e6, 200e6)
DRIFT_SPAN = 500e-9

# Limit the step to 1 ps
# The fitted commutation edge is only a few picoseconds wide. At 5 ps the
# record without leakage showed odd beat harmonics near -60 dBc that are not
# in the model, while 1 ps and 0.5 ps agreed within 0.01 dB.
STEP = 1e-12

# Runs
PARALLEL = 2
FIT_FOLDER = "build/sim/records_fit"
RECORD_FOLDER = "build/records"
CSV_PATH = "runs/records/sfdr.csv"
PARAMETER = re.compile(r"^(?:model\.)?(\w+) = (\S+)$")
SUMMARY = re.compile(r"(\w+)=([-+0-9.eE]+)")
DECLARATION = re.compile(r"^\s*parameter\s+(?:real|integer)\s+(\w+)", re.M)
MODULE = re.compile(r"^\s*module\s+(\w+)\s*\(([^)]*)\)", re.M)
SIGNAL_PORTS = ("rf_p", "rf_n", "lo_p", "lo_n", "if_p", "if_n")
GROUND_PORTS = ("vss", "gnd")
ERROR = re.compile(r"error|fatal|no such vector|timestep too small", re.I)

COLUMNS = [
    "record",
    "leakage_dbm",
    "lag_deg",
    "beat_gain_db",
    "if_dc_mv",
    "dc_drift_mv",
    "spur_mhz",
    "sfdr_db",
    "seconds",
    "status",
    "reason",
]


def fit_parameters(names):
    """Fit the model at tt through its bench and return the printed values of its parameters."""
    command = ["signoff", "sim", "signoff/mixer.toml", "model", "--corner", "tt", "--out", FIT_FOLDER]
    print(f"fitting the model: {' '.join(command)}", flush=True)
    start = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr

    # Keep the fit's output beside the records
    os.makedirs(os.path.join(ROOT, RECORD_FOLDER), exist_ok=True)
    with open(os.path.join(ROOT, RECORD_FOLDER, "fit.log"), "w") as stream:
        stream.write(text)
    print(f"fit took {time.time() - start:.0f} s, log in {RECORD_FOLDER}/fit.log", flush=True)
    if result.returncode != 0:
        sys.exit(f"the model bench failed (exit {result.returncode}); see {RECORD_FOLDER}/fit.log")

    # Prefer the bench's own lines, which carry every digit it printed
    logs = sorted(
        path
        for name in ("command.log", "run.log")
        for path in glob.glob(os.path.join(ROOT, FIT_FOLDER, "**", name), recursive=True)
    )
    for log in logs:
        with open(log) as stream:
            found = parse_parameters(stream.read(), names)
        if found:
            print(f"parameters read from {os.path.relpath(log, ROOT)}", flush=True)
            return found
    found = parse_parameters(text, names)
    for line in text.splitlines():
        if not found and line.startswith("model tt:"):
            pairs = dict(SUMMARY.findall(line))
            found = {name: float(value) for name, value in pairs.items() if name in names}
    if not found:
        sys.exit(f"the model bench printed none of the parameters {', '.join(names)}; see {RECORD_FOLDER}/fit.log")
    return found


def parse_parameters(text, names):
    """Values of the model's parameters printed as model.NAME = value or NAME = value."""
    found = {}
    for line in text.splitlines():
        match = PARAMETER.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        try:
            number = float(match.group(2))
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            sys.exit(f"{match.group(1)} is printed as {match.group(2)}, not a finite number")
        found[match.group(1)] = number
    return found


def module_ports(source):
    """Name, ports and parameter names of the first module in a Verilog-A file."""
    with open(source) as stream:
        content = stream.read()
    match = MODULE.search(content)
    if not match:
        sys.exit(f"{source} defines no module with a port list")
    ports = [port.strip() for port in match.group(2).split(",") if port.strip()]

    # Accept the mixer's ports and a ground reference only
    unknown = [port for port in ports if port not in SIGNAL_PORTS + GROUND_PORTS]
    missing = [port for port in SIGNAL_PORTS if port not in ports]
    if unknown or missing:
        sys.exit(f"module {match.group(1)} has ports {', '.join(ports)}: unknown {unknown or 'none'}, missing {missing or 'none'}")
    return match.group(1), ports, DECLARATION.findall(content)


def half_amplitude(power_dbm):
    """Peak of each side's source for a differential available power from 100 ohm."""
    return figures.available_to_open_circuit(power_dbm) / 2


def deck(module, ports, parameters, leakage_dbm, lag_deg):
    """Deck of one record, the leakage left out when its power is None."""
    values = " ".join(f"{name}={value!r}" for name, value in parameters.items())
    nets = " ".join("0" if port in GROUND_PORTS else port for port in ports)
    beat = half_amplitude(BEAT_DBM)
    lines = [
        "records: beat tone with leakage at the LO frequency",
        "",
        "* Model with the baseband filter load",
        f"nmixer {nets} fitted",
        f".model fitted {module} {values}",
        "rload if_p if_n 10k",
        "cload if_p if_n 1p",
        "",
        "* LO at 2.40 GHz, 0 dBm available from 100 ohm",
        f"vlo_p lo_source_p 0 sin(0 {LO_DRIVE} {LO_FREQUENCY:.6g})",
        f"vlo_n lo_source_n 0 sin(0 {-LO_DRIVE} {LO_FREQUENCY:.6g})",
        "rlo_p lo_source_p lo_p 50",
        "rlo_n lo_source_n lo_n 50",
        "",
        f"* Beat tone of {BEAT_DBM:g} dBm {BEAT_FREQUENCY / 1e6:g} MHz above the LO, leakage at the LO frequency",
        f"vbeat_p rf_source_p leak_p sin(0 {beat:.9g} {LO_FREQUENCY + BEAT_FREQUENCY:.9g})",
        f"vbeat_n rf_source_n leak_n sin(0 {-beat:.9g} {LO_FREQUENCY + BEAT_FREQUENCY:.9g})",
    ]
    if leakage_dbm is None:
        lines += ["vleak_p leak_p 0 0", "vleak_n leak_n 0 0"]
    else:
        leak = half_amplitude(leakage_dbm)
        lines += [
            f"vleak_p leak_p 0 sin(0 {leak:.9g} {LO_FREQUENCY:.6g} 0 0 {-lag_deg:g})",
            f"vleak_n leak_n 0 sin(0 {-leak:.9g} {LO_FREQUENCY:.6g} 0 0 {-lag_deg:g})",
        ]
    lines += [
        "rrf_p rf_source_p rf_p 50",
        "rrf_n rf_source_n rf_n 50",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(if_p) v(if_n)",
        f"tran {STEP:.3g} {START + WINDOW:.6g} 0 {STEP:.3g}",
        "write record.raw v(if_p) v(if_n)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def measure(path):
    """Beat gain, IF DC, its drift, the largest spur and the SFDR of one record."""
    plot = raw.read_last_plot(path)
    time_points = plot["time"]
    output = plot["if_p"] - plot["if_n"]
    if time_points[-1] < START + WINDOW * (1 - 1e-9):
        raise ValueError(f"the record ends at {time_points[-1]:.6g} s, before the window's end")

    # Take the coherent window
    frequencies, amplitudes = spectrum.spectrum(time_points, output, START, WINDOW)
    beat_bin = int(round(BEAT_FREQUENCY * WINDOW))
    beat = amplitudes[beat_bin]
    sfdr = figures.clean_db(frequencies, amplitudes, BEAT_FREQUENCY, *BAND)
    spur_frequency, _ = figures.largest_other_line(frequencies, amplitudes, BEAT_FREQUENCY, *BAND)

    # Take the signed DC of the window and of its first and last beat periods
    _, means = settling.window_means(time_points, output, START, START + WINDOW, DRIFT_SPAN)
    _, whole = settling.window_means(time_points, output, START, START + WINDOW, WINDOW)
    return {
        "beat_gain_db": figures.conversion_gain_db(beat, figures.available_to_open_circuit(BEAT_DBM)),
        "if_dc_mv": 1e3 * whole[0],
        "dc_drift_mv": 1e3 * (means[-1] - means[0]),
        "spur_mhz": spur_frequency / 1e6,
        "sfdr_db": sfdr,
    }


def run_record(case, module, ports, parameters, osdi):
    """Simulate and measure one record; failures come back as a status and a reason."""
    name, leakage_dbm, lag_deg = case
    folder = os.path.join(ROOT, RECORD_FOLDER, name)
    os.makedirs(folder, exist_ok=True)
    row = {"record": name, "leakage_dbm": "off" if leakage_dbm is None else leakage_dbm, "lag_deg": "" if leakage_dbm is None else lag_deg}

    # Write the deck and the model's loader
    with open(os.path.join(folder, "record.sp"), "w") as stream:
        stream.write(deck(module, ports, parameters, leakage_dbm, lag_deg))
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write(f"set num_threads=1\nosdi {osdi}\n")
    raw_path = os.path.join(folder, "record.raw")
    if os.path.exists(raw_path):
        os.remove(raw_path)

    # Run one thread of ngspice
    start = time.time()
    result = subprocess.run(["ngspice", "-b", "record.sp"], cwd=folder, capture_output=True, text=True)
    row["seconds"] = round(time.time() - start, 1)
    with open(os.path.join(folder, "record.log"), "w") as stream:
        stream.write(result.stdout + result.stderr)
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        row.update(status="failed", reason=f"ngspice: {detail}"[:200])
        return row

    # Measure the record
    try:
        row.update({key: float(f"{value:.6g}") for key, value in measure(raw_path).items()})
    except (ValueError, KeyError, raw.RawFileError) as error:
        row.update(status="failed", reason=f"measure: {error}"[:200])
        return row
    row.update(status="ok", reason="")
    return row


def cases():
    """Reference without leakage, then every leakage power at every lag."""
    chosen = [("leakage_off", None, None)]
    for power in LEAKAGE_DBM:
        for lag in LEAKAGE_LAGS:
            chosen.append((f"leakage_{-power}dbm_{lag}deg", power, lag))
    return chosen


def write_csv(rows, generator_note):
    path = os.path.join(ROOT, CSV_PATH)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# Generated by sweeps/records.py (make records). {generator_note}\n")
        writer = csv.DictWriter(stream, COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({column: row.get(column, "") for column in COLUMNS})
    print(f"wrote {CSV_PATH}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", default="model/mixer.va", help="Verilog-A source that names the module")
    parser.add_argument("--osdi", default="build/model/mixer.osdi", help="compiled model")
    parser.add_argument("--parameters", help="saved output of the model bench, in place of a new fit")
    arguments = parser.parse_args()

    # Check the model
    source = os.path.join(ROOT, arguments.source)
    osdi = os.path.abspath(os.path.join(ROOT, arguments.osdi))
    for path in (source, osdi):
        if not os.path.isfile(path):
            sys.exit(f"missing {os.path.relpath(path, ROOT)}; run make model first")
    module, ports, names = module_ports(source)

    # Fit at tt, or read a saved fit
    if arguments.parameters:
        with open(arguments.parameters) as stream:
            parameters = parse_parameters(stream.read(), names)
        if not parameters:
            sys.exit(f"{arguments.parameters} prints none of the parameters {', '.join(names)}")
        fit_note = f"parameters read from {arguments.parameters}"
    else:
        parameters = fit_parameters(names)
        fit_note = "parameters fitted at tt by signoff sim signoff/mixer.toml model --corner tt on the extracted core"
    listing = ", ".join(f"{name} = {value:.6g}" for name, value in parameters.items())
    print(f"model {module} with {listing}", flush=True)

    # Refuse a fit that leaves a parameter at its default
    missing = [name for name in names if name not in parameters]
    if missing:
        sys.exit(f"no value for {', '.join(missing)}; every parameter of {module} must be fitted")

    # Run the records two at a time
    chosen = cases()
    print(f"running {len(chosen)} records of {(START + WINDOW) * 1e6:.1f} us, {PARALLEL} at once", flush=True)
    started = time.time()
    rows = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {pool.submit(run_record, case, module, ports, parameters, osdi): case for case in chosen}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            case = futures[future]
            try:
                row = future.result()
            except Exception as error:  # noqa: BLE001
                row = {"record": case[0], "status": "failed", "reason": f"crash: {error}"[:200]}
            rows[case[0]] = row
            if row["status"] == "ok":
                figure = f"SFDR {row['sfdr_db']:.2f} dB, spur at {row['spur_mhz']:g} MHz, beat gain {row['beat_gain_db']:.2f} dB, IF DC {row['if_dc_mv']:.1f} mV"
            else:
                figure = f"FAILED, {row['reason']}"
            print(f"record {done}/{len(chosen)} {case[0]}: {figure}, {row.get('seconds', 0):.0f} s", flush=True)
    total = time.time() - started

    # Record every case in the order of the sweep
    ordered = [rows[case[0]] for case in chosen]
    note = (
        f"Model {module} ({arguments.source}), {fit_note}. Beat tone {BEAT_DBM:g} dBm at LO + {BEAT_FREQUENCY / 1e6:g} MHz, "
        f"window {WINDOW * 1e6:g} us from {START * 1e9:g} ns, SFDR over {BAND[0] / 1e6:g} to {BAND[1] / 1e6:g} MHz, "
        f"{len(chosen)} records in {total:.0f} s, {PARALLEL} at once. Parameters: {listing}."
    )
    write_csv(ordered, note)
    failed = [row for row in ordered if row["status"] != "ok"]
    print(f"{len(ordered) - len(failed)} of {len(ordered)} records measured in {total:.0f} s", flush=True)
    if failed:
        sys.exit(f"{len(failed)} records failed; their reasons are in {CSV_PATH}")


if __name__ == "__main__":
    main()
