"""Gate capacitance of a merged switch"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "one_switch_extracted.spice"

# Bias of a conducting quad switch, and the AC frequency of the gate current
VGS, VDS, FREQUENCY = 0.9, 0.6, 1e6

# Allowed difference between the merged switch and the schematic's
TOLERANCE = 0.03


def kit():
    """Model library and PSP OSDI file of the kit"""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    library = models / "models" / "cornerMOSlv.lib"
    osdi = models / "osdi" / "psp103.osdi"
    for path in (library, osdi):
        if not path.exists():
            pytest.fail(f"missing kit file {path}")
    return library, osdi


def gate_capacitance(folder, name, device):
    """Gate capacitance in fF of one device line, from the AC gate current"""
    library, osdi = kit()
    deck = f"""{name}
.lib {library} mos_tt
vg g 0 dc {VGS} ac 1
vd d 0 {VDS}
{device}
.control
set num_threads=1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let cgg = -imag(i(vg)) / (2 * pi * {FREQUENCY:g})
print cgg
.endc
.end
"""
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.search(r"^cgg\s*=\s*(\S+)", result.stdout, re.M)
    assert found, result.stdout
    return 1e15 * float(found.group(1))


@pytest.fixture(scope="module")
def capacitances(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("gate")

    # Merge the extracted fingers as make layout does
    print("merging tests/cases/one_switch_extracted.spice")
    merged_path = folder / "merged.spice"
    subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"), str(CASE), str(merged_path)], check=True)
    merged = [line for line in merged_path.read_text().splitlines() if "sg13_lv_nmos" in line]
    assert len(merged) == 1, merged
    fields = merged[0].split()
    parameters = " ".join(fields[6:])

    # Simulate the merged switch, the same with Magic's flag and the schematic's
    lines = {
        "merged": f"xm d g 0 0 sg13_lv_nmos {parameters}",
        "magic_flag": f"xm d g 0 0 sg13_lv_nmos {parameters.replace('pre_layout=1', 'pre_layout=0')}",
        "schematic": "xm d g 0 0 sg13_lv_nmos w=60u l=0.13u ng=30",
    }
    values = {}
    for name, line in lines.items():
        values[name] = gate_capacitance(folder, name, line)
        print(f"{name}: {values[name]:.1f} fF")
    return values


def test_merged_switch_keeps_the_kit_estimate(capacitances):
    merged, schematic = capacitances["merged"], capacitances["schematic"]
    assert abs(merged / schematic - 1) < TOLERANCE, f"merged {merged:.1f} fF against schematic {schematic:.1f} fF"


def test_magic_flag_would_lose_gate_capacitance(capacitances):
    # Shows what the merge guards against: the flag alone drops over 10 %
    assert capacitances["magic_flag"] < 0.9 * capacitances["schematic"]
