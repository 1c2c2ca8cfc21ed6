"""Verilog-A model tests"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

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
    assert len(found) == 10, result.stdout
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
