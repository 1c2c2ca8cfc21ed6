"""Burst staircase up to compression"""

import numpy

from measure import figures, settling, spectrum

# Timing of each burst, every edge on a multiple of 50 ns, which is a whole
# number of RF, LO and IF periods
FIRST_START = 100e-9
BURST = 100e-9
QUIET = 100e-9
WINDOW = 50e-9
PERIOD = BURST + QUIET + WINDOW
BASELINE = (FIRST_START - WINDOW, FIRST_START)

# Levels: a small-signal reference, 1 dB steps from the first, at most to the
# last, then one burst at the compression point
REFERENCE_DBM = -30
FIRST_DBM = -14
LAST_DBM = -3
STEP_DB = 1
IF_FREQUENCY = 20e6
RF_FREQUENCY = 2.42e9

# One 1 dB step and the burst at the compression point agree within this
AGREEMENT_DB = 0.1


def most_bursts():
    return int(round((LAST_DBM - FIRST_DBM) / STEP_DB)) + 3


def stop_time():
    return FIRST_START + most_bursts() * PERIOD


def sources():
    """RF burst sources of the deck, their level set by the control block through vlevel."""
    marks = " ".join(f"{index * WINDOW * 1e9:.0f}n {index % 2}" for index in range(int(stop_time() / WINDOW) + 1))
    return f"""* RF bursts at {RF_FREQUENCY / 1e9:g} GHz behind 50 ohm a side
* vlevel holds the peak of each side's open-circuit voltage. The control
* block sets it at the stops, which fall on whole RF periods, so every burst
* starts and ends at zero phase.
vlevel level 0 dc 0
brf_p rf_source_p 0 v = v(level) * sin(2 * pi * {RF_FREQUENCY:g} * time)
brf_n rf_source_n 0 v = -v(level) * sin(2 * pi * {RF_FREQUENCY:g} * time)
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50

* Breakpoints every 50 ns, so each stop lands on its edge
vmark mark 0 pwl({marks})
rmark mark 0 1k
"""


def _line_estimate(name, positive, negative):
    # Estimate one output's 20 MHz line over the gain window by the trapezoid rule
    return f"""  let window_values = (v({positive}) - v({negative})) * inside
  let cosine = window_values * cos(2 * pi * {IF_FREQUENCY:g} * time)
  let sine = window_values * sin(2 * pi * {IF_FREQUENCY:g} * time)
  let in_phase = 2 * mean(0.5 * (cosine[0,$&second] + cosine[1,$&last]) * steps) * (points - 1) / {WINDOW:g}
  let quadrature = 2 * mean(0.5 * (sine[0,$&second] + sine[1,$&last]) * steps) * (points - 1) / {WINDOW:g}
  let gain_{name} = db(sqrt(in_phase * in_phase + quadrature * quadrature)) - level
  if count = 0
    let reference_{name} = gain_{name}
  end
  let compression_{name} = reference_{name} - gain_{name}
  if compression_{name} > compression
    let compression = compression_{name}
  end
"""


def control(outputs):
    """Control lines that run the staircase; outputs maps a name to its output nets."""
    estimates = "".join(_line_estimate(name, *nets) for name, nets in outputs.items())
    scratch = " ".join(
        ["start", "level", "last_level", "last_compression", "final", "running", "count", "amplitude", "stop_at"]
        + ["inside", "points", "last", "second", "steps", "compression", "window_values", "cosine", "sine"]
        + ["in_phase", "quadrature"]
        + [f"{kind}_{name}" for name in outputs for kind in ("gain", "reference", "compression")]
    )
    return f"""* Run a reference burst at {REFERENCE_DBM} dBm, then 1 dB steps from {FIRST_DBM} dBm
* until one is compressed by 1 dB against the reference, then one burst at
* the level interpolated between the last two. The estimate here only steers
* the staircase; the bench measures every burst again from the raw file.
let start = {FIRST_START:g}
let level = {REFERENCE_DBM}
let last_level = level
let last_compression = 0
let final = 0
let running = 1
let count = 0
stop when time = {FIRST_START:g}
tran 5p {stop_time():g} 0 5p
while running > 0

  * Switch the burst on
  let amplitude = sqrt(0.8 * 10^(level / 10)) / 2
  alter vlevel dc = $&amplitude
  let stop_at = start + {BURST:g}
  stop when time = $&stop_at
  resume

  * Switch it off and estimate the compression of the worse output
  alter vlevel dc = 0
  let inside = (time ge (start + {BURST - WINDOW:g})) * (time lt (start + {BURST:g}))
  let points = length(time)
  let last = points - 1
  let second = points - 2
  let steps = time[1,$&last] - time[0,$&second]
  let compression = -100
{estimates}  echo "burst_dbm = $&level"
  echo "burst $&count at $&level dBm, compressed about $&compression dB"

  * Wait out the quiet time and the residue window
  let stop_at = start + {PERIOD:g}
  stop when time = $&stop_at
  resume
  let start = start + {PERIOD:g}
  let count = count + 1

  * Choose the next level
  if count = 1
    let level = {FIRST_DBM}
    let last_level = level
  else
  if final > 0
    let running = 0
  else
    if compression >= 1
      if count < 3
        let running = 0
      else
        let level = last_level + (1 - last_compression) / (compression - last_compression) * (level - last_level)
        let final = 1
      end
    else
      if level >= {LAST_DBM - STEP_DB / 2:g}
        let running = 0
      else
        let last_level = level
        let last_compression = compression
        let level = level + {STEP_DB}
      end
    end
  end
  end
end
"""


def measure(time, levels, outputs):
    """Steps of the run, each with its level, windows and compression, and the compression point.

    levels are the burst levels in the order run: the reference, the
    staircase, and the burst at the compression point last. outputs maps a name to its
    differential output record. Raises ValueError when the staircase never
    reached 1 dB of compression or the last burst missed the point.
    """
    if len(levels) < 4:
        raise ValueError(f"only {len(levels)} bursts ran, so the staircase never reached 1 dB of compression")
    time = numpy.asarray(time, dtype=numpy.float64)
    if time[-1] < FIRST_START + len(levels) * PERIOD - 1e-12:
        raise ValueError(f"the record ends at {time[-1] * 1e9:.1f} ns, before the last of {len(levels)} bursts")

    # Measure each burst's line, compression and residue
    steps = []
    baselines = {
        name: settling.window_means(time, values, BASELINE[0], BASELINE[1], WINDOW)[1][0] for name, values in outputs.items()
    }
    for index, level in enumerate(levels):
        start = FIRST_START + index * PERIOD
        step = {"level": float(level), "start": start, "gains": {}, "residues": {}}
        for name, values in outputs.items():
            amplitude = float(spectrum.lines(time, values, start + BURST - WINDOW, WINDOW, [IF_FREQUENCY])[0])
            step["gains"][name] = figures.conversion_gain_db(amplitude, figures.available_to_open_circuit(level))
            after = start + BURST + QUIET
            mean = settling.window_means(time, values, after, after + WINDOW, WINDOW)[1][0]
            step["residues"][name] = abs(float(mean - baselines[name]))
        steps.append(step)
    for step in steps:
        step["compression"] = max(steps[0]["gains"][name] - gain for name, gain in step["gains"].items())

    # Interpolate the compression point on the staircase, the worse output
    staircase = steps[1:-1]
    point = figures.p1db_dbm([step["level"] for step in staircase], [-step["compression"] for step in staircase], 0.0)
    if abs(steps[-1]["level"] - point) > AGREEMENT_DB:
        raise ValueError(
            f"the last burst ran at {steps[-1]['level']:.3f} dBm, but the staircase puts compression at {point:.3f} dBm"
        )

    # Count every burst from the first step up to the compression point
    for step in steps:
        step["counted"] = FIRST_DBM <= step["level"] <= point + AGREEMENT_DB
    return steps, point


def mask(time, step):
    """Points of the record inside one burst."""
    return (time >= step["start"]) & (time <= step["start"] + BURST)


def report(results):
    """Print each figure of (name, value, digits), and stop on one that is not a finite number."""
    for name, value, digits in results:
        if not numpy.isfinite(value):
            raise SystemExit(f"{name} is not a finite number: {value}")
        print(f"{name} = {value:.{digits}f}")
