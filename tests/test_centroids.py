"""Common-centroid placement tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Largest centroid offset allowed, one grid step of the 1 nm database
GRID_UM = 1e-3

# Switch sizes drawn: the cells' own and two wider quads of 2 um fingers
SWITCHES = [(60.0, 30), (100.0, 50), (120.0, 60)]

# Matched groups held at a common centroid, and those only printed
COMMON = ["quad", "transconductors", "injectors", "loads"]
PRINTED = ["limiters"]


def load_core():
    """Import layout/core.py as a module of its own."""
    spec = importlib.util.spec_from_file_location("layout_core", ROOT / "layout" / "core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("width, fingers", SWITCHES)
def test_matched_groups_share_their_centroids(width, fingers, capsys):
    core = load_core()

    # Draw the cells' sizes, or a wider quad in their place
    if (width, fingers) == (core.SIZES["switch"]["w"], core.SIZES["switch"]["ng"]):
        core.check_sizes()
    else:
        core.SIZES["switch"] = dict(core.SIZES["switch"], w=width, ng=fingers)
        core.check_placement()
    with capsys.disabled():
        print(f"\ntest_centroids: drawing the core with switches of {width:g} um in {fingers} fingers, "
              "with the kit's PCells from build/pcells (generated on first use)")
    _, _, units = core.draw_core(core.PCells())
    offsets = core.centroid_offsets(units)

    # Report every group, and hold the common-centroid ones at zero
    for group in COMMON + PRINTED:
        for member, (dx, dy) in offsets[group].items():
            with capsys.disabled():
                print(f"test_centroids: {group} {member} dx {dx:+.6f} dy {dy:+.6f} um")
            if group in COMMON:
                assert abs(dx) <= GRID_UM and abs(dy) <= GRID_UM, f"{group} {member} is off its group's centroid"

    # Check that every switch half was recorded
    halves = [unit for unit in units if unit["group"] == "quad"]
    assert len(halves) == 8
    assert all(unit["fingers"] == fingers // 2 for unit in halves)

    # Check that every injector finger and both halves of each load were recorded
    for member in ("x", "y"):
        injector = [unit for unit in units if unit["group"] == "injectors" and unit["member"] == member]
        assert sum(unit["fingers"] for unit in injector) == core.SIZES["inject"]["ng"]
        load = [unit for unit in units if unit["group"] == "loads" and unit["member"] == member]
        assert len(load) == 2
    assert set(offsets) == set(COMMON + PRINTED)


def test_injector_rows_that_miss_fingers_are_refused():
    core = load_core()
    core.INJECT_ROWS = ["xyyxydxxyxy", "xyyxdyxxx"]
    with pytest.raises(SystemExit, match="INJECT_ROWS place"):
        core.check_sizes()


@pytest.mark.parametrize("fingers", [45, 14])
def test_switch_that_cannot_split_is_refused(fingers):
    core = load_core()
    core.SIZES["switch"] = dict(core.SIZES["switch"], w=2.0 * fingers, ng=fingers)
    with pytest.raises(SystemExit, match="does not split"):
        core.check_placement()


def test_short_switch_finger_is_refused():
    core = load_core()
    core.SIZES["switch"] = dict(core.SIZES["switch"], w=45.0, ng=30)
    with pytest.raises(SystemExit, match="two drain heights"):
        core.check_placement()
