import pytest

from benches import held

STAGE = """* vco_stage
.subckt vco_stage in out vctl vctlb vbp vbn en vdd vss
XM1 pb vctlb pa vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM2 pa vbp vdd vdd sg13_lv_pmos w=14u l=1u ng=4 m=1
XM4 out in pb vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XM5 out in nb vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM7 nb vctl na vss sg13_lv_nmos
+ w=1u l=0.13u ng=1 m=1
XC1 out vss cparasitic C=4f
.ends vco_stage
.subckt other a vctl vss
XM1 a vctl vss vss sg13_lv_nmos w=9u l=0.13u ng=1 m=1
.ends other
"""


def test_switches_are_the_devices_on_vctl_and_vctlb():
    assert held.switches(STAGE) == [
        ("XM1", "vctlb", "vdd", "sg13_lv_pmos w=2u l=0.13u ng=1 m=1"),
        ("XM7", "vctl", "vss", "sg13_lv_nmos w=1u l=0.13u ng=1 m=1"),
    ]


def test_standin_holds_31_of_each_with_channel_ends_on_bulk():
    text = held.standin(STAGE)
    lines = text.splitlines()
    assert lines[0] == ".subckt vco_held vctl vctlb ibias vdd vss"
    assert lines[1] == "xbias ibias vbp vbn vdd vss vco_bias"
    devices = lines[2:-1]
    assert len(devices) == 62
    assert "XM1_30 vdd vctlb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1" in devices
    assert "XM7_0 vss vctl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1" in devices
    assert lines[-1] == ".ends vco_held"


def test_a_stage_without_a_control_device_is_refused():
    with pytest.raises(ValueError):
        held.switches(STAGE.replace("vctlb pa", "vbp pa"))


def test_a_missing_stage_is_refused():
    with pytest.raises(ValueError):
        held.switches(STAGE.replace("vco_stage", "nokit_stage"))


def test_an_unknown_mode_is_refused(monkeypatch):
    monkeypatch.setenv("SEIVCO_HELD", "half")
    with pytest.raises(ValueError):
        held.mode()
