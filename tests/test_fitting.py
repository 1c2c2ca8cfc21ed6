"""Model fit tests"""

import cmath
import math

import numpy
import pytest

from measure.fitting import (
    commutation_fundamental,
    conversion_transconductance,
    fifth_order_voltage,
    lag_degrees,
    node_readout_fundamental,
    parallel_rc,
    rf_lag_degrees,
    soft_limit,
    switching_voltage,
    third_order_voltage,
)
from measure.spectrum import phasors

G_C = 7.5e-3
V_3 = 0.8
V_SW = 0.05


def if_current(rf_amplitude, lo_amplitude, v_sw=V_SW, v_3=V_3):
    # Mix a sampled cubic transconductance with a tanh commutation
    time = numpy.arange(8193) * (50e-9 / 8192)
    rf = rf_amplitude * numpy.cos(2 * math.pi * 2.42e9 * time)
    lo = lo_amplitude * numpy.cos(2 * math.pi * 2.4e9 * time)
    current = G_C * (rf - rf**3 / v_3**2) * numpy.tanh(lo / v_sw)
    return abs(phasors(time, current, 0, 50e-9, [20e6], points=8192)[0])


def test_commutation_limits():
    assert commutation_fundamental(1e4) == pytest.approx(4 / math.pi, rel=1e-3)
    assert commutation_fundamental(1e-3) == pytest.approx(1e-3, rel=1e-3)


def test_commutation_refuses_zero():
    with pytest.raises(ValueError):
        commutation_fundamental(0)


def test_transconductance_of_a_known_mixer():
    current = if_current(0.014, 0.3)
    assert conversion_transconductance(current, 0.014, 0.3, V_SW, V_3) == pytest.approx(G_C, rel=1e-3)

    # A factor of 2 in the current shows
    assert conversion_transconductance(2 * current, 0.014, 0.3, V_SW, V_3) == pytest.approx(2 * G_C, rel=1e-3)


def test_third_order_voltage_of_a_known_mixer():
    low, high = if_current(0.014, 0.3), if_current(0.2, 0.3)
    assert third_order_voltage(0.014, low, 0.2, high) == pytest.approx(V_3, rel=1e-3)


def test_third_order_voltage_refuses_expansion_and_swapped_levels():
    with pytest.raises(ValueError):
        third_order_voltage(0.014, 1.0, 0.2, 0.2 / 0.014 * 1.01)
    low, high = if_current(0.014, 0.3), if_current(0.2, 0.3)
    with pytest.raises(ValueError):
        third_order_voltage(0.2, high, 0.014, low)


def test_switching_voltage_of_a_known_mixer():
    strong, weak = if_current(0.014, 0.3), if_current(0.014, 0.06)
    assert switching_voltage(0.3, strong, 0.06, weak) == pytest.approx(V_SW, rel=1e-3)


def test_switching_voltage_scales_by_the_rf_amplitude():
    strong, weak = if_current(0.014, 0.3, v_3=1e3), if_current(0.028, 0.06, v_3=1e3)
    assert switching_voltage(0.3, strong, 0.06, weak, 0.014, 0.028) == pytest.approx(V_SW, rel=1e-3)


def test_switching_voltage_refuses_a_ratio_of_one():
    with pytest.raises(ValueError):
        switching_voltage(0.3, 1.0, 0.06, 1.0)


def test_parallel_rc():
    admittance = 1 / 2e3 + 1j * 2 * math.pi * 2.42e9 * 150e-15
    resistance, capacitance = parallel_rc(admittance, 2.42e9)
    assert resistance == pytest.approx(2e3)
    assert capacitance == pytest.approx(150e-15)
    with pytest.raises(ValueError):
        parallel_rc(-1e-3 + 1e-3j, 2.42e9)


def test_lag_in_both_orders():
    reference = cmath.exp(1j * math.radians(10))
    delayed = cmath.exp(1j * math.radians(-50))
    assert lag_degrees(reference, delayed) == pytest.approx(60)
    assert lag_degrees(delayed, reference) == pytest.approx(300)


def test_soft_limit_of_a_known_conductance():
    # A device whose conductance rises linearly reaches 1 mS at 0.5 V
    voltages = numpy.linspace(0, 1, 1001)
    currents = 1e-3 * voltages**2
    assert soft_limit(voltages, currents, 1e3) == pytest.approx(math.sqrt(2) * 0.5, rel=1e-3)


def test_soft_limit_refuses_a_weak_device():
    voltages = numpy.linspace(0, 1, 101)
    with pytest.raises(ValueError):
        soft_limit(voltages, 1e-6 * voltages, 1e3)


def held_phasors(rf_lag, gate_lag):
    # Mix a delayed RF with a delayed LO and turn the sign as the held sources do
    time = numpy.arange(8193) * (50e-9 / 8192)
    rf = 0.01 * numpy.cos(2 * math.pi * 2.42e9 * time + 0.3)
    lo = 0.4 * numpy.cos(2 * math.pi * 2.4e9 * time - 0.7)
    delayed_rf = 0.01 * numpy.cos(2 * math.pi * 2.42e9 * time + 0.3 - math.radians(rf_lag))
    gate = numpy.tanh(0.4 * numpy.cos(2 * math.pi * 2.4e9 * time - 0.7 - math.radians(gate_lag)) / V_SW)
    current = -G_C * delayed_rf * gate

    def phasor(values, frequency):
        return complex(phasors(time, values, 0, 50e-9, [frequency], points=8192)[0])

    return phasor(rf, 2.42e9), phasor(lo, 2.4e9), phasor(current, 20e6)


def test_rf_lag_of_a_known_mixer():
    for rf_lag, gate_lag in ((14, 115), (5, 60), (40, 250)):
        rf, lo, current = held_phasors(rf_lag, gate_lag)
        assert rf_lag_degrees(rf, lo, current, gate_lag) == pytest.approx(rf_lag, abs=0.05)


def test_rf_lag_refuses_a_lead():
    rf, lo, current = held_phasors(-20, 115)
    with pytest.raises(ValueError):
        rf_lag_degrees(rf, lo, current, 115)


def test_node_readout_limits():
    # A far v_5 and v_lim leave the node linear, and the tanh alone follows its series
    assert node_readout_fundamental(0.3, 1e3, 1e6) == pytest.approx(0.3, rel=1e-6)
    assert node_readout_fundamental(0.3, 1.0, 1e6) == pytest.approx(0.3 * (1 - 0.3**2 / 4), rel=2e-3)


def test_fifth_order_voltage_round_trip():
    amplitude = node_readout_fundamental(0.55, 1.2, 0.9)
    assert fifth_order_voltage(0.55, amplitude, 1.2) == pytest.approx(0.9, rel=1e-4)


def test_fifth_order_voltage_refuses_what_the_tanh_explains():
    with pytest.raises(ValueError):
        fifth_order_voltage(0.55, 0.549, 1.2)
    with pytest.raises(ValueError):
        fifth_order_voltage(0.55, 0.56, 1.2)
