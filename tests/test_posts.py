from pathlib import Path

import numpy as np
import pytest

from bazca import devices
from bazca.constants import corners
from bazca.post import enc
from bazca.rawfile import Plot

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def noise_plot(densities):
    """A noise plot of flat densities, one total per device plus a component of each."""
    freq = np.logspace(1, 9, 161)
    vectors = {"frequency": freq}
    for name, density in densities.items():
        vectors[f"onoise_{name}"] = np.full(freq.size, density)
        vectors[f"onoise_{name}_flicker"] = np.full(freq.size, density / 2)
    total = np.sqrt(sum(density**2 for density in densities.values()))
    vectors["onoise_spectrum"] = np.full(freq.size, total)
    return Plot("test", "noise spectral density curves", False, list(vectors), vectors)


def test_device_key_strips_the_element_letter():
    assert enc.device_key("onoise_n.xchannel.xcsa.xmp1.nsg13_lv_pmos") == "xchannel.xcsa.xmp1.nsg13_lv_pmos"
    assert enc.device_key("onoise_rleak") == "rleak"


def test_components_are_not_counted_as_devices():
    plot = noise_plot({"n.xchannel.xcsa.xmp1.nsg13_lv_pmos": 1e-9, "rleak": 1e-10, "rleakcheck": 1e-10})
    assert sorted(enc.device_vectors(plot)) == ["onoise_n.xchannel.xcsa.xmp1.nsg13_lv_pmos", "onoise_rleak",
                                                "onoise_rleakcheck"]


@pytest.mark.parametrize("key, group", [
    ("xchannel.xcsa.xmp2.nsg13_lv_pmos", "input_pair"),
    ("xchannel.xcsa.xmpm1.nsg13_lv_pmos", "top_mirror"),
    ("xchannel.xcsa.xmn2.nsg13_lv_nmos", "sinks"),
    ("xchannel.xcsa.xrz.nr1", "csa_other"),
    ("xchannel.xstage2.xm1.nsg13_lv_nmos", "stage2"),
    ("xchannel.xbias.xmp1.nsg13_lv_pmos", "bias"),
    ("xchannel.xhold.xsws.nsg13_lv_nmos", "hold_switches"),
    ("xchannel.xhold.xmfs.nsg13_lv_pmos", "followers"),
    ("rleak", "leakage"),
    ("rrst", "testbench"),
])
def test_each_device_falls_in_its_group(key, group):
    keys = [f"xchannel.{name}" for name in devices.listed()] + [key, "rleak"]
    assert enc.assign_groups(keys)[key] == group


def test_a_listed_device_without_noise_fails():
    keys = [f"xchannel.{name}" for name in devices.listed() if name != "xcsa.xmp2"] + ["rleak"]
    with pytest.raises(KeyError, match="xcsa.xmp2"):
        enc.assign_groups(keys)


def test_an_unknown_block_device_fails():
    keys = [f"xchannel.{name}" for name in devices.listed()] + ["rleak", "xchannel.xhold.xnew.nsg13_lv_nmos"]
    with pytest.raises(KeyError, match="xnew"):
        enc.assign_groups(keys)


def test_signal_half_counts_twice_and_upstream_gets_the_cds_weight(monkeypatch):
    plot = noise_plot({"n.xchannel.xhold.xmfs.nsg13_lv_pmos": 20e-9, "n.xchannel.xhold.xmfr.nsg13_lv_pmos": 20e-9})
    powers = enc.weighted_powers(plot)
    band = 1e9 - 10
    assert powers["xchannel.xhold.xmfs.nsg13_lv_pmos"] == pytest.approx(2 * (20e-9) ** 2 * band, rel=1e-6)
    assert powers["xchannel.xhold.xmfr.nsg13_lv_pmos"] == pytest.approx(2 * (20e-9) ** 2 * band, rel=0.02)
    low = noise_plot({"n.xchannel.xcsa.xmp1.nsg13_lv_pmos": 20e-9, "n.xchannel.xhold.xmfs.nsg13_lv_pmos": 20e-9})
    low.vectors["onoise_n.xchannel.xcsa.xmp1.nsg13_lv_pmos"] *= low.scale < 1e3
    low.vectors["onoise_spectrum"] = np.sqrt(low.vectors["onoise_n.xchannel.xcsa.xmp1.nsg13_lv_pmos"] ** 2
                                             + (20e-9) ** 2)
    powers = enc.weighted_powers(low)
    assert powers["xchannel.xcsa.xmp1.nsg13_lv_pmos"] < 1e-3 * powers["xchannel.xhold.xmfs.nsg13_lv_pmos"]


def test_devices_that_do_not_sum_to_the_total_fail():
    plot = noise_plot({"n.xchannel.xcsa.xmp1.nsg13_lv_pmos": 1e-9})
    plot.vectors["onoise_spectrum"] = plot.vectors["onoise_spectrum"] * 2
    with pytest.raises(ValueError, match="sums to"):
        enc.weighted_powers(plot)


def test_every_listed_device_is_in_the_circuits():
    models = devices.check(ROOT)
    assert models["xcsa.xmp1"] == "sg13_lv_pmos"
    assert models["xhold.xsws"] == "sg13_lv_nmos"


def test_a_missing_device_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(devices, "SWITCHES", devices.SWITCHES + ("xhold.xgone",))
    with pytest.raises(KeyError, match="xhold.xgone"):
        devices.check(ROOT)


def test_corners_from_the_limits():
    table = corners(CASES / "corners.toml")
    assert list(table) == ["tt", "ss_hot"]
    assert table["ss_hot"]["vdd"] == 1.08 and table["ss_hot"]["cap"] == "wcs"
    assert "ff_hot" in corners()


def test_a_corner_without_supply_fails():
    with pytest.raises(ValueError, match="vdd"):
        corners(CASES / "corners_garbled.toml")
