"""CPU time of single bench runs"""

import argparse
import csv
import os
import re
import subprocess
import sys
import threading
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Runs to time, each a configuration, a bench, a corner and a sample count
# A sample count of 0 runs the bench without mismatch; 1 or more runs that many
# seeds. Jobs is the -j given to signoff sim, and counts against the slots.
RUNS = {
    "feedthrough": [(configuration, "feedthrough", "tt", 20, 2) for configuration in ("signoff/mixer.toml", "signoff/quadrature.toml")],
    "mixer": [("signoff/mixer.toml", bench, "tt", 0, 1) for bench in (
        "convert", "gain", "iip3", "power", "invariants", "loopgain",
        "startup", "resistive", "noise", "model")],
    "quadrature": [("signoff/quadrature.toml", bench, "tt", 0, 1) for bench in (
        "gain", "invariants", "loopgain", "iip3", "startup")],
    "crossings": [("signoff/crossings.toml", "iip3", "ff_cold_wcs", 0, 1)],
}

# Bench runs of each configuration's signoff run, each scaled from a timed run
# A row is the configuration, the bench, the runs it makes (corners times
# samples) and the timed configuration, bench and corner that stands for one
# run. A fault that fails a row is counted as that row's bench at four corners.
PLAN = [
    ("mixer", "convert", 4, "mixer", "convert", "tt"),
    ("mixer", "gain", 4, "mixer", "gain", "tt"),
    ("mixer", "iip3", 4, "mixer", "iip3", "tt"),
    ("mixer", "power", 1, "mixer", "power", "tt"),
    ("mixer", "feedthrough", 20, "mixer", "feedthrough", "tt"),
    ("mixer", "invariants", 4, "mixer", "invariants", "tt"),
    ("mixer", "loopgain", 4, "mixer", "loopgain", "tt"),
    ("mixer", "startup", 4, "mixer", "startup", "tt"),
    ("mixer", "resistive", 1, "mixer", "resistive", "tt"),
    ("mixer", "noise", 1, "mixer", "noise", "tt"),
    ("mixer", "model", 4, "mixer", "model", "tt"),
    ("mixer", "fault follower_on_one_node (gain)", 4, "mixer", "gain", "tt"),
    ("mixer", "fault locm_replica_on_vss (model)", 4, "mixer", "model", "tt"),
    ("mixer", "fault locm_replica_on_vss_gain (gain)", 4, "mixer", "gain", "tt"),
    ("quadrature", "gain", 4, "quadrature", "gain", "tt"),
    ("quadrature", "invariants", 4, "quadrature", "invariants", "tt"),
    ("quadrature", "loopgain", 4, "quadrature", "loopgain", "tt"),
    ("quadrature", "iip3", 4, "quadrature", "iip3", "tt"),
    ("quadrature", "startup", 4, "quadrature", "startup", "tt"),
    ("quadrature", "feedthrough", 20, "quadrature", "feedthrough", "tt"),
    ("mismatch", "gain", 20, "mixer", "gain", "tt"),
    ("mismatch", "invariants", 20, "mixer", "invariants", "tt"),
    ("mismatch", "loopgain", 20, "mixer", "loopgain", "tt"),
    ("crossings", "gain", 4, "mixer", "gain", "tt"),
    ("crossings", "iip3 but ff_cold_wcs", 3, "mixer", "iip3", "tt"),
    ("crossings", "iip3 at ff_cold_wcs", 1, "crossings", "iip3", "ff_cold_wcs"),
    ("crossings", "invariants", 4, "mixer", "invariants", "tt"),
    ("schematic", "iip3", 7, "mixer", "iip3", "tt"),
    ("core", "gain", 4, "mixer", "gain", "tt"),
    ("macro", "gain", 4, "mixer", "gain", "tt"),
    ("macro", "feedthrough", 20, "mixer", "feedthrough", "tt"),
    ("bias", "gain", 4, "mixer", "gain", "tt"),
    ("if_buffer", "gain", 4, "mixer", "gain", "tt"),
    ("lo_buffer", "gain", 4, "mixer", "gain", "tt"),
    ("core_iq", "gain", 4, "quadrature", "gain", "tt"),
    ("lo_quadrature", "gain", 4, "quadrature", "gain", "tt"),
]

# Two simulations at once at the most
SLOTS = 2
CSV_PATH = "runs/cpu_time/cpu_time.csv"
OUT = "build/cpu_time"
COLUMNS = ["configuration", "bench", "corner", "samples", "jobs", "status", "cpu_s", "wall_s", "load_before", "load_after", "tree"]
TIME_LINE = re.compile(r"^\s*(User time \(seconds\)|System time \(seconds\)|Elapsed \(wall clock\) time.*?):\s*(\S+)$")


def load():
    with open("/proc/loadavg") as stream:
        return stream.read().split()[0]


def time_one(configuration, bench, corner, samples, jobs, tree, lock, writer, stream):
    """Run one bench under /usr/bin/time -v and append its row."""
    name = os.path.basename(configuration).removesuffix(".toml")
    out = os.path.join(OUT, f"{name}-{bench}-{corner}-{samples}")
    command = ["/usr/bin/time", "-v", "signoff", "sim", configuration, bench, "--corner", corner, "-j", str(jobs), "--out", out]
    if samples:
        command += ["--samples", str(samples)]
    before = load()
    print(f"start {name} {bench} at {corner}, {samples} samples, load {before}", flush=True)
    result = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    after = load()

    # Read user and system time of signoff and every child it waited for
    times = {}
    for line in result.stderr.splitlines():
        match = TIME_LINE.match(line)
        if match:
            times[match.group(1).split()[0]] = match.group(2)
    os.makedirs(os.path.join(tree, out), exist_ok=True)
    with open(os.path.join(tree, out, "timed.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if "User" not in times or "System" not in times:
        status = "no time"
        cpu = ""
    else:
        status = "ok" if result.returncode == 0 else f"exit {result.returncode}"
        cpu = f"{float(times['User']) + float(times['System']):.1f}"
    wall = times.get("Elapsed", "")
    print(f"done {name} {bench} at {corner}: {status}, {cpu} s CPU, {wall} wall, load {after}", flush=True)
    with lock:
        writer.writerow([name, bench, corner, samples, jobs, status, cpu, wall, before, after, "." if tree == ROOT else tree])
        stream.flush()


def read_queue(path, taken):
    """Runs added to a queue file since the last read, and whether it has ended."""
    with open(path) as stream:
        lines = [line.split() for line in stream if line.strip() and not line.startswith("#")]
    ended = bool(lines) and lines[-1] == ["end"]
    runs = []
    for fields in lines[taken:]:
        if fields == ["end"]:
            continue
        if len(fields) not in (5, 6):
            sys.exit(f"{path}: a run is CONFIGURATION BENCH CORNER SAMPLES JOBS [TREE], not {' '.join(fields)}")
        tree = fields[5] if len(fields) == 6 else ROOT
        runs.append((fields[0], fields[1], fields[2], int(fields[3]), int(fields[4]), tree))
    return runs, len(lines), ended


def table(path):
    """Print the plan's runs, each scaled from the newest timed run in the CSV, as Markdown."""
    timed = {}
    with open(path) as stream:
        for row in csv.DictReader(stream):
            if row["cpu_s"] and row["tree"] == ".":
                samples = int(row["samples"])
                timed[(row["configuration"], row["bench"], row["corner"])] = (float(row["cpu_s"]) / max(samples, 1), row["status"])
    missing = sorted({row[3:] for row in PLAN if row[3:] not in timed})
    if missing:
        sys.exit("no timed run for " + ", ".join(" ".join(key) for key in missing))

    # One line a bench, with the configuration's sum
    print("| configuration | bench | runs | CPU s a run | from | CPU s |")
    print("|---|---|---|---|---|---|")
    sums = {}
    for configuration, bench, runs, *key in PLAN:
        each, status = timed[tuple(key)]
        sums[configuration] = sums.get(configuration, 0.0) + runs * each
        source = " ".join(key) + ("" if status == "ok" else f", {status}")
        print(f"| {configuration} | {bench} | {runs} | {each:.0f} | {source} | {runs * each:.0f} |")
    print()
    print("| configuration | CPU s | CPU min |")
    print("|---|---|---|")
    for configuration, total in sorted(sums.items(), key=lambda item: -item[1]):
        print(f"| {configuration} | {total:.0f} | {total / 60:.1f} |")
    grand = sum(sums.values())
    print(f"| sum | {grand:.0f} | {grand / 60:.1f} |")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("groups", nargs="*", default=list(RUNS), help="groups of runs to time")
    parser.add_argument("--csv", default=CSV_PATH)
    parser.add_argument("--queue", help="file of runs, one a line, read again as it grows until a line says end")
    parser.add_argument("--table", action="store_true", help="print the scaled table from the CSV and run nothing")
    arguments = parser.parse_args()
    if arguments.table:
        table(os.path.join(ROOT, arguments.csv))
        return
    unknown = [group for group in arguments.groups if group not in RUNS]
    if unknown:
        sys.exit(f"no such group: {', '.join(unknown)}")

    # Append to the table, writing its header once
    os.makedirs(os.path.dirname(os.path.join(ROOT, arguments.csv)), exist_ok=True)
    path = os.path.join(ROOT, arguments.csv)
    fresh = not os.path.exists(path)
    stream = open(path, "a", newline="")
    writer = csv.writer(stream)
    if fresh:
        writer.writerow(COLUMNS)

    # Run the queue, a run starting when its cores are free
    queue = [] if arguments.queue else [(*run, ROOT) for group in arguments.groups for run in RUNS[group]]
    taken, ended = 0, not arguments.queue
    lock = threading.Lock()
    busy = []
    while queue or busy or not ended:
        if not ended:
            runs, taken, ended = read_queue(arguments.queue, taken)
            queue += runs
        busy = [(thread, jobs) for thread, jobs in busy if thread.is_alive()]
        used = sum(jobs for _, jobs in busy)
        if queue and used + queue[0][4] <= SLOTS:
            run = queue.pop(0)
            thread = threading.Thread(target=time_one, args=(*run, lock, writer, stream))
            thread.start()
            busy.append((thread, run[4]))
            continue
        time.sleep(2)
    stream.close()


if __name__ == "__main__":
    main()
