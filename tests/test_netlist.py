"""Core netlist tests"""

from pathlib import Path

import pytest

from measure import netlist

CELLS = Path(__file__).resolve().parent.parent / "cells"

# A flat core of two fingers a device, renumbered, some named drain for source
FLAT_CORE = """* flat core
.subckt core vdd vss x y gate_p gate_n rf_p rf_n vb_rf v_inj
X0 x xload_gate_x vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
X1 vdd xload_gate_x x vdd sg13_lv_pmos w=5u l=0.5u ng=1
X2 y xload_gate_y vdd vdd sg13_lv_pmos w=5u l=0.5u
+ ng=1
X3 d_p xgm_gate_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
X4 vss xgm_gate_n d_n vss sg13_lv_nmos w=1u l=0.13u ng=1
X5 x gate_p d_p vss sg13_lv_nmos w=2u l=0.13u ng=1
X6 d_p gate_n y vss sg13_lv_nmos w=2u l=0.13u ng=1
X7 y gate_p d_n vss sg13_lv_nmos w=2u l=0.13u ng=1
X8 x gate_n d_n vss sg13_lv_nmos w=2u l=0.13u ng=1
X9 x x y vss sg13_lv_nmos w=2u l=0.13u ng=1
X10 vdd x vss rppd w=4u l=6.5u b=0
C0 x vss 2.1f
C1 xgm_gate_p vss 0.7f
.ends core
"""


def test_schematic_core_flattens_with_path_names():
    subcircuits = {}
    for block in ("core", "rf_gm", "quad", "if_load"):
        subcircuits.update(netlist.read_subcircuits((CELLS / f"{block}.spice").read_text()))
    flat = netlist.flatten(subcircuits, "core")
    groups = netlist.core_groups(flat)
    counts = {role: len(devices) for role, devices in groups.items()}
    print(f"schematic core: {counts}")
    assert counts == {"injectors": 2, "transconductors": 2, "switches": 4, "limiters": 2}
    assert {device.gate for device in groups["injectors"]} == {"xload_gate_x", "xload_gate_y"}
    assert {device.gate for device in groups["transconductors"]} == {"xgm_gate_p", "xgm_gate_n"}
    assert {device.drain for device in groups["switches"]} == {"x", "y"}
    assert {device.source for device in groups["switches"]} == {"d_p", "d_n"}


def test_flat_core_fingers_are_found_and_oriented():
    flat, _ = netlist.flat_core(FLAT_CORE, CELLS)
    groups = netlist.core_groups(flat)
    print({role: [device.name for device in devices] for role, devices in groups.items()})
    assert [device.name for device in groups["injectors"]] == ["x0", "x1", "x2"]
    assert all(device.source == "vdd" for device in groups["injectors"])
    assert [device.drain for device in groups["injectors"]] == ["x", "x", "y"]
    assert [(device.drain, device.source) for device in groups["transconductors"]] == [("d_p", "vss"), ("d_n", "vss")]
    assert [(device.drain, device.source) for device in groups["switches"]][1] == ("y", "d_p")
    assert [device.name for device in groups["limiters"]] == ["x9"]


def test_flat_core_is_written_in_the_mixer_port_order():
    flat, _ = netlist.flat_core(FLAT_CORE, CELLS)
    text = netlist.write_subcircuit(flat, netlist.CORE_PORTS)
    first = text.splitlines()[0]
    print(first)
    assert first == ".subckt core rf_p rf_n gate_p gate_n x y vb_rf v_inj vdd vss"
    assert "c0 x vss 2.1f" in text
    assert netlist.read_subcircuits(text)["core"].ports == list(netlist.CORE_PORTS)


def test_core_without_injectors_fails():
    text = "\n".join(line for line in FLAT_CORE.splitlines() if "sg13_lv_pmos" not in line and not line.startswith("+"))
    flat, _ = netlist.flat_core(text, CELLS)
    with pytest.raises(netlist.NetlistError, match="injectors") as caught:
        netlist.core_groups(flat)
    print(caught.value)


def test_core_with_one_side_only_fails():
    text = FLAT_CORE.replace("X2 y xload_gate_y", "X2 x xload_gate_y")
    flat, _ = netlist.flat_core(text, CELLS)
    with pytest.raises(netlist.NetlistError, match="expected x, y") as caught:
        netlist.core_groups(flat)
    print(caught.value)


@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda text: text.replace("X3 d_p xgm_gate_p vss vss", "X3 d_p xgm_gate_p vss"), "four"),
        (lambda text: text.replace(".ends core\n", ""), "no .ends"),
        (lambda text: "+ w=1u\n" + text, "continuation"),
        (lambda text: text.replace("C0 x vss 2.1f", "Z0 x vss 2.1f"), "unknown kind"),
    ],
)
def test_garbled_netlist_fails(garble, message):
    with pytest.raises(netlist.NetlistError, match=message) as caught:
        flat, _ = netlist.flat_core(garble(FLAT_CORE), CELLS)
        netlist.core_groups(flat)
    print(caught.value)


def test_core_missing_a_port_fails():
    text = FLAT_CORE.replace(" v_inj\n", "\n", 1)
    with pytest.raises(netlist.NetlistError, match="no port v_inj"):
        netlist.flat_core(text, CELLS)
