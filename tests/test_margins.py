"""Finger margin tests"""

import numpy
import pytest

from measure import margins


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_finger_in_both_orders(order):
    records = {"a": [0.30, 0.12, 0.25], "b": [0.20, 0.18, 0.05]}
    given = {name: records[name] for name in order}
    name, value = margins.least_finger(given)
    print(f"order {order}: least finger {name} at {value}")
    assert (name, value) == ("b", 0.05)

    # Leave out the point where b is least
    name, value = margins.least_finger(given, [True, True, False])
    assert (name, value) == ("a", 0.12)


@pytest.mark.parametrize("first", ["gate_p", "gate_n"])
def test_conducting_margin_follows_the_larger_current(first):
    sides = {
        "gate_p": ({"p1": [1.0, 0.1, 1.0], "p2": [-1.0, -0.1, 0.5]}, {"p1": [0.09, 0.01, 0.08], "p2": [0.07, 0.02, 0.10]}),
        "gate_n": ({"n1": [0.2, 2.0, 0.3]}, {"n1": [0.001, 0.04, 0.002]}),
    }
    ordered = {first: sides[first], **sides}
    result = margins.conducting_margin(ordered)
    print(f"{first} first: {result}")
    assert result == pytest.approx([0.07, 0.04, 0.08])


def test_crossings_interpolate():
    signal = numpy.array([1.0, -1.0, -3.0, 1.0])
    values = numpy.array([10.0, 20.0, 30.0, 50.0])
    found = margins.at_crossings(signal, values, numpy.ones(4, dtype=bool))
    print(found)
    assert found == pytest.approx([15.0, 45.0])
    assert margins.at_crossings(signal, values, numpy.array([True, False, True, False])).size == 0


@pytest.mark.parametrize(
    "records",
    [{}, {"a": [0.1, 0.2], "b": [0.1]}, {"a": [0.1, float("nan")]}, {"a": [[0.1, 0.2]]}],
)
def test_missing_or_garbled_records_fail(records):
    with pytest.raises(ValueError) as caught:
        margins.least_finger(records)
    print(caught.value)


def test_one_sided_pair_fails():
    with pytest.raises(ValueError, match="two sides"):
        margins.conducting_margin({"gate_p": ({"p1": [1.0]}, {"p1": [0.1]})})
