"""Macromodel parameter fits"""

import math

import numpy

# Samples of one LO period for the commutation's Fourier coefficient
PERIOD_POINTS = 4096


def commutation_fundamental(drive):
    """Fundamental amplitude of tanh(drive cos wt), 4/pi for a hard switch."""
    if not drive > 0:
        raise ValueError(f"LO drive over v_sw {drive!r} is not positive")
    phase = 2 * math.pi * numpy.arange(PERIOD_POINTS) / PERIOD_POINTS
    return float(2 * numpy.mean(numpy.tanh(drive * numpy.cos(phase)) * numpy.cos(phase)))


def cubic_fundamental(amplitude, v_3):
    """Fundamental amplitude of v - v^3 / v_3^2 for v = amplitude cos wt."""
    return amplitude * (1 - 0.75 * amplitude**2 / v_3**2)


def conversion_transconductance(if_current, rf_amplitude, lo_amplitude, v_sw, v_3=math.inf):
    """g_c from the IF current line, the RF gate amplitude and the LO port amplitude.

    The IF line of g_c (v - v^3 / v_3^2) tanh(v_lo / v_sw) is half the product
    of the two fundamentals.
    """
    if not if_current > 0 or not rf_amplitude > 0:
        raise ValueError(f"IF current {if_current!r} A and RF amplitude {rf_amplitude!r} V must be positive")
    return 2 * if_current / (cubic_fundamental(rf_amplitude, v_3) * commutation_fundamental(lo_amplitude / v_sw))


def third_order_voltage(amplitude_low, current_low, amplitude_high, current_high):
    """v_3 from the IF current at two RF amplitudes, the same LO."""
    if not 0 < amplitude_low < amplitude_high:
        raise ValueError(f"RF amplitudes {amplitude_low!r} and {amplitude_high!r} V must rise")
    if not current_low > 0 or not current_high > 0:
        raise ValueError("IF currents must be positive")

    # Solve the ratio of the two transconductances for v_3
    # (1 - 0.75 a2^2 / v3^2) / (1 - 0.75 a1^2 / v3^2) = r gives
    # v3^2 = 0.75 (a2^2 - r a1^2) / (1 - r).
    ratio = (current_high / amplitude_high) / (current_low / amplitude_low)
    if ratio >= 1:
        raise ValueError(f"the IF current expands by {20 * math.log10(ratio):.4f} dB, so a cubic term cannot fit it")
    return math.sqrt(0.75 * (amplitude_high**2 - ratio * amplitude_low**2) / (1 - ratio))


def switching_voltage(lo_high, current_high, lo_low, current_low, rf_high=1.0, rf_low=1.0):
    """v_sw from the IF current at two LO port amplitudes.

    The RF amplitudes of the two runs scale the currents first. A ratio at or
    above the hard switch's leaves no v_sw to fit.
    """
    if not 0 < lo_low < lo_high:
        raise ValueError(f"LO amplitudes {lo_low!r} and {lo_high!r} V must rise")
    ratio = (current_low / rf_low) / (current_high / rf_high)
    if not 0 < ratio < 1:
        raise ValueError(f"the IF current at the lower LO drive is {ratio:.5f} of the higher, below 1 needed")

    # Bisect on the log of v_sw, the ratio falls as v_sw rises
    def model_ratio(v_sw):
        return commutation_fundamental(lo_low / v_sw) / commutation_fundamental(lo_high / v_sw)

    low, high = 1e-4 * lo_low, 100 * lo_high
    if model_ratio(low) < ratio:
        raise ValueError(f"the ratio {ratio:.6f} is closer to 1 than a v_sw of {low:.3g} V gives")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if model_ratio(middle) > ratio:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def parallel_rc(admittance, frequency):
    """Shunt resistance and capacitance of a complex admittance at a frequency."""
    if not admittance.real > 0:
        raise ValueError(f"admittance {admittance!r} S has no positive conductance")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * frequency)


def lag_degrees(reference, delayed):
    """Phase lag of one phasor behind another, 0 to 360 degrees."""
    return math.degrees(numpy.angle(reference) - numpy.angle(delayed)) % 360


def soft_limit(voltages, currents, resistance):
    """v_lim of v_lim tanh(v / v_lim) that halves the node's slope where the device does.

    A shunt device across a node of this resistance halves its incremental
    gain at the voltage where its own conductance reaches 1 / resistance. The
    tanh halves its slope at an output of v_lim / sqrt(2), so v_lim is that
    voltage times sqrt(2).
    """
    voltages = numpy.asarray(voltages, dtype=numpy.float64)
    currents = numpy.abs(numpy.asarray(currents, dtype=numpy.float64))
    if voltages.shape != currents.shape or voltages.ndim != 1 or voltages.size < 3:
        raise ValueError("voltages and currents must be flat, of equal length and at least three")
    if numpy.any(numpy.diff(voltages) <= 0):
        raise ValueError("voltages must rise")

    # Find where the conductance first reaches that of the resistance
    conductance = numpy.diff(currents) / numpy.diff(voltages)
    middles = (voltages[:-1] + voltages[1:]) / 2
    excess = conductance - 1 / resistance
    crossings = numpy.flatnonzero((excess[:-1] < 0) & (excess[1:] >= 0))
    if excess[0] >= 0:
        raise ValueError(f"the device conducts more than {resistance:.4g} ohm from the start")
    if crossings.size == 0:
        raise ValueError(f"the conductance never reaches 1 / {resistance:.4g} ohm up to {voltages[-1]:.4g} V")
    index = crossings[0]
    share = -excess[index] / (excess[index + 1] - excess[index])
    half_slope = middles[index] + share * (middles[index + 1] - middles[index])
    return float(math.sqrt(2) * half_slope)


def rf_lag_degrees(rf, lo, current, gate_lag):
    """Lag of the conversion beyond the gate drive's, from one held-node run.

    rf and lo are the port phasors, current the IF phasor that the held
    sources carry, which is the quad's draw with its sign turned, and
    gate_lag the gate drive's lag behind the LO port in degrees. The model
    draws g_c v_d tanh(v_lo,d / v_sw), whose IF phase is the RF's less its
    lag less the LO's plus the gate lag, so the held current is 180 degrees
    from that.
    """
    if not abs(rf) > 0 or not abs(lo) > 0 or not abs(current) > 0:
        raise ValueError("the RF, LO and IF phasors must not be zero")
    conversion = math.degrees(numpy.angle(rf) - numpy.angle(lo) - numpy.angle(current))
    lag = (conversion + gate_lag - 180) % 360
    if not lag < 180:
        raise ValueError(f"the conversion leads the gate drive by {360 - lag:.2f} degrees, which an all-pass cannot give")
    return float(lag)


def node_readout_fundamental(linear_amplitude, v_lim, v_5):
    """Fundamental of v_lim tanh(v / v_lim) where v (1 + (v / v_5)^4) = linear_amplitude cos wt.

    The IF node is solved point by point, so its capacitance is left out,
    which holds well below the node's pole.
    """
    phase = 2 * math.pi * numpy.arange(PERIOD_POINTS) / PERIOD_POINTS
    drive = linear_amplitude * numpy.cos(phase)

    # Solve the quintic by bisection, monotonic in v
    low = -numpy.abs(drive)
    high = numpy.abs(drive)
    for _ in range(80):
        middle = (low + high) / 2
        above = middle * (1 + (middle / v_5) ** 4) > drive
        high = numpy.where(above, middle, high)
        low = numpy.where(above, low, middle)
    node = (low + high) / 2
    return float(2 * numpy.mean(v_lim * numpy.tanh(node / v_lim) * numpy.cos(phase)))


def fifth_order_voltage(linear_amplitude, amplitude, v_lim):
    """v_5 that, with the tanh of v_lim, compresses the node as measured.

    linear_amplitude is the node's fundamental that the small-signal
    impedance predicts for the drive, amplitude the one measured.
    """
    if not 0 < amplitude < linear_amplitude:
        raise ValueError(f"the node amplitude {amplitude!r} V is not compressed below {linear_amplitude!r} V")
    if node_readout_fundamental(linear_amplitude, v_lim, 1e6) <= amplitude:
        raise ValueError(f"the tanh of v_lim {v_lim:.4g} V alone compresses the node more than measured")

    # Bisect on the log of v_5, the compression falls as v_5 rises
    low, high = 1e-3 * linear_amplitude, 1e4 * linear_amplitude
    for _ in range(200):
        middle = math.sqrt(low * high)
        if node_readout_fundamental(linear_amplitude, v_lim, middle) > amplitude:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)
