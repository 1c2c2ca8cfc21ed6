"""Spectral lines of transient records"""

import math

import numpy

HIGHEST_DEFAULT = 2.5e9
POINTS_PER_PERIOD = 16
BIN_TOLERANCE = 1e-6


def uniform(time, values, start, stop, points):
    """Resample a variable-step record onto points uniform samples over [start, stop)."""
    time, values = check_record(time, values)
    if not stop > start:
        raise ValueError(f"window stop {stop:.6g} s is not after its start {start:.6g} s")
    points = int(points)
    if points < 2:
        raise ValueError(f"a window needs at least 2 points, not {points}")

    # Check the window against the record
    # The slack absorbs the rounding of a final time point that ngspice lands on tstop.
    slack = 1e-9 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(
            f"window {start:.6g} s to {stop:.6g} s is not inside the record {time[0]:.6g} s to {time[-1]:.6g} s"
        )

    # Interpolate linearly, endpoint excluded
    # Interpolation attenuates a line by a fraction that grows with the square of its phase
    # advance per record step, and lines above the resample's Nyquist frequency fold back.
    samples = start + (stop - start) * numpy.arange(points) / points
    return samples, numpy.interp(samples, time, values)


def lines(time, values, start, window, frequencies, points=None):
    """Peak amplitudes of the given frequencies over [start, start + window)."""
    transform, bins, points = _transform_at(time, values, start, window, frequencies, points)
    return _peak(transform, bins, points)


def phasors(time, values, start, window, frequencies, points=None):
    """Complex peak amplitudes of the given frequencies, phase referred to time zero."""
    transform, bins, points = _transform_at(time, values, start, window, frequencies, points)

    # Turn each phase back to time zero
    # A cosine of phase p at time zero gives the phasor exp(j p).
    magnitudes = _peak(transform, bins, points)
    return magnitudes * numpy.exp(1j * (numpy.angle(transform) - 2 * math.pi * bins / window * start))


def spectrum(time, values, start, window, points=None):
    """Frequencies and peak amplitudes of every bin up to Nyquist, DC as the mean."""
    if points is None:
        points = default_points(window, HIGHEST_DEFAULT)
    points = int(points)

    # Transform the resample
    _, resampled = uniform(time, values, start, start + window, points)
    transform = numpy.fft.rfft(resampled)
    bins = numpy.arange(transform.size)
    return bins / window, _peak(transform, bins, points)


def default_points(window, highest):
    """Resample length with 16 points per period of the highest line, a power of two."""
    highest = max(HIGHEST_DEFAULT, float(highest))
    needed = POINTS_PER_PERIOD * highest * window
    return 1 << max(1, math.ceil(math.log2(needed)))


def check_record(time, values):
    """Time and values as flat float arrays, time not decreasing."""
    time = numpy.asarray(time, dtype=numpy.float64)
    values = numpy.asarray(values)
    if numpy.iscomplexobj(values):
        raise ValueError("a transient record must be real")
    values = values.astype(numpy.float64)
    if time.ndim != 1 or values.shape != time.shape:
        raise ValueError(f"time {time.shape} and values {values.shape} must be flat and of equal length")
    if time.size < 2:
        raise ValueError("a record needs at least two points")
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError("record time does not increase")
    return time, values


def _transform_at(time, values, start, window, frequencies, points):
    """Transform of the resampled window at the bins of the given frequencies, with the bins and length."""
    frequencies = numpy.atleast_1d(numpy.asarray(frequencies, dtype=numpy.float64))
    if frequencies.ndim != 1 or frequencies.size == 0:
        raise ValueError("give at least one frequency as a flat list")
    bins = _bins(frequencies, window)

    # Choose the resample length
    if points is None:
        points = default_points(window, frequencies.max())
    points = int(points)
    for frequency, index in zip(frequencies, bins):
        if 2 * index >= points:
            raise ValueError(
                f"{frequency:.6g} Hz is not below the Nyquist frequency of {points} points over {window:.6g} s"
            )

    # Transform the resample
    _, resampled = uniform(time, values, start, start + window, points)
    return numpy.fft.rfft(resampled)[bins], bins, points


def _bins(frequencies, window):
    if not window > 0:
        raise ValueError(f"window {window!r} s is not positive")

    # Round each frequency to its bin
    bins = numpy.rint(frequencies * window).astype(numpy.int64)
    for frequency, index in zip(frequencies, bins):
        if frequency < 0:
            raise ValueError(f"frequency {frequency:.6g} Hz is negative")
        if frequency > 0 and abs(frequency - index / window) > BIN_TOLERANCE * frequency:
            raise ValueError(
                f"{frequency:.9g} Hz is not a multiple of 1/window = {1 / window:.9g} Hz"
            )
    return bins


def _peak(transform, bins, points):
    # Double every bin but DC and Nyquist
    scale = numpy.where((bins == 0) | (2 * bins == points), 1.0, 2.0) / points
    return numpy.abs(transform) * scale
