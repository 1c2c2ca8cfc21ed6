"""Layout rule script tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"
CASE_WRITER = ROOT / "tests" / "cases" / "rule_cases.py"

# Rules that layout/rules.py reports on every layout it checks
ALL_RULES = {"LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"}
RULE_LINE = re.compile(r"^(\S+)\s+checked (\d+) .*, violations (\d+)$")

# Exit code of each case (0 pass, 1 violation, 2 error) and the rules that must count one violation
# The passing cases sit next to each failing one, at the same gap beside a
# line at the width threshold, over a run at or under the run threshold, or
# at the other layer's limits, so that a halved, doubled or swapped threshold
# turns one of them around.
EXPECTED = {
    "clean": (0, set()),
    "tie_15um": (0, set()),
    "tie_25um": (1, {"LU.b"}),
    "tie_far_edge_19p9um": (0, set()),
    "tie_far_edge_20p1um": (1, {"LU.b"}),
    "tie_in_nwell": (1, {"LU.b"}),
    "ntap_far": (0, set()),
    "metal1_gap_0p20": (1, {"M1.e"}),
    "metal1_width_0p35": (1, {"M1.e"}),
    "metal1_notch": (1, {"M1.e"}),
    "metal1_narrow_0p30": (0, set()),
    "metal1_run_0p8": (0, set()),
    "metal1_run_1p0": (0, set()),
    "metal1_gap_0p23": (0, set()),
    "metal1_short_wide_part": (0, set()),
    "metal2_gap_0p23": (1, {"M2.e"}),
    "metal3_gap_0p23": (1, {"M3.e"}),
    "metal4_gap_0p23": (1, {"M4.e"}),
    "metal5_gap_0p23": (1, {"M5.e"}),
    "metal2_width_0p35": (0, set()),
    "metal2_narrow_0p39": (0, set()),
    "metal2_run_0p8": (0, set()),
    "metal1_wide_10um": (1, {"M1.f"}),
    "metal3_wide_10um": (1, {"M3.f"}),
    "metal3_wide_run_9um": (0, set()),
    "metal3_wide_width_10um": (0, set()),
    "topmetal2_gap_4um": (1, {"TM2.bR"}),
    "topmetal2_run_45um": (0, set()),
    "topmetal2_width_5um": (0, set()),
    "empty": (2, set()),
    "topmetal1_only": (2, set()),
    "two_tops": (2, set()),
}


def klayout_python():
    executable = os.environ.get("PYTHON_EXE")
    if not executable:
        pytest.fail("PYTHON_EXE is not set, and layout/rules.py needs KLayout's Python")
    probe = subprocess.run([executable, "-c", "import pya"], capture_output=True, text=True)
    if probe.returncode != 0:
        pytest.fail(f"{executable} cannot import pya:\n{probe.stderr}")
    return executable


def run_rules(path, *options):
    command = [klayout_python(), str(RULES), str(path), *options]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    print(f"ran rules.py on {Path(path).name} {' '.join(options)}, exit {result.returncode}")
    return result


def counted(result):
    """Checked shapes and violations of each rule line"""

    counts = {}
    for line in result.stdout.splitlines():
        match = RULE_LINE.match(line)
        if match:
            counts[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    return counts


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    result = subprocess.run([sys.executable, str(CASE_WRITER), str(folder)], capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"rule_cases.py failed:\n{result.stdout}\n{result.stderr}")
    print(f"wrote {len(list(folder.glob('*.gds')))} cases into {folder}")
    return folder


def test_every_case_written(cases):
    written = {path.stem for path in cases.glob("*.gds")}
    assert written == set(EXPECTED)


@pytest.mark.parametrize("name", list(EXPECTED))
def test_case(cases, name):
    code, failing = EXPECTED[name]
    result = run_rules(cases / f"{name}.gds")
    output = f"{result.stdout}\n{result.stderr}"
    assert result.returncode == code, output

    # Expect an error message and no verdict on a layout with nothing to check
    if code == 2:
        assert "rules: error:" in result.stderr, output
        assert "PASS" not in result.stdout, output
        return

    # Expect every rule reported and the named ones counting one violation each
    counts = counted(result)
    assert set(counts) == ALL_RULES, output
    assert {rule for rule, (_, violations) in counts.items() if violations} == failing, output
    for rule in failing:
        checked, violations = counts[rule]
        assert checked > 0 and violations == 1, output
    verdict = f"rules: FAIL in {', '.join(sorted(failing))}" if failing else "rules: PASS"
    assert verdict in result.stdout, output


def test_clean_case_checks_every_rule(cases):
    counts = counted(run_rules(cases / "clean.gds"))
    unchecked = {rule for rule, (checked, _) in counts.items() if checked == 0}
    assert unchecked == {"M2.f", "M4.f", "M5.f"}


def test_named_top_cell(cases):
    assert run_rules(cases / "two_tops.gds", "--top", "case").returncode == 0

    # Check the far tie in the second top cell
    result = run_rules(cases / "two_tops.gds", "--top", "tie_25um")
    assert result.returncode == 1
    assert counted(result)["LU.b"][1] == 1

    result = run_rules(cases / "two_tops.gds", "--top", "nocell")
    assert result.returncode == 2
    assert "no cell named nocell" in result.stderr


def test_missing_file(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


@pytest.mark.parametrize("damage", ["text", "truncated", "overwritten", "empty"])
def test_garbled_file(cases, tmp_path, damage):
    content = (cases / "clean.gds").read_bytes()

    # Damage a copy of the clean case
    if damage == "text":
        content = b"this is not a GDS file\n"
    elif damage == "truncated":
        content = content[: len(content) // 2]
    elif damage == "overwritten":
        content = bytearray(content)
        for index in range(200, len(content), 97):
            content[index] = (content[index] + 0x5A) % 256
        content = bytes(content)
    else:
        content = b""
    path = tmp_path / f"{damage}.gds"
    path.write_bytes(content)

    result = run_rules(path)
    assert result.returncode == 2, f"{result.stdout}\n{result.stderr}"
    assert "rules: error:" in result.stderr
