from pathlib import Path

import pytest

from toddle_rail.netlist import NetlistError, current, flatten, value, widest_group

CASES = Path(__file__).parent / "cases"


def test_values_with_scale_suffixes():
    assert value("600u") == pytest.approx(600e-6)
    assert value("0.6u") == pytest.approx(0.6e-6)
    assert value("1.5meg") == pytest.approx(1.5e6)
    assert value("20") == 20.0
    with pytest.raises(NetlistError, match="not a number"):
        value("wide")


def test_hierarchical_tail_is_found_under_its_instance_path():
    devices = flatten((CASES / "tails_hierarchical.spice").read_text(), "stage")
    assert len(devices) == 8

    tail = widest_group(devices, "sg13_hv_nmos", g="ref_a", s="vss")
    assert [device.path for device in tail] == [("xleft", "xtail")]
    assert tail[0].nets == {"d": "xleft_tail_mid", "g": "ref_a", "s": "vss", "b": "vss"}
    assert tail[0].width == pytest.approx(40e-6)
    assert tail[0].probe("xinput") == "@n.xinput.xleft.xtail.nsg13_hv_nmos[ids]"

    # the other side's tail, on a continued line, is its own
    other = widest_group(devices, "sg13_hv_nmos", g="ref_b", s="vss")
    assert [device.path for device in other] == [("xright", "xtail")]


def test_flat_fingers_come_back_as_one_group():
    devices = flatten((CASES / "tails_flat.spice").read_text(), "stage")
    tail = widest_group(devices, "sg13_hv_nmos", g="ref_a", s="vss")

    # 2 x 20 um beats the 8 um diode and the 4 um sample; the pmos does not count
    assert [device.path for device in tail] == [("x0",), ("x1",)]
    assert sum(device.width for device in tail) == pytest.approx(40e-6)
    assert [device.probe("xinput") for device in tail] == [
        "@n.xinput.x0.nsg13_hv_nmos[ids]", "@n.xinput.x1.nsg13_hv_nmos[ids]"]


def test_missing_subcircuit_or_device_fails():
    text = (CASES / "tails_flat.spice").read_text()
    with pytest.raises(NetlistError, match="no subcircuit 'input_stage'"):
        flatten(text, "input_stage")
    with pytest.raises(NetlistError, match="no sg13_hv_nmos with g on ref_b, s on vss"):
        widest_group(flatten(text, "stage"), "sg13_hv_nmos", g="ref_b", s="vss")


def test_instance_with_the_wrong_port_count_fails():
    text = (CASES / "tails_hierarchical.spice").read_text().replace("xright vdd vss ref_b common_b", "xright vdd vss ref_b")
    with pytest.raises(NetlistError, match="xright gives 3 nets to mirror, which has 4 ports"):
        flatten(text, "stage")


def test_fingers_written_source_first_come_back_reversed():
    text = (CASES / "tails_flat.spice").read_text().replace("X1 xleft_tail_mid ref_a vss vss", "X1 vss ref_a xleft_tail_mid vss")
    tail = widest_group(flatten(text, "stage"), "sg13_hv_nmos", g="ref_a", s="vss")

    assert [(device.path, device.reversed) for device in tail] == [(("x0",), False), (("x1",), True)]
    assert tail[1].nets["s"] == "vss" and tail[1].nets["d"] == "xleft_tail_mid"
    assert current(tail, "xinput") == "0 + @n.xinput.x0.nsg13_hv_nmos[ids] - @n.xinput.x1.nsg13_hv_nmos[ids]"
