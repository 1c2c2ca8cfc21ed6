"""Clock phase edge tests"""

import math

import numpy
import pytest

from measure.edges import crossings, middle, overlaps

PERIOD = 1 / 2.4e9
EDGE = 30e-12


def pulse_train(time, centre, width, low=0.7, high=1.08):
    """Trapezoid pulses once a period, width between the half-way points, straight edges of EDGE."""
    phase = numpy.mod(time - centre + PERIOD / 2, PERIOD) - PERIOD / 2
    rise = numpy.clip((phase + width / 2) / EDGE + 0.5, 0.0, 1.0)
    fall = numpy.clip((width / 2 - phase) / EDGE + 0.5, 0.0, 1.0)
    return low + (high - low) * numpy.minimum(rise, fall)


@pytest.fixture(scope="module")
def time():
    return numpy.linspace(0.0, 60e-9, 600001)


def test_crossings_of_a_known_ramp():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = numpy.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(time, values, 0.25, 0.0, 5.0, rising=True) == pytest.approx([0.25, 2.25])
    assert crossings(time, values, 0.25, 0.0, 5.0, rising=False) == pytest.approx([1.75, 3.75])
    assert middle(time, values, 0.0, 5.0) == pytest.approx(0.5)
    print("rising and falling crossings of a ramp land where expected")


@pytest.mark.parametrize("gap", [8e-12, -5e-12, 0.0])
def test_overlap_of_adjacent_phases(time, gap):
    # The starting phase begins gap before the ending phase ends
    width = PERIOD / 4 + gap
    ending = pulse_train(time, 0.0, width)
    starting = pulse_train(time, PERIOD / 4, width)
    found = overlaps(time, ending, starting, 10e-9, 60e-9)
    print(f"overlap {1e12 * gap:+.1f} ps set, {1e12 * found.min():+.3f} to {1e12 * found.max():+.3f} ps found")
    assert found.size == 120
    assert found == pytest.approx(numpy.full(found.size, gap), abs=0.05e-12)


def test_wider_and_narrower_starting_phases(time):
    # A starting phase 20 ps wider about the same centre begins 10 ps earlier, a narrower one 10 ps later
    ending = pulse_train(time, 0.0, PERIOD / 4)
    wider = overlaps(time, ending, pulse_train(time, PERIOD / 4, PERIOD / 4 + 20e-12), 10e-9, 60e-9)
    narrower = overlaps(time, ending, pulse_train(time, PERIOD / 4, PERIOD / 4 - 20e-12), 10e-9, 60e-9)
    assert wider.mean() == pytest.approx(10e-12, abs=0.05e-12)
    assert narrower.mean() == pytest.approx(-10e-12, abs=0.05e-12)
    print(f"wider {1e12 * wider.mean():+.2f} ps, narrower {1e12 * narrower.mean():+.2f} ps")


def test_a_phase_without_edges_raises(time):
    flat = numpy.full(time.shape, 0.9)
    moving = pulse_train(time, 0.0, PERIOD / 4)
    with pytest.raises(ValueError, match="no edge"):
        overlaps(time, flat, moving, 10e-9, 60e-9)
    with pytest.raises(ValueError, match="not after its start"):
        crossings(time, moving, 0.9, 20e-9, 10e-9, rising=True)
    with pytest.raises(ValueError, match="equal length"):
        overlaps(time, moving[:-1], moving, 10e-9, 60e-9)
    print("a flat phase, a reversed window and unequal records raise")
