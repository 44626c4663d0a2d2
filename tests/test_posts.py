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


def test_fingers_are_credited_to_their_schematic_device():
    names = {"xcsa.xmp1": ["xcsa.x8", "xcsa.x27"], "xcsa.xsrst": ["xcsa.x259"]}
    powers = {"xchannel.xcsa.x8.nsg13_lv_pmos": 1.0, "xchannel.xcsa.x27.nsg13_lv_pmos": 2.0,
              "xchannel.xcsa.x259.nsg13_lv_nmos": 0.5, "xchannel.xcsa.x270.nr1": 0.25, "rleak": 0.125}
    credited = enc.credited(powers, names)
    assert credited == {"xchannel.xcsa.xmp1.nsg13_lv_pmos": 3.0, "xchannel.xcsa.xsrst.nsg13_lv_nmos": 0.5,
                        "xchannel.xcsa.x270.nr1": 0.25, "rleak": 0.125}
    keys = [f"xchannel.{name}" for name in devices.listed()] + list(credited)
    groups = enc.assign_groups(keys)
    assert groups["xchannel.xcsa.xmp1.nsg13_lv_pmos"] == "input_pair"
    assert groups["xchannel.xcsa.x270.nr1"] == "csa_other"


def test_schematic_names_are_credited_to_themselves():
    powers = {"xchannel.xcsa.xmp1.nsg13_lv_pmos": 1.0, "xchannel.xstage2.xsr.nsg13_lv_nmos": 2.0}
    assert enc.credited(powers, {"xcsa.xmp1": ["xcsa.xmp1"]}) == powers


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


MODES_KINDS = ["high_zero", "high_reference", "overload", "after_overload", "low_after_change", "low_reference",
               "low_zero", "high_after_change", "high_reference"]
MODES_CHARGE = [0, 15e-15, 45e-15, 15e-15, 150e-15, 150e-15, 0, 15e-15, 15e-15]


def modes_output(high_gain, low_gain, overload_error=0.0, low_error=0.0, high_error=0.0):
    gains = [high_gain] * 4 + [low_gain] * 3 + [high_gain] * 2
    output = [0.002 + gain * charge for gain, charge in zip(gains, MODES_CHARGE)]
    output[2] = 0.002 + high_gain * 17e-15              # clipped overload
    output[3] += overload_error
    output[4] += low_error
    output[7] += high_error
    return output


@pytest.mark.parametrize("high_gain, low_gain", [(18e12, 2.2e12), (22e12, 1.8e12)])
def test_modes_divide_by_each_range_fitted_full_scale(high_gain, low_gain):
    from bazca.post.modes import recovery
    error = 0.6e-3
    figures = recovery(MODES_KINDS, MODES_CHARGE, modes_output(high_gain, low_gain, error, -error, 2 * error))
    high_full, low_full = high_gain * 15e-15, low_gain * 150e-15
    assert figures["high_full_scale_mv"] == pytest.approx(high_full * 1e3)
    assert figures["low_full_scale_mv"] == pytest.approx(low_full * 1e3)
    assert figures["overload_recovery_pct"] == pytest.approx(error / high_full * 100)
    assert figures["range_change_low_pct"] == pytest.approx(error / low_full * 100)
    assert figures["range_change_high_pct"] == pytest.approx(2 * error / high_full * 100)
    assert figures["range_change_pct"] == figures["range_change_high_pct"]


def test_modes_without_a_reference_fail():
    from bazca.post.modes import recovery
    kinds = ["high_zero" if kind == "low_zero" else kind for kind in MODES_KINDS]
    with pytest.raises(ValueError):
        recovery(kinds, MODES_CHARGE, modes_output(20e12, 2e12))


@pytest.mark.parametrize("high, low, expected", [(-0.8e-3, 0.3e-3, -0.8e-3), (0.3e-3, -0.8e-3, -0.8e-3),
                                                  (1.1e-3, -0.2e-3, 1.1e-3)])
def test_pedestal_takes_the_larger_range(high, low, expected):
    from bazca.post.pedestal import pedestals
    figures = pedestals(["high", "high", "low", "low"], [high / 2, high, low, low / 3])
    assert figures["high"] == pytest.approx(high)
    assert figures["low"] == pytest.approx(low)
    assert figures["both"] == pytest.approx(expected)


def test_pedestal_needs_both_ranges():
    from bazca.post.pedestal import pedestals
    with pytest.raises(ValueError, match="low"):
        pedestals(["high", "high"], [0.1e-3, 0.2e-3])
