from pathlib import Path

import pytest

from bazca import enc_bench

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("charge_amplifier", "bias", "second_stage", "sample_hold")


@pytest.fixture
def inputs(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1 reltol=1e-4 method=gear\n.temp 27\n.param vdd=1.2\n")
    return header, netlist


def test_the_deck_takes_the_header_and_netlist_in_place_of_the_cells(inputs):
    header, netlist = inputs
    lines = enc_bench.deck(header, netlist).splitlines()
    assert lines[0] == enc_bench.DECK.read_text().splitlines()[0]
    assert lines[1:4] == [f'.include "{header}"', f'.include "{netlist}"',
                          f'.include "{ROOT / "circuits" / "channel.spice"}"']
    assert ".include enc_probes.inc" in lines
    assert not [line for line in lines if line.startswith(".include circuits/") or line.startswith(".options")]


def test_options_missing_from_the_header_are_added(inputs):
    header, netlist = inputs
    header.write_text("* tt\n.option seed=1 reltol=1e-4\n")
    assert ".options method=gear" in enc_bench.deck(header, netlist).splitlines()


def test_the_schematic_maps_to_itself(inputs):
    names = enc_bench.name_map(inputs[1])
    assert names["xcsa.xmp1"] == ["xcsa.xmp1"] and names["xcsa.xsrst"] == ["xcsa.xsrst"]
    assert not [name for name in names if not name.startswith("xcsa.")]


def test_probes_sum_the_fingers():
    models = {"xcsa.x8": "sg13_lv_pmos", "xcsa.x27": "sg13_lv_pmos", "xcsa.xmp2": "sg13_lv_pmos",
              "xcsa.xsrst": "sg13_lv_nmos", "xcsa.xsref": "sg13_lv_nmos", "xcsa.xsrange": "sg13_lv_nmos",
              "xcsa.xsrangep": "sg13_lv_pmos", "xcsa.xsrr": "sg13_lv_nmos", "xcsa.xscr": "sg13_lv_nmos",
              "xcsa.xscs": "sg13_lv_nmos", "xstage2.xsr": "sg13_lv_nmos", "xstage2.xsrp": "sg13_lv_pmos",
              "xstage2.xsv": "sg13_lv_nmos", "xstage2.xsvp": "sg13_lv_pmos"}
    lines = enc_bench.probes({"xcsa.xmp1": ["xcsa.x8", "xcsa.x27"]}, models).splitlines()
    assert [line for line in lines if line.startswith("let ige_xcsa_xmp1")] == [
        "let ige_xcsa_xmp1 = 0",
        "let ige_xcsa_xmp1 = ige_xcsa_xmp1 + @n.xchannel.xcsa.x8.nsg13_lv_pmos[ige]",
        "let ige_xcsa_xmp1 = ige_xcsa_xmp1 + @n.xchannel.xcsa.x27.nsg13_lv_pmos[ige]"]
    assert "let gds_xcsa_xsrst = gds_xcsa_xsrst + @n.xchannel.xcsa.xsrst.nsg13_lv_nmos[gds]" in lines
    assert lines[-1].startswith("set probes = ( gds_xcsa_xscr ") and lines[-1].endswith(" ige_xcsa_xmp2 )")


def test_a_device_missing_from_the_netlist_stops_the_bench(inputs, tmp_path, monkeypatch):
    header, netlist = inputs
    netlist.write_text("\n".join(line for line in netlist.read_text().splitlines() if not line.startswith("XSRST ")))
    for name, value in (("DIR", tmp_path), ("HEADER", header), ("NETLIST", netlist)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    with pytest.raises(SystemExit, match="xsrst"):
        enc_bench.main()
    assert not (tmp_path / "enc.sp").exists()
