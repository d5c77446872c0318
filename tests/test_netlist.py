from pathlib import Path

import pytest

from toddle_rail.netlist import NetlistError, current, flatten, join_fingers, name_devices, value, widest_group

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


def joined_devices():
    text = join_fingers((CASES / "fingers_extracted.spice").read_text())
    return text, {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_fingers_join_with_areas_on_their_own_nets():
    text, devices = joined_devices()

    # three 4 um fingers of the tail, one written source first: source on vss, 0.88 pF of area each there
    tail = devices["X0"]
    assert tail[1:6] == ["tail_mid", "ref", "vss", "vss", "sg13_hv_nmos"]
    parameters = dict(word.split("=") for word in tail[6:])
    assert value(parameters["w"]) == pytest.approx(12e-6)
    assert parameters["ng"] == "3"
    assert value(parameters["as"]) == pytest.approx(3 * 0.88e-12)
    assert value(parameters["ad"]) == pytest.approx(3 * 0.76e-12)
    assert value(parameters["ps"]) == pytest.approx(3 * 5.24e-6)
    assert parameters["pre_layout"] == "0"

    # the pair's two fingers join, in the first finger's order; a longer finger stays apart
    pair = dict(word.split("=") for word in devices["X3"][6:])
    assert devices["X3"][1:4] == ["a", "g", "common"] and pair["ng"] == "2"
    assert value(pair["ad"]) == pytest.approx(1.9e-12 + 1.9e-12)
    assert value(pair["as"]) == pytest.approx(1.9e-12 + 1.1e-12)
    assert "X5" in devices and "X1" not in devices and "X4" not in devices


def test_lines_that_are_not_one_finger_devices_are_kept():
    text, devices = joined_devices()
    assert "X6 vdd pb b vdd sg13_hv_pmos ad=0.5p pd=3u as=0.6p ps=4u w=2u l=1u ng=2" in text
    assert "C0 a vss 1.2f" in text
    assert text.rstrip().endswith(".ends")


def test_fingers_of_another_width_stay_apart():
    text = (CASES / "fingers_extracted.spice").read_text().replace(
        "X2 tail_mid ref vss vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.88p ps=5.24u w=4u",
        "X2 tail_mid ref vss vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.88p ps=5.24u w=8u")
    devices = {line.split()[0]: line for line in join_fingers(text).splitlines() if line.startswith("X")}
    assert "ng=2" in devices["X0"] and "w=8e-06" in devices["X0"]
    assert "ng=1" in devices["X2"] and "w=8e-06" in devices["X2"]


NAMED_SCHEMATIC = """.subckt cell vdd vss a b s
xload a s vdd vdd sg13_hv_pmos w=10u l=1u ng=2
xswitch vdd vss a b s pass
.ends
.subckt pass vdd vss p q g
xnarrow p g q vss sg13_hv_nmos w=1u l=0.45u
xwide q g p vss sg13_hv_nmos w=4u l=0.45u
.ends
"""

NAMED_EXTRACTED = """.subckt cell vdd vss a b s
X3 vdd s a vdd sg13_hv_pmos w=10u l=1u ng=2
X1 a s b vss sg13_hv_nmos w=3.9u l=0.45u ng=4
X2 b s a vss sg13_hv_nmos w=1u l=0.45u ng=1
X4 vdd vdd vdd vdd sg13_hv_pmos w=5u l=1u ng=1
C1 a vss 1f
.ends
"""


def test_devices_take_the_schematic_names():
    named = name_devices(NAMED_EXTRACTED, NAMED_SCHEMATIC, "cell").splitlines()
    assert named[1].startswith("xload vdd s a vdd")
    assert named[2].startswith("xswitch_xwide a s b vss") and "w=3.9u" in named[2]
    assert named[3].startswith("xswitch_xnarrow b s a vss")
    assert named[4].startswith("X4 ") and named[5] == "C1 a vss 1f"


def test_naming_needs_the_schematic_cell():
    with pytest.raises(NetlistError):
        name_devices(NAMED_EXTRACTED, NAMED_SCHEMATIC, "other")


def test_subcircuit_parameters_reach_the_devices():
    text = """.subckt top a b
xone a b pair wn=3u
xtwo a b pair
.ends
.subckt pair p q wn=10u
xleft p q p p sg13_hv_nmos w={wn} l=1u
.ends
"""
    widths = {device.path: device.width for device in flatten(text, "top")}
    assert widths == {("xone", "xleft"): pytest.approx(3e-6), ("xtwo", "xleft"): pytest.approx(10e-6)}
