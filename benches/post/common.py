"""Shared steps of the bench scripts"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from measure import figures, raw, settling, spectrum  # noqa: E402

# Coherent window: 50 ns holds whole periods of every 20 MHz multiple
WINDOW = 50e-9
IF_FREQUENCY = 20e6
LO_DRIVE = 0.4472


def run_file(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def read(name):
    """Read the last plot a bench wrote into its run folder."""
    print(f"reading {run_file(name)}", file=sys.stderr)
    return raw.read_last_plot(run_file(name))


def read_all(name, count):
    """Read every plot of a swept bench, and insist on the count."""
    print(f"reading {run_file(name)}", file=sys.stderr)
    plots = raw.read_raw(run_file(name))
    if len(plots) != count:
        raise SystemExit(f"{name} holds {len(plots)} plots, {count} expected")
    return plots


def differential(plot, positive="if_p", negative="if_n"):
    return plot[positive] - plot[negative]


def line(plot, values, start, frequency, window=WINDOW):
    """Peak amplitude of one line over a coherent window."""
    return float(spectrum.lines(plot["time"], values, start, window, [frequency])[0])


def mean(plot, values, start, window=WINDOW):
    """Signed mean over a coherent window."""
    centres, means = settling.window_means(plot["time"], values, start, start + window, window)
    if len(means) != 1:
        raise SystemExit(f"expected one window mean, got {len(means)}")
    return float(means[0])


def half_drift(plot, values, start, window=WINDOW):
    """Mean over the second half of a window less that over its first half."""
    return mean(plot, values, start + window / 2, window / 2) - mean(plot, values, start, window / 2)


def open_circuit(power_dbm):
    return figures.available_to_open_circuit(power_dbm)


def gain_db(if_amplitude, power_dbm):
    return figures.conversion_gain_db(if_amplitude, open_circuit(power_dbm))


def report(name, value, digits=4):
    if value is None or not math.isfinite(value):
        raise SystemExit(f"{name} is not a finite number: {value}")
    print(f"{name} = {value:.{digits}f}")


def final_drift(plot, values, final):
    """Mean of the last half of the final stretch less that of its first half, over the whole stretch's mean."""
    end = float(plot["time"][-1])
    _, halves = settling.window_means(plot["time"], values, end - final, end, final / 2)
    whole = (halves[0] + halves[1]) / 2
    if whole == 0:
        raise SystemExit("the final stretch has a zero mean, so its drift has no scale")
    return float((halves[1] - halves[0]) / abs(whole))


def report_settling(plot, signals, ramp_end, final, tolerance):
    """Report each signal's settling time and the worst final drift, and fail on a drifting record.

    Each time is taken on 20 ns means against the final stretch. The second
    half of the final stretch against the first, relative to its mean, may
    drift by a tenth of the band at most.
    """
    time = plot["time"]
    times = {}
    for name, values in signals.items():
        times[name] = settling.settling_time(time, values, ramp_end, window=20e-9, tolerance=tolerance, final=final)
        report(f"settle_{name}_us", 1e6 * times[name], 4)

    # Insist that the final stretch is settled
    drifts = {name: final_drift(plot, values, final) for name, values in signals.items()}
    worst = max(drifts, key=lambda name: abs(drifts[name]))
    report("final_drift_percent", 100 * drifts[worst], 5)
    if abs(drifts[worst]) > tolerance / 10:
        raise SystemExit(
            f"{worst} still drifts by {100 * drifts[worst]:.4f} % over the final {1e9 * final:.0f} ns, "
            f"more than a tenth of the {100 * tolerance:g} % band"
        )
    report("settle_us", 1e6 * max(times.values()), 4)
