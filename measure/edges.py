"""Edges and overlaps of clock phases"""

import numpy

from measure.spectrum import check_record


def crossings(time, values, level, start, stop, rising):
    """Times where the record passes level upward (rising) or downward, interpolated, within [start, stop)."""
    time, values = check_record(time, values)
    if not stop > start:
        raise ValueError(f"window stop {stop:.6g} s is not after its start {start:.6g} s")

    # Find each sign change of the chosen direction
    above = values >= level
    if rising:
        index = numpy.flatnonzero(~above[:-1] & above[1:])
    else:
        index = numpy.flatnonzero(above[:-1] & ~above[1:])

    # Interpolate linearly between the bracketing points
    share = (level - values[index]) / (values[index + 1] - values[index])
    moments = time[index] + share * (time[index + 1] - time[index])
    return moments[(moments >= start) & (moments < stop)]


def middle(time, values, start, stop):
    """Half-way level between the least and greatest value within [start, stop)."""
    time, values = check_record(time, values)
    window = (time >= start) & (time < stop)
    if not window.any():
        raise ValueError(f"no point of the record lies in {start:.6g} s to {stop:.6g} s")
    return 0.5 * (values[window].min() + values[window].max())


def overlaps(time, ending, starting, start, stop):
    """Overlap of each hand-over from the ending phase to the starting phase, in seconds.

    Each phase is judged at its own half-way level. A hand-over pairs a falling
    edge of the ending phase with the nearest rising edge of the starting phase;
    a positive overlap means both stood above their levels together, a negative
    one is a gap.
    """
    time, starting = check_record(time, starting)
    falls = crossings(time, ending, middle(time, ending, start, stop), start, stop, rising=False)
    rises = crossings(time, starting, middle(time, starting, start, stop), time[0], time[-1] + 1.0, rising=True)
    if falls.size == 0 or rises.size == 0:
        raise ValueError("a phase has no edge in the window")

    # Pair every falling edge with its nearest rising edge
    # Rising edges are taken from the whole record, so a falling edge near
    # either end of the window still finds its partner.
    nearest = rises[numpy.abs(rises[None, :] - falls[:, None]).argmin(axis=1)]
    return falls - nearest
