"""Verilog-A model tests"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from measure.fitting import node_readout_fundamental

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "model_check.sp"

# Source amplitude and model card of the deck
WANTED = 14.142e-3
LEAK = 31.623e-3
G_C = 6e-3
R_EFF = 1e3


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    # Compile the model and run the deck beside it
    folder = tmp_path_factory.mktemp("model")
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    print("compiling model/mixer.va")
    subprocess.run(["openvaf", str(ROOT / "model" / "mixer.va"), "-o", str(folder / "mixer.osdi")], check=True)
    shutil.copy(DECK, folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print("running tests/cases/model_check.sp")
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^(\w+_\d) = (\S+)$", result.stdout, re.M))
    assert len(found) == 16, result.stdout
    return {name: float(value) for name, value in found.items()}


def test_converts_with_a_hard_switch(figures):
    # A hard switch passes 2/pi of the RF to the IF line
    expected = G_C * WANTED * (2 / math.pi) * R_EFF
    assert figures["line_1"] == pytest.approx(expected, rel=0.01)
    assert abs(figures["offset_1"]) < 1e-3 * expected


def test_leakage_dc_follows_the_lag(figures):
    # Leakage lagging the LO by phi gives -K cos(phi - theta) at the IF
    scale = G_C * LEAK * (2 / math.pi) * R_EFF
    assert figures["offset_2"] == pytest.approx(-scale * math.cos(math.radians(0 - 60)), rel=0.01)
    assert figures["offset_3"] == pytest.approx(-scale * math.cos(math.radians(90 - 60)), rel=0.01)
    assert figures["offset_4"] == pytest.approx(-scale * math.cos(math.radians(90 - 30)), rel=0.01)

    # A lag past 180 degrees inverts the LO ahead of the all-pass
    assert figures["offset_5"] == pytest.approx(-scale * math.cos(math.radians(90 - 240)), rel=0.01)


def test_all_pass_phase_from_two_leakage_phases(figures):
    theta = math.degrees(math.atan2(-figures["offset_3"], -figures["offset_2"]))
    assert theta == pytest.approx(60, abs=0.5)


def test_rf_all_pass_lags_the_conversion(figures):
    # An RF lag of 20 degrees moves the DC's phase from theta 60 to 40
    scale = G_C * LEAK * (2 / math.pi) * R_EFF
    assert figures["offset_6"] == pytest.approx(-scale * math.cos(math.radians(0 - 40)), rel=0.01)
    assert figures["offset_7"] == pytest.approx(-scale * math.cos(math.radians(90 - 40)), rel=0.01)


def test_fifth_order_node_compresses_as_fitted(figures):
    # The LO held high passes a 20 MHz tone straight to the node
    # The 0.6 V the linear node would carry meets a v_5 of 0.6 V, and the
    # 2 ohm of the two follower outputs load the 10 kohm a little.
    linear = G_C * 0.1 * R_EFF
    expected = node_readout_fundamental(linear, 100, 0.6) * 10e3 / (10e3 + 2)
    assert figures["line_8"] == pytest.approx(expected, rel=0.005)
    assert figures["line_8"] < 0.85 * linear
