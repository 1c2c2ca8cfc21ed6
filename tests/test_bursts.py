"""Burst staircase tests"""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bursts  # noqa: E402

from measure import figures  # noqa: E402

GAIN_DB = 8.0
STEP = 5e-12


def compression_db(level, one_db_at):
    """Gain loss of a cubic-like stage, 1 dB at one_db_at on the curve itself."""
    return 10 ** ((level - one_db_at) / 10)


def record(levels, one_db_at, offsets=None):
    """Time and a differential IF record of the given bursts, with DC offsets after chosen bursts."""
    offsets = offsets or {}
    time = numpy.arange(0.0, bursts.FIRST_START + len(levels) * bursts.PERIOD + STEP, STEP)
    values = numpy.zeros_like(time)
    for index, level in enumerate(levels):
        start = bursts.FIRST_START + index * bursts.PERIOD
        inside = (time >= start) & (time < start + bursts.BURST)
        gain = 10 ** ((GAIN_DB - compression_db(level, one_db_at)) / 20)
        amplitude = gain * figures.available_to_open_circuit(level) / 2
        values[inside] = amplitude * numpy.sin(2 * numpy.pi * bursts.IF_FREQUENCY * (time[inside] - start))
        values[time >= start + bursts.BURST] += offsets.get(index, 0.0)
    return time, values


def expected_point(one_db_at):
    """Compression point interpolated between -11 and -10 dBm against the -30 dBm burst."""
    below = compression_db(-11, one_db_at) - compression_db(-30, one_db_at)
    above = compression_db(-10, one_db_at) - compression_db(-30, one_db_at)
    return -11 + (1 - below) / (above - below)


# Find the compression point and count the bursts up to it
def test_staircase_finds_its_point():
    point = expected_point(-10.5)
    levels = [-30, -14, -13, -12, -11, -10, point]
    time, values = record(levels, -10.5, offsets={3: 0.003})
    steps, found = bursts.measure(time, levels, {"if": values})
    print(f"expected {point:.4f} dBm, found {found:.4f} dBm")
    assert found == pytest.approx(point, abs=0.005)
    assert [step["counted"] for step in steps] == [False, True, True, True, True, False, True]

    # Check each burst's residue against the baseline
    residues = [step["residues"]["if"] for step in steps]
    print(f"residues {residues}")
    assert residues[:3] == pytest.approx([0, 0, 0], abs=1e-6)
    assert residues[3:] == pytest.approx([0.003] * 4, abs=1e-6)
    assert steps[5]["compression"] == pytest.approx(
        compression_db(-10, -10.5) - compression_db(-30, -10.5), abs=0.005
    )


# Follow the worse output, whichever is given first
@pytest.mark.parametrize("order", [("early", "late"), ("late", "early")])
def test_worse_output_sets_the_point(order):
    point = expected_point(-10.5)
    levels = [-30, -14, -13, -12, -11, -10, point]
    records = {"early": record(levels, -10.5)[1], "late": record(levels, -8.0)[1]}
    time = record(levels, -10.5)[0]
    steps, found = bursts.measure(time, levels, {name: records[name] for name in order})
    print(f"order {order}: found {found:.4f} dBm")
    assert found == pytest.approx(point, abs=0.005)


# Refuse a last burst away from the point
def test_last_burst_off_the_point_fails():
    levels = [-30, -14, -13, -12, -11, -10, -10.0]
    time, values = record(levels, -10.5)
    with pytest.raises(ValueError, match="last burst"):
        bursts.measure(time, levels, {"if": values})


# Refuse a staircase that never compressed
def test_uncompressed_staircase_fails():
    levels = [-30, -14, -13, -12, -11]
    time, values = record(levels, -3.0)
    with pytest.raises(ValueError, match="no step is 1 dB compressed"):
        bursts.measure(time, levels, {"if": values})


# Refuse a record cut short
def test_truncated_record_fails():
    point = expected_point(-10.5)
    levels = [-30, -14, -13, -12, -11, -10, point]
    time, values = record(levels, -10.5)
    keep = time < time[-1] - 60e-9
    with pytest.raises(ValueError, match="record ends"):
        bursts.measure(time[keep], levels, {"if": values[keep]})
