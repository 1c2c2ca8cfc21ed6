"""Settling tests"""

import math

import numpy
import pytest

from measure.settling import settling_time, window_means

TAU = 50e-9
RIPPLE = 4.8e9
WINDOW = 20e-9


def jittered_time(start, stop, mean_step, seed):
    # Draw steps from half to one and a half of the mean
    generator = numpy.random.default_rng(seed)
    steps = mean_step * generator.uniform(0.5, 1.5, size=int(1.1 * (stop - start) / mean_step))
    time = start + numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return numpy.append(time[time < stop], stop)


def rising_record(time, begin):
    # Rise from zero at begin with a 10 % ripple at twice the LO
    elapsed = numpy.clip(time - begin, 0.0, None)
    ripple = 0.1 * numpy.sin(2 * math.pi * RIPPLE * time + 0.4)
    return 1 - numpy.exp(-elapsed / TAU) + ripple


@pytest.mark.parametrize("begin", [0.0, 130e-9])
def test_exponential_with_ripple_settles_at_tau_ln_100(begin):
    time = jittered_time(0.0, begin + 1.5e-6, 5e-12, seed=5)
    values = rising_record(time, begin)
    answer = settling_time(time, values, begin)

    # Compare with the 1 % point of the exponential
    true = TAU * math.log(100)
    print(f"start {begin * 1e9:.0f} ns, {time.size} points: settled after {answer * 1e9:.1f} ns, true {true * 1e9:.1f} ns")
    assert abs(answer - true) <= WINDOW


def test_window_means_of_known_records():
    time = jittered_time(0.0, 200e-9, 7e-12, seed=9)

    # Average a ramp, whose means sit at the window centres
    centres, means = window_means(time, 3e6 * time, 10e-9, 190e-9, WINDOW)
    assert centres.size == 9
    assert numpy.allclose(centres, 10e-9 + WINDOW * (numpy.arange(9) + 0.5), rtol=0, atol=1e-20)
    assert numpy.allclose(means, 3e6 * centres, rtol=1e-12)

    # Split a coarse triangle inside its segments
    centres, means = window_means([0.0, 10e-9, 30e-9], [0.0, 1.0, 0.0], 0.0, 30e-9, 15e-9)
    assert numpy.allclose(means, [0.625, 0.375], rtol=1e-12)
    centres, means = window_means([0.0, 7e-9, 33e-9, 61e-9, 80e-9], [0.0, 7.0, 33.0, 61.0, 80.0], 0.0, 80e-9, WINDOW)
    assert numpy.allclose(means, [10.0, 30.0, 50.0, 70.0], rtol=1e-12)

    # Average a sine over whole periods
    _, means = window_means(time, 0.3 + numpy.sin(2 * math.pi * RIPPLE * time), 0.0, 200e-9, WINDOW)
    print(f"sine window means deviate by at most {numpy.max(numpy.abs(means - 0.3)):.2e} V")
    assert numpy.allclose(means, 0.3, atol=1e-4)


def test_floor_for_a_final_value_near_zero():
    time = jittered_time(0.0, 1.5e-6, 5e-12, seed=3)
    values = numpy.exp(-time / TAU)

    # Rely on the absolute floor of 10 mV
    answer = settling_time(time, values, 0.0, floor=0.01)
    true = TAU * math.log(100)
    print(f"decay to zero with a 10 mV floor settled after {answer * 1e9:.1f} ns, true {true * 1e9:.1f} ns")
    assert abs(answer - true) <= WINDOW


def test_settled_record_returns_zero():
    time = jittered_time(0.0, 400e-9, 10e-12, seed=4)
    answer = settling_time(time, numpy.full(time.size, 0.8), 0.0)
    print(f"flat record settled after {answer} s")
    assert answer == 0.0


def test_short_record_raises():
    time = jittered_time(0.0, 119e-9, 5e-12, seed=6)
    with pytest.raises(ValueError, match="shorter than the final") as caught:
        settling_time(time, rising_record(time, 0.0), 0.0)
    print(caught.value)

    # Accept exactly five final windows plus one
    time = jittered_time(0.0, 120e-9, 5e-12, seed=6)
    assert settling_time(time, numpy.ones(time.size), 0.0) == 0.0
    with pytest.raises(ValueError, match="shorter than the final"):
        settling_time(time, numpy.ones(time.size), 0.0, final=200e-9)
