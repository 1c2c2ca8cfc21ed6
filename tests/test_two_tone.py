"""Stepped two-tone tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import two_tone  # noqa: E402

GAIN = 2.0


class Measured:
    """Lines of one level built from a cubic with a fifth-order term."""

    def __init__(self, level, iip3_dbm, leak_dbc, fifth_db=-200.0):
        self.level = level
        tone = GAIN * two_tone.half_amplitude(level)
        product = tone * 10 ** ((level - iip3_dbm) / 10)
        product *= 1 + 10 ** ((fifth_db + 4 * (level + 32)) / 20)
        leak = tone * 10 ** (leak_dbc / 20)
        lines = {20: product, 40: tone, 60: tone, 80: product}
        self.pair = {"": lines}
        self.single = {"": {20: leak, 40: tone, 60: tone, 80: leak}}


# Check a clean cubic
def test_cubic_qualifies():
    verdict = two_tone.judge(Measured(-32, 3.0, -110), Measured(-27, 3.0, -110), "")
    assert verdict["reasons"] == []
    assert verdict["slopes"][20] == pytest.approx(3.0)
    assert verdict["worst"] == pytest.approx(3.0)


# Refuse a slope lifted by a fifth-order term
def test_fifth_order_refused():
    verdict = two_tone.judge(Measured(-32, 3.0, -110, -12), Measured(-27, 3.0, -110, -12), "")
    assert verdict["slopes"][20] > 3.4
    assert any("slope" in reason for reason in verdict["reasons"])


# Refuse products close to the leak
def test_leak_refused():
    verdict = two_tone.judge(Measured(-32, 3.0, -85), Measured(-27, 3.0, -85), "")
    assert verdict["margin"] == pytest.approx(15.0)
    assert any("leak" in reason for reason in verdict["reasons"])


# Keep delayed tones in phase
@pytest.mark.parametrize("time, sign", [(300e-9, 1), (375e-9, -1), (250e-9, 1), (325e-9, -1)])
def test_sign_of_delayed_tone(time, sign):
    assert two_tone.sign_at(two_tone.HIGH_TONE, time) == sign


def test_sign_refuses_odd_delay():
    with pytest.raises(SystemExit):
        two_tone.sign_at(two_tone.HIGH_TONE, 301e-9)
