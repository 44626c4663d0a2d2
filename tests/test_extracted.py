from pathlib import Path

import pytest

from bazca.extracted import device_map, wiring_ff
from bazca.netlist import parse

CASES = Path(__file__).parent / "cases"
NAMES = ["xmp1", "xmp2", "xsrst"]


def instances(name):
    return parse([CASES / name])["charge_amplifier"][1]


def test_fingers_are_found_by_their_nets():
    found = device_map(instances("csa_schematic.spice"), instances("csa_extracted.spice"), NAMES)
    assert found == {"xmp1": ["x0", "x1", "x3"], "xmp2": ["x4", "x5", "x6"], "xsrst": ["x7"]}


def test_a_schematic_maps_to_itself():
    schematic = instances("csa_schematic.spice")
    assert device_map(schematic, schematic, NAMES) == {name: [name] for name in NAMES}


def test_a_named_device_missing_from_the_layout_fails():
    extracted = [device for device in instances("csa_extracted.spice") if device[0] != "x7"]
    with pytest.raises(KeyError, match="xsrst"):
        device_map(instances("csa_schematic.spice"), extracted, NAMES)


def test_a_name_missing_from_the_schematic_fails():
    with pytest.raises(KeyError, match="xgone"):
        device_map(instances("csa_schematic.spice"), instances("csa_extracted.spice"), NAMES + ["xgone"])


def test_two_devices_on_the_same_nets_fail():
    schematic = instances("csa_schematic.spice") + [("xmp1b", ["tail", "in", "fold1", "tail"], "sg13_lv_pmos")]
    with pytest.raises(ValueError, match="xmp1b"):
        device_map(schematic, instances("csa_extracted.spice"), NAMES)


def test_a_kept_name_on_other_nets_fails():
    schematic = instances("csa_schematic.spice")
    moved = [(name, ["fold2", *nodes[1:]] if name == "xmp1" else nodes, model) for name, nodes, model in schematic]
    with pytest.raises(ValueError, match="xmp1"):
        device_map(schematic, moved, NAMES)


def test_wiring_capacitance_of_one_net():
    lines = [".subckt charge_amplifier IN VOUT VSS", "Cw0 IN VSS 2e-15", "Cw1 VOUT in 5e-16",
             "Cw2 VOUT VSS 1e-15", ".ends", ".subckt other IN VSS", "Cw0 IN VSS 9e-15", ".ends"]
    assert abs(wiring_ff(lines, "charge_amplifier", "in") - 2.5) < 1e-9
    assert wiring_ff(lines, "other", "vout") == 0.0
