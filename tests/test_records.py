"""Record script tests"""

import pytest

from sweeps import records

MODULE_TEXT = """
module mixer(rf_p, rf_n, lo_p, lo_n, if_p, if_n, vss);
    parameter real g_c = 5e-3 from [0:inf);
    parameter real theta_deg = 60 from [0:360);
endmodule
"""


def test_module_ports_and_parameters(tmp_path):
    source = tmp_path / "mixer.va"
    source.write_text(MODULE_TEXT)
    module, ports, names = records.module_ports(str(source))
    assert module == "mixer"
    assert ports == ["rf_p", "rf_n", "lo_p", "lo_n", "if_p", "if_n", "vss"]
    assert names == ["g_c", "theta_deg"]
    print("the module, its seven ports and its two parameters are read")


def test_module_without_an_if_port_fails(tmp_path):
    source = tmp_path / "mixer.va"
    source.write_text(MODULE_TEXT.replace("if_n, vss", "vss"))
    with pytest.raises(SystemExit, match="missing"):
        records.module_ports(str(source))
    print("a module without if_n is refused")


def test_parameters_in_both_forms_and_garbled():
    text = "step 4: followers\nmodel.g_c = 0.0059\ntheta_deg = 115.3\ncg_model_db = 8.9\n"
    assert records.parse_parameters(text, ["g_c", "theta_deg"]) == {"g_c": 0.0059, "theta_deg": 115.3}
    with pytest.raises(SystemExit, match="not a finite number"):
        records.parse_parameters("g_c = nan\n", ["g_c"])
    with pytest.raises(SystemExit, match="not a finite number"):
        records.parse_parameters("g_c = 5e-3x\n", ["g_c"])
    print("both printed forms are read, other figures ignored, and garbled values refused")


def test_deck_lags_the_leakage_and_grounds_vss():
    ports = ["rf_p", "rf_n", "lo_p", "lo_n", "if_p", "if_n", "vss"]
    text = records.deck("mixer", ports, {"g_c": 5e-3}, -10, 90)
    assert "nmixer rf_p rf_n lo_p lo_n if_p if_n 0 fitted" in text
    assert "vleak_p leak_p 0 sin(0 0.141421356 2.4e+09 0 0 -90)" in text
    assert ".model fitted mixer g_c=0.005" in text
    quiet = records.deck("mixer", ports, {"g_c": 5e-3}, None, None)
    assert "vleak_p leak_p 0 0" in quiet
    print("the leakage lags by its phase, and the record without it has a zero source")
