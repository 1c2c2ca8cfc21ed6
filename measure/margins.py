"""Saturation margins of device fingers"""

import numpy


def _records(named, label):
    # Check that every record is a flat array of one common length
    if not named:
        raise ValueError(f"no {label} given")
    arrays = {name: numpy.asarray(values, dtype=numpy.float64) for name, values in named.items()}
    lengths = {array.shape for array in arrays.values()}
    if len(lengths) != 1 or len(next(iter(lengths))) != 1:
        raise ValueError(f"{label} must be flat records of one length, got {sorted(lengths)}")
    for name, array in arrays.items():
        if not numpy.all(numpy.isfinite(array)):
            raise ValueError(f"{label} {name} holds a value that is not finite")
    return arrays


def least_finger(margins, mask=None):
    """Name and value of the least margin of any finger, over the points that mask selects."""
    arrays = _records(margins, "margins")
    if mask is None:
        mask = numpy.ones(next(iter(arrays.values())).shape, dtype=bool)
    mask = numpy.asarray(mask, dtype=bool)
    if mask.shape != next(iter(arrays.values())).shape or not mask.any():
        raise ValueError("the mask must select at least one point of the records")

    # Compare every finger, first name first on a tie
    best = None
    for name in sorted(arrays):
        value = float(arrays[name][mask].min())
        if best is None or value < best[1]:
            best = (name, value)
    return best


def conducting_margin(sides):
    """Least margin over the fingers of whichever side carries the larger current, point by point.

    sides maps a side name to (currents, margins), each a dict of finger records.
    Currents count by magnitude, since a finger may be named with drain and source swapped.
    """
    if len(sides) < 2:
        raise ValueError(f"a switch pair needs two sides, got {len(sides)}")
    totals = {}
    least = {}
    for side, (currents, margins) in sides.items():
        totals[side] = numpy.sum([numpy.abs(record) for record in _records(currents, f"{side} currents").values()], axis=0)
        least[side] = numpy.min(list(_records(margins, f"{side} margins").values()), axis=0)
    lengths = {array.shape for array in (*totals.values(), *least.values())}
    if len(lengths) != 1:
        raise ValueError(f"the sides' records differ in length: {sorted(lengths)}")

    # Pick the side with the largest current at each point
    names = sorted(sides)
    stacked_current = numpy.vstack([totals[name] for name in names])
    stacked_margin = numpy.vstack([least[name] for name in names])
    choice = numpy.argmax(stacked_current, axis=0)
    return stacked_margin[choice, numpy.arange(stacked_margin.shape[1])]


def at_crossings(signal, values, mask):
    """Values interpolated where signal changes sign onto a point that mask selects."""
    signal = numpy.asarray(signal, dtype=numpy.float64)
    values = numpy.asarray(values, dtype=numpy.float64)
    mask = numpy.asarray(mask, dtype=bool)
    if not (signal.shape == values.shape == mask.shape) or signal.ndim != 1:
        raise ValueError("signal, values and mask must be flat and of equal length")

    # Find each sign change and interpolate linearly
    index = numpy.flatnonzero(mask[1:] & (numpy.sign(signal[1:]) != numpy.sign(signal[:-1])))
    share = signal[index] / (signal[index] - signal[index + 1])
    return values[index] + share * (values[index + 1] - values[index])
