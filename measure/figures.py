"""Mixer figures from line amplitudes"""

import math

import numpy

MATCH_TOLERANCE = 1e-6
EDGE_TOLERANCE = 1e-9


def available_to_open_circuit(power_dbm, resistance=100.0):
    """Peak open-circuit source voltage that makes power_dbm available into resistance."""
    power = 1e-3 * 10.0 ** (power_dbm / 10.0)
    return math.sqrt(8.0 * resistance * power)


def open_circuit_to_available_dbm(voltage, resistance=100.0):
    """Available power in dBm of a source with this peak open-circuit voltage."""
    if not voltage > 0:
        raise ValueError(f"open-circuit voltage {voltage!r} V is not positive")
    return 10.0 * math.log10(voltage**2 / (8.0 * resistance) / 1e-3)


def conversion_gain_db(if_amplitude, source_open_circuit_amplitude):
    """Gain from half the open-circuit source voltage to the IF amplitude."""
    if not source_open_circuit_amplitude > 0:
        raise ValueError(f"source amplitude {source_open_circuit_amplitude!r} V is not positive")
    return _db(if_amplitude / (source_open_circuit_amplitude / 2.0))


def clean_db(frequencies, amplitudes, wanted, low, high):
    """Wanted line over the largest other line from low to high, DC excluded."""
    wanted_amplitude, _, largest = _wanted_and_largest(frequencies, amplitudes, wanted, low, high)
    if largest == 0:
        return math.inf
    return _db(wanted_amplitude / largest)


def largest_other_line(frequencies, amplitudes, wanted, low, high):
    """Frequency and amplitude of the largest line from low to high, DC and the wanted line excluded."""
    _, frequency, largest = _wanted_and_largest(frequencies, amplitudes, wanted, low, high)
    return frequency, largest


def _wanted_and_largest(frequencies, amplitudes, wanted, low, high):
    frequencies = numpy.asarray(frequencies, dtype=numpy.float64)
    amplitudes = numpy.abs(numpy.asarray(amplitudes))
    if frequencies.shape != amplitudes.shape or frequencies.ndim != 1:
        raise ValueError("frequencies and amplitudes must be flat and of equal length")
    if not wanted > 0:
        raise ValueError(f"wanted frequency {wanted!r} Hz is not positive")

    # Find the wanted bin
    matches = numpy.flatnonzero(numpy.abs(frequencies - wanted) <= MATCH_TOLERANCE * wanted)
    if matches.size == 0:
        raise ValueError(f"no line at the wanted {wanted:.9g} Hz")
    wanted_index = matches[0]

    # Collect the other lines in range
    others = (frequencies >= low * (1 - EDGE_TOLERANCE)) & (frequencies <= high * (1 + EDGE_TOLERANCE))
    others &= frequencies > 0
    others[matches] = False
    if not others.any():
        raise ValueError(f"no line other than {wanted:.9g} Hz lies between {low:.9g} and {high:.9g} Hz")

    # Take the largest of them, the lowest frequency on a tie
    candidates = numpy.flatnonzero(others)
    largest_index = candidates[numpy.argmax(amplitudes[candidates])]
    return float(amplitudes[wanted_index]), float(frequencies[largest_index]), float(amplitudes[largest_index])


def iip3_dbm(input_dbm, fundamental_low, fundamental_high, im3_low, im3_high):
    """Worst, low-side and high-side input third-order intercept in dBm."""
    for label, amplitude in (
        ("fundamental_low", fundamental_low),
        ("fundamental_high", fundamental_high),
        ("im3_low", im3_low),
        ("im3_high", im3_high),
    ):
        if not amplitude > 0:
            raise ValueError(f"{label} amplitude {amplitude!r} V is not positive")

    # Pair each product with its nearest tone
    low_side = input_dbm + _db(fundamental_low / im3_low) / 2.0
    high_side = input_dbm + _db(fundamental_high / im3_high) / 2.0
    return min(low_side, high_side), low_side, high_side


def im3_slope(input_low_dbm, im3_low_amplitude, input_high_dbm, im3_high_amplitude):
    """Growth of an IM3 product in dB per dB of input."""
    if input_high_dbm == input_low_dbm:
        raise ValueError("the two input levels are equal")
    if not (im3_low_amplitude > 0 and im3_high_amplitude > 0):
        raise ValueError("IM3 amplitudes must be positive")
    return _db(im3_high_amplitude / im3_low_amplitude) / (input_high_dbm - input_low_dbm)


def check_im3_slope(slope, low=2.6, high=3.4):
    """The slope itself if it lies within low to high dB per dB, else an error."""
    if not (isinstance(slope, (int, float)) and math.isfinite(slope)):
        raise ValueError(f"IM3 slope {slope!r} is not a finite number")
    if not low <= slope <= high:
        raise ValueError(f"IM3 slope {slope:.3f} dB/dB lies outside {low} to {high}, so the products are not third order")
    return slope


def p1db_dbm(input_dbm, gain_db, reference_gain_db):
    """Input level where gain falls 1 dB below the reference, interpolated in dB."""
    levels = numpy.asarray(input_dbm, dtype=numpy.float64)
    gains = numpy.asarray(gain_db, dtype=numpy.float64)
    if levels.ndim != 1 or gains.shape != levels.shape or levels.size == 0:
        raise ValueError("input levels and gains must be flat, non-empty and of equal length")
    if numpy.any(numpy.diff(levels) <= 0):
        raise ValueError("input levels must increase step by step")
    compression = reference_gain_db - gains

    # Find the first step compressed by 1 dB
    beyond = numpy.flatnonzero(compression >= 1.0)
    if beyond.size == 0:
        worst = int(numpy.argmax(compression))
        raise ValueError(
            f"no step is 1 dB compressed: the most is {compression[worst]:.3f} dB at {levels[worst]:.6g} dBm, "
            f"and the sweep ends at {levels[-1]:.6g} dBm"
        )
    step = int(beyond[0])
    if step == 0:
        raise ValueError(
            f"the first step {levels[0]:.6g} dBm is already {compression[0]:.3f} dB compressed; start the sweep lower"
        )

    # Interpolate between the bracketing steps
    below, above = compression[step - 1], compression[step]
    fraction = (1.0 - below) / (above - below)
    return float(levels[step - 1] + fraction * (levels[step] - levels[step - 1]))


def _db(ratio):
    if ratio < 0:
        raise ValueError(f"amplitude ratio {ratio!r} is negative")
    if ratio == 0:
        return -math.inf
    return 20.0 * math.log10(ratio)
