"""Settling of windowed means"""

import numpy

from measure.spectrum import check_record


def window_means(time, values, start, stop, window):
    """Centres and time-weighted means of consecutive windows from start to stop."""
    time, values = check_record(time, values)
    if not window > 0:
        raise ValueError(f"window {window!r} s is not positive")

    # Count whole windows
    # The small addend keeps a span of exactly n windows from rounding down to n - 1.
    count = int(numpy.floor((stop - start) / window + 1e-9))
    if count < 1:
        raise ValueError(f"{start:.6g} s to {stop:.6g} s holds no whole {window:.6g} s window")
    slack = 1e-9 * window
    end = start + count * window
    if start < time[0] - slack or end > time[-1] + slack:
        raise ValueError(
            f"windows {start:.6g} s to {end:.6g} s are not inside the record {time[0]:.6g} s to {time[-1]:.6g} s"
        )

    # Integrate across each window
    edges = start + window * numpy.arange(count + 1)
    integrals = _integral_at(time, values, edges)
    return edges[:-1] + window / 2, numpy.diff(integrals) / window


def settling_time(time, values, start, window=20e-9, tolerance=0.01, final=None, floor=0.0):
    """Seconds after start from which every window mean stays near the final mean."""
    time, values = check_record(time, values)
    if final is None:
        final = 5 * window
    if not (window > 0 and final > 0):
        raise ValueError("window and final must be positive")

    # Check the record length
    end = time[-1]
    if end - start < (final + window) * (1 - 1e-9):
        raise ValueError(
            f"record from {start:.6g} s to {end:.6g} s is shorter than the final {final:.6g} s "
            f"plus one {window:.6g} s window"
        )

    # Average the final stretch
    final_integrals = _integral_at(time, values, numpy.array([end - final, end]))
    final_mean = (final_integrals[1] - final_integrals[0]) / final
    band = max(tolerance * abs(final_mean), floor)

    # Find the last window outside the band
    _, means = window_means(time, values, start, end, window)
    outside = numpy.flatnonzero(numpy.abs(means - final_mean) > band)
    if outside.size == 0:
        return 0.0
    return float((outside[-1] + 1) * window)


def _integral_at(time, values, points):
    # Accumulate trapezoids over the record
    steps = numpy.diff(time)
    cumulative = numpy.concatenate(([0.0], numpy.cumsum(steps * (values[1:] + values[:-1]) / 2)))

    # Locate each point in its segment
    index = numpy.clip(numpy.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    offset = points - time[index]
    length = steps[index]

    # Add the partial trapezoid
    # A repeated time point makes a zero-length segment, which gets a zero slope.
    rise = values[index + 1] - values[index]
    slope = numpy.divide(rise, length, out=numpy.zeros_like(rise), where=length > 0)
    inside = values[index] + slope * offset
    return cumulative[index] + offset * (values[index] + inside) / 2
