"""Figure tests"""

import math

import numpy
import pytest

from measure.figures import (
    available_to_open_circuit,
    check_im3_slope,
    clean_db,
    conversion_gain_db,
    iip3_dbm,
    im3_slope,
    largest_other_line,
    open_circuit_to_available_dbm,
    p1db_dbm,
)
from measure.spectrum import lines

TONE_LOW = 2.44e9
TONE_HIGH = 2.46e9
IM3_LOW = 2 * TONE_LOW - TONE_HIGH
IM3_HIGH = 2 * TONE_HIGH - TONE_LOW
WINDOW = 50e-9
POINTS = 8192
LINEAR_GAIN = 2.0
TRUE_IIP3_DBM = -4.0
TRUE_P1DB_DBM = -14.0
SWEEP_DBM = numpy.arange(-18.0, -9.5, 1.0)
REFERENCE_DBM = -30.0
RF = 2.42e9


def uniform_time(points=POINTS):
    # Sample exactly one window plus its endpoint
    return numpy.arange(points + 1) * (WINDOW / points)


def two_tone_output(input_dbm, cubic):
    time = uniform_time()
    amplitude = available_to_open_circuit(input_dbm)
    drive = amplitude * (numpy.cos(2 * math.pi * TONE_LOW * time) + numpy.cos(2 * math.pi * TONE_HIGH * time + 0.7))
    return time, LINEAR_GAIN * drive + cubic * drive**3


def measured_iip3(input_dbm, cubic, order=(TONE_LOW, TONE_HIGH, IM3_LOW, IM3_HIGH)):
    time, output = two_tone_output(input_dbm, cubic)
    amplitudes = lines(time, output, 0.0, WINDOW, order, points=POINTS)
    return iip3_dbm(input_dbm, *amplitudes), amplitudes


def cubic_for_iip3(iip3_dbm_value):
    # Solve IIP3 amplitude = sqrt(4/3 |a1/a3|) for a3
    return 4.0 / 3.0 * LINEAR_GAIN / available_to_open_circuit(iip3_dbm_value) ** 2


def test_open_circuit_voltage_of_available_power():
    assert available_to_open_circuit(0.0) == pytest.approx(math.sqrt(0.8), rel=1e-12)
    assert available_to_open_circuit(0.0) == pytest.approx(0.894, abs=5e-4)
    assert available_to_open_circuit(-30.0) == pytest.approx(math.sqrt(0.8e-3), rel=1e-12)
    assert available_to_open_circuit(10.0, resistance=50.0) == pytest.approx(2.0, rel=1e-12)
    for power in (-40.0, -14.0, 3.5):
        assert open_circuit_to_available_dbm(available_to_open_circuit(power)) == pytest.approx(power, abs=1e-12)
    print("0 dBm into 100 ohm is 0.894 V peak open circuit")


def test_conversion_gain_uses_half_the_source_voltage():
    source = available_to_open_circuit(-30.0)
    assert conversion_gain_db(source / 2, source) == pytest.approx(0.0, abs=1e-12)
    assert conversion_gain_db(source, source) == pytest.approx(20 * math.log10(2), rel=1e-12)
    assert conversion_gain_db(0.02, 0.02) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(ValueError):
        conversion_gain_db(0.1, 0.0)
    print(f"IF equal to the source voltage gives {conversion_gain_db(source, source):.4f} dB")


def test_clean_db_known_lines():
    frequencies = numpy.arange(0, 3001) * 1e6
    amplitudes = numpy.zeros(frequencies.size)
    amplitudes[0] = 5.0
    amplitudes[20] = 0.1
    amplitudes[40] = 1e-3
    amplitudes[200] = 2e-3
    amplitudes[201] = 0.5
    amplitudes[2400] = 1.0

    # Check the range edges and the excluded lines
    assert clean_db(frequencies, amplitudes, 20e6, 1e6, 199e6) == pytest.approx(40.0, abs=1e-12)
    assert clean_db(frequencies, amplitudes, 20e6, 1e6, 200e6) == pytest.approx(20 * math.log10(50), abs=1e-12)
    assert clean_db(frequencies, amplitudes, 20e6, 0.0, 40e6) == pytest.approx(40.0, abs=1e-12)
    assert clean_db(frequencies, amplitudes, 20e6, 1e6, 3e9) == pytest.approx(-20.0, abs=1e-12)
    print("clean_db gives 40 dB over the 40 MHz line and ignores DC")


def test_largest_other_line_in_both_orders():
    frequencies = numpy.arange(0, 401) * 0.5e6
    beat = 2e6

    # Put two unequal spurs on either side of each other
    for first, second in ((4e6, 6e6), (6e6, 4e6)):
        amplitudes = numpy.zeros(frequencies.size)
        amplitudes[0] = 3.0
        amplitudes[int(beat / 0.5e6)] = 0.2
        amplitudes[int(first / 0.5e6)] = 2e-4
        amplitudes[int(second / 0.5e6)] = 1e-4
        frequency, amplitude = largest_other_line(frequencies, amplitudes, beat, 1e6, 200e6)
        assert frequency == pytest.approx(first)
        assert amplitude == pytest.approx(2e-4)
        assert clean_db(frequencies, amplitudes, beat, 1e6, 200e6) == pytest.approx(60.0, abs=1e-9)
    print("largest_other_line finds the 60 dB spur in both orders and ignores DC")


def test_largest_other_line_refuses_bad_input():
    frequencies = numpy.arange(0, 401) * 0.5e6
    with pytest.raises(ValueError, match="equal length"):
        largest_other_line(frequencies, numpy.ones(400), 2e6, 1e6, 200e6)
    with pytest.raises(ValueError, match="no line at the wanted"):
        largest_other_line(frequencies, numpy.ones(401), 2.2e6, 1e6, 200e6)
    print("unequal lengths and a missing wanted line raise")


def test_clean_db_missing_wanted_bin_raises():
    frequencies = numpy.arange(0, 201) * 5e6
    amplitudes = numpy.ones(frequencies.size)
    with pytest.raises(ValueError, match="no line at the wanted"):
        clean_db(frequencies, amplitudes, 22e6, 1e6, 200e6)
    with pytest.raises(ValueError, match="no line other than"):
        clean_db(frequencies, amplitudes, 20e6, 19e6, 21e6)
    print("a missing wanted line and an empty range raise")


@pytest.mark.parametrize("sign, kind", [(-1.0, "compressive"), (1.0, "expansive")])
def test_iip3_against_the_closed_form(sign, kind):
    cubic = sign * cubic_for_iip3(TRUE_IIP3_DBM)
    closed_form = open_circuit_to_available_dbm(math.sqrt(4.0 / 3.0 * abs(LINEAR_GAIN / cubic)))
    assert closed_form == pytest.approx(TRUE_IIP3_DBM, abs=1e-9)

    # Measure 30 dB below the intercept
    (worst, low_side, high_side), amplitudes = measured_iip3(TRUE_IIP3_DBM - 30.0, cubic)
    print(f"{kind} a3 = {cubic:+.4g}: worst {worst:.4f} dBm, sides {low_side:.4f} and {high_side:.4f} dBm")
    assert worst == pytest.approx(closed_form, abs=0.1)
    assert low_side == pytest.approx(high_side, abs=1e-6)

    # Check the products are 3/4 |a3| A^3
    amplitude = available_to_open_circuit(TRUE_IIP3_DBM - 30.0)
    assert amplitudes[2] == pytest.approx(0.75 * abs(cubic) * amplitude**3, rel=1e-9)


def test_expansive_and_compressive_cubics_agree():
    cubic = cubic_for_iip3(TRUE_IIP3_DBM)
    compressive = measured_iip3(TRUE_IIP3_DBM - 30.0, -cubic)[0][0]
    expansive = measured_iip3(TRUE_IIP3_DBM - 30.0, cubic)[0][0]
    print(f"compressive {compressive:.4f} dBm, expansive {expansive:.4f} dBm")
    assert compressive == pytest.approx(expansive, abs=0.05)


def test_im3_slope_of_a_cubic_is_three():
    cubic = -cubic_for_iip3(TRUE_IIP3_DBM)
    low = measured_iip3(-40.0, cubic)[1]
    high = measured_iip3(-30.0, cubic)[1]
    slopes = [im3_slope(-40.0, low[index], -30.0, high[index]) for index in (2, 3)]
    print(f"IM3 slopes {slopes[0]:.6f} and {slopes[1]:.6f} dB/dB")
    assert slopes == pytest.approx([3.0, 3.0], abs=1e-6)
    with pytest.raises(ValueError):
        im3_slope(-30.0, 1e-3, -30.0, 2e-3)


@pytest.mark.parametrize("worse", ["low", "high"])
def test_unequal_sides_in_both_orders(worse):
    time = uniform_time()
    fundamental = 0.1
    better = 1e-3
    worse_amplitude = better * 10 ** (6.0 / 20.0)
    products = {IM3_LOW: worse_amplitude if worse == "low" else better}
    products[IM3_HIGH] = better if worse == "low" else worse_amplitude

    # Build the output from its lines
    output = fundamental * (numpy.cos(2 * math.pi * TONE_LOW * time) + numpy.cos(2 * math.pi * TONE_HIGH * time))
    for frequency, amplitude in products.items():
        output += amplitude * numpy.sin(2 * math.pi * frequency * time + 0.3)
    input_dbm = -20.0
    expected = input_dbm + 10 * math.log10(fundamental / worse_amplitude)

    # Give the tones in both orders
    for order in ((TONE_LOW, TONE_HIGH, IM3_LOW, IM3_HIGH), (TONE_HIGH, TONE_LOW, IM3_HIGH, IM3_LOW)):
        amplitudes = lines(time, output, 0.0, WINDOW, order, points=POINTS)
        worst, first, second = iip3_dbm(input_dbm, *amplitudes)
        print(f"{worse} side worse, order {[f / 1e9 for f in order]} GHz: worst {worst:.4f} dBm")
        assert worst == pytest.approx(expected, abs=1e-6)
        assert abs(first - second) == pytest.approx(3.0, abs=1e-6)


def fundamental_gain_db(input_dbm, shape):
    time = uniform_time(POINTS // 2)
    amplitude = available_to_open_circuit(input_dbm)
    output = shape(amplitude * numpy.cos(2 * math.pi * RF * time))
    fundamental = lines(time, output, 0.0, WINDOW, [RF], points=POINTS // 2)[0]
    return 20 * math.log10(fundamental / amplitude)


def clipped_gain(ratio):
    # Give the fundamental of a sine clipped at ratio times its peak
    if ratio >= 1:
        return 1.0
    return 2 / math.pi * (math.asin(ratio) + ratio * math.sqrt(1 - ratio**2))


def clip_ratio_for_one_db():
    # Bisect for the clip ratio that loses 1 dB
    low, high = 0.01, 1.0
    target = 10 ** (-1 / 20)
    for _ in range(80):
        middle = (low + high) / 2
        if clipped_gain(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def cubic_shape():
    # Solve a1 A - 3/4 a3 A^3 = 10^(-1/20) a1 A at the true point
    amplitude = available_to_open_circuit(TRUE_P1DB_DBM)
    cubic = (1 - 10 ** (-1 / 20)) * 4 / 3 * LINEAR_GAIN / amplitude**2
    return lambda drive: LINEAR_GAIN * drive - cubic * drive**3


def clip_shape():
    level = clip_ratio_for_one_db() * available_to_open_circuit(TRUE_P1DB_DBM)
    return lambda drive: LINEAR_GAIN * numpy.clip(drive, -level, level)


@pytest.mark.parametrize("name, make_shape", [("cubic", cubic_shape), ("hard clip", clip_shape)])
def test_p1db_of_known_curves(name, make_shape):
    shape = make_shape()
    reference = fundamental_gain_db(REFERENCE_DBM, shape)
    gains = [fundamental_gain_db(level, shape) for level in SWEEP_DBM]
    answer = p1db_dbm(SWEEP_DBM, gains, reference)
    compression = ", ".join(f"{reference - gain:.3f}" for gain in gains)
    print(f"{name}: compression {compression} dB, P1dB {answer:.4f} dBm")
    assert answer == pytest.approx(TRUE_P1DB_DBM, abs=0.1)

    # Repeat against the small-signal gain
    # The cubic already loses 0.024 dB at the -30 dBm reference, which moves its answer by 0.085 dB.
    small_signal = p1db_dbm(SWEEP_DBM, gains, 20 * math.log10(LINEAR_GAIN))
    print(f"{name}: P1dB against the small-signal gain {small_signal:.4f} dBm")
    assert small_signal == pytest.approx(TRUE_P1DB_DBM, abs=0.01)


def test_p1db_interpolates_between_bracketing_steps():
    levels = [-20.0, -19.0, -18.0, -17.0]
    gains = [10.0, 10.2, 9.4, 8.0]
    assert p1db_dbm(levels, gains, 10.0) == pytest.approx(-18.0 + (1.0 - 0.6) / (2.0 - 0.6), abs=1e-12)
    print("P1dB interpolates after an expansion step")


def test_p1db_without_a_compressed_step_raises():
    with pytest.raises(ValueError, match="no step is 1 dB compressed") as caught:
        p1db_dbm([-20.0, -19.0, -18.0], [10.0, 9.8, 9.1], 10.0)
    print(caught.value)
    with pytest.raises(ValueError, match="already 1.500 dB compressed") as caught:
        p1db_dbm([-20.0, -19.0, -18.0], [8.5, 8.0, 7.0], 10.0)
    print(caught.value)
    with pytest.raises(ValueError, match="increase"):
        p1db_dbm([-20.0, -20.0, -18.0], [10.0, 9.0, 8.0], 10.0)


def test_im3_slope_check():
    for slope in (2.6, 3.0, 3.4):
        assert check_im3_slope(slope) == slope
    for slope in (2.59, 3.41, 1.25, float("nan"), None, "3"):
        with pytest.raises(ValueError) as caught:
            check_im3_slope(slope)
        print(caught.value)
