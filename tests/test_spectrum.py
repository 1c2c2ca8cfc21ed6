"""Spectrum tests"""

import cmath
import math

import numpy
import pytest

from measure.spectrum import default_points, lines, phasors, spectrum, uniform

STOP = 260e-9
START = 37e-9
WINDOW = 200e-9
MEAN_STEP = 1e-12
TONES = {20e6: 0.3, 2.40e9: 0.5, 2.42e9: 0.01, 4.80e9: 0.05}
OFFSET = 0.6


def jittered_time(stop, mean_step, seed):
    # Draw steps from half to one and a half of the mean
    generator = numpy.random.default_rng(seed)
    steps = mean_step * generator.uniform(0.5, 1.5, size=int(1.1 * stop / mean_step))
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return numpy.append(time[time < stop], stop)


def tone_record(time, phases):
    values = numpy.full(time.shape, OFFSET)
    for (frequency, amplitude), phase in zip(TONES.items(), phases):
        values += amplitude * numpy.cos(2 * math.pi * frequency * time + phase)
    return values


@pytest.fixture(scope="module")
def record_time():
    return jittered_time(STOP, MEAN_STEP, seed=11)


@pytest.mark.parametrize("phase_seed", [1, 2, 3])
def test_tones_on_a_jittered_step(record_time, phase_seed):
    phases = numpy.random.default_rng(phase_seed).uniform(0, 2 * math.pi, size=len(TONES))
    values = tone_record(record_time, phases)

    # Measure every tone, DC and an empty bin
    frequencies = [0.0, *TONES, 1.0e9]
    expected = numpy.array([OFFSET, *TONES.values()])
    amplitudes = lines(record_time, values, START, WINDOW, frequencies)
    errors = amplitudes[:-1] / expected - 1
    print(f"phases {numpy.round(phases, 3)}: relative errors {numpy.array2string(errors, precision=2)}")
    assert numpy.all(numpy.abs(errors) < 1e-3)
    assert amplitudes[-1] < 1e-5


def test_answer_does_not_depend_on_the_phases(record_time):
    answers = []
    for phase_seed in range(4):
        phases = numpy.random.default_rng(100 + phase_seed).uniform(0, 2 * math.pi, size=len(TONES))
        answers.append(lines(record_time, tone_record(record_time, phases), START, WINDOW, list(TONES)))
    spread = numpy.ptp(numpy.array(answers), axis=0) / numpy.array(list(TONES.values()))
    print(f"relative spread over four phase sets: {numpy.array2string(spread, precision=2)}")
    assert numpy.all(spread < 1e-3)


def test_spectrum_bins_and_dc(record_time):
    values = tone_record(record_time, numpy.zeros(len(TONES)))
    frequencies, amplitudes = spectrum(record_time, values, START, WINDOW)

    # Check the grid up to Nyquist
    points = default_points(WINDOW, 2.5e9)
    assert points == 8192
    assert frequencies.size == points // 2 + 1
    assert frequencies[1] == pytest.approx(1 / WINDOW, rel=1e-12)
    assert frequencies[-1] == pytest.approx(points / 2 / WINDOW, rel=1e-12)

    # Check DC and two tones
    _, resampled = uniform(record_time, values, START, START + WINDOW, points)
    assert amplitudes[0] == pytest.approx(numpy.mean(resampled), rel=1e-12)
    assert amplitudes[0] == pytest.approx(OFFSET, rel=1e-4)
    assert amplitudes[4] == pytest.approx(TONES[20e6], rel=1e-3)
    assert amplitudes[480] == pytest.approx(TONES[2.40e9], rel=1e-3)
    print(f"{frequencies.size} bins, DC {amplitudes[0]:.6f} V, 20 MHz {amplitudes[4]:.6f} V")


def test_nyquist_bin_is_not_doubled():
    time = numpy.arange(9) * 1e-9
    values = numpy.cos(math.pi * numpy.arange(9))
    frequencies, amplitudes = spectrum(time, values, 0.0, 8e-9, points=8)
    assert frequencies[-1] == pytest.approx(0.5e9)
    assert amplitudes[-1] == pytest.approx(1.0, rel=1e-12)
    assert numpy.allclose(amplitudes[:-1], 0.0, atol=1e-12)
    print("Nyquist bin holds the full amplitude")


def test_frequency_off_the_bin_grid_raises(record_time):
    values = tone_record(record_time, numpy.zeros(len(TONES)))

    # Accept a rounding error below one part per million
    lines(record_time, values, START, WINDOW, [2.40e9 * (1 + 5e-7)])

    # Refuse half a bin and two parts per million
    for frequency in (2.4025e9, 2.40e9 * (1 + 2e-6), 1e6):
        with pytest.raises(ValueError, match="not a multiple of 1/window") as caught:
            lines(record_time, values, START, WINDOW, [20e6, frequency])
        print(f"{frequency:.9g} Hz: {caught.value}")


def test_frequency_at_or_above_nyquist_raises(record_time):
    values = tone_record(record_time, numpy.zeros(len(TONES)))
    with pytest.raises(ValueError, match="Nyquist"):
        lines(record_time, values, START, WINDOW, [2.40e9], points=960)
    with pytest.raises(ValueError, match="negative"):
        lines(record_time, values, START, WINDOW, [-20e6])
    print("lines at or above Nyquist and negative frequencies raise")


def test_default_points_follow_the_highest_line():
    assert default_points(1e-6, 20e6) == 65536
    assert default_points(200e-9, 4.8e9) == 16384
    assert default_points(50e-9, 0.0) == 2048
    print("default resample lengths are powers of two with 16 points per period")


def test_uniform_excludes_the_endpoint():
    time = numpy.array([0.0, 1e-9, 1.5e-9, 4e-9, 10e-9])
    values = 3e9 * time + 1
    samples, resampled = uniform(time, values, 2e-9, 10e-9, 8)
    assert numpy.allclose(samples, 2e-9 + 1e-9 * numpy.arange(8), rtol=0, atol=1e-21)
    assert numpy.allclose(resampled, 3e9 * samples + 1, rtol=1e-12)
    print(f"uniform samples {samples[0]:.3g} s to {samples[-1]:.3g} s")


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (2e-9, 10.1e-9), (5e-9, 5e-9)])
def test_uniform_window_outside_the_record_raises(start, stop):
    time = numpy.linspace(0.0, 10e-9, 11)
    with pytest.raises(ValueError) as caught:
        uniform(time, numpy.ones(11), start, stop, 16)
    print(f"{start:.3g} s to {stop:.3g} s: {caught.value}")


def test_phasor_of_a_known_cosine():
    # Refer the phase to time zero, not to the window's start
    time = numpy.linspace(0, 110e-9, 20001)
    values = 0.3 * numpy.cos(2 * math.pi * 2.4e9 * time + 0.7)
    phasor = phasors(time, values, 60e-9, 50e-9, [2.4e9])[0]
    assert abs(phasor) == pytest.approx(0.3, rel=1e-3)
    assert cmath.phase(phasor) == pytest.approx(0.7, abs=2e-3)


def test_phasors_of_two_tones_in_both_orders():
    time = numpy.linspace(0, 110e-9, 20001)
    values = 0.3 * numpy.cos(2 * math.pi * 2.4e9 * time - 1.0) + 0.1 * numpy.cos(2 * math.pi * 20e6 * time + 0.5)
    forward = phasors(time, values, 60e-9, 50e-9, [2.4e9, 20e6])
    backward = phasors(time, values, 60e-9, 50e-9, [20e6, 2.4e9])
    assert forward[0] == pytest.approx(backward[1])
    assert abs(forward[1]) == pytest.approx(0.1, rel=1e-3)
    assert cmath.phase(forward[0]) == pytest.approx(-1.0, abs=2e-3)


def test_phasors_give_amplitude_and_phase(record_time):
    phases = numpy.array([0.7, -2.0, 1.1, 3.0])
    values = tone_record(record_time, phases)

    # Refer each phase to time zero
    found = phasors(record_time, values, START, WINDOW, list(TONES))
    expected = [
        amplitude * numpy.exp(1j * phase)
        for (frequency, amplitude), phase in zip(TONES.items(), phases)
    ]
    errors = numpy.abs(found - numpy.array(expected)) / numpy.array(list(TONES.values()))
    print(f"phasor errors relative to each amplitude: {numpy.array2string(errors, precision=2)}")
    assert numpy.all(errors < 2e-3)


def test_phasors_tell_a_lead_from_a_lag(record_time):
    # Two 20 MHz records 90 degrees apart, given in both orders
    leading = 0.3 * numpy.cos(2 * math.pi * 20e6 * record_time + math.pi / 2)
    lagging = 0.2 * numpy.cos(2 * math.pi * 20e6 * record_time)
    first = phasors(record_time, leading, 0.0, 50e-9, [20e6])[0]
    second = phasors(record_time, lagging, 0.0, 50e-9, [20e6])[0]
    assert math.degrees(numpy.angle(first / second)) == pytest.approx(90.0, abs=0.05)
    assert math.degrees(numpy.angle(second / first)) == pytest.approx(-90.0, abs=0.05)
    assert abs(first) / abs(second) == pytest.approx(1.5, rel=1e-3)
    print("a 90 degree lead and lag keep their signs")


def test_phasors_refuse_a_window_outside_the_record(record_time):
    values = tone_record(record_time, numpy.zeros(len(TONES)))
    with pytest.raises(ValueError, match="not inside the record"):
        phasors(record_time, values, 100e-9, WINDOW, [20e6])
    with pytest.raises(ValueError, match="not a multiple"):
        phasors(record_time, values, START, WINDOW, [21e6])
    print("a window past the record and an off-grid line raise")
