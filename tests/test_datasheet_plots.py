from pathlib import Path

import numpy as np
import pytest

from bazca import datasheet_plots
from bazca.constants import TS
from bazca.measure import band_power, cds_noise_v2
from bazca.rawfile import Plot

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def test_a_missing_run_file_stops_before_any_plot(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    runs, out = tmp_path / "spec", tmp_path / "doc"
    for path in datasheet_plots.needed(runs):
        if runs in path.parents:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.touch()
    gone = runs / "enc" / "ff_hot" / "command.log"
    gone.unlink()
    with pytest.raises(SystemExit) as stop:
        datasheet_plots.main([str(runs), str(out)])
    message = str(stop.value.code)
    assert "missing run files" in message and str(gone) in message
    assert "transfer_high.raw" not in message
    assert not out.exists()


def test_an_empty_raw_file_draws_nothing(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    runs, out = tmp_path / "spec", tmp_path / "doc"
    for path in datasheet_plots.needed(runs):
        if runs in path.parents:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("* charge_amplifier\n.subckt charge_amplifier a b\n.ends\n")
    with pytest.raises(SystemExit, match="transfer_high.raw"):
        datasheet_plots.main([str(runs), str(out)])
    assert not out.exists()


def test_phases_come_from_the_pwl_sources():
    sources = datasheet_plots.pwl_sources(CASES / "phases.sp", ["vrst", "vshs", "idet"])
    times, levels = sources["vrst"]
    assert times[-1] == pytest.approx(2152e-9)
    assert list(levels) == [1, 1, 0, 0, 1, 1, 0]
    assert sources["vshs"][0][1] == pytest.approx(12e-6)
    assert sources["idet"][1].max() == 1.0
    with pytest.raises(datasheet_plots.RunError, match="vshr"):
        datasheet_plots.pwl_sources(CASES / "phases.sp", ["vrst", "vshr"])


def test_bands_add_up_to_the_weighted_power():
    freq = np.logspace(1, 9, 161)
    flicker = 20e-9 * np.sqrt(1 + 1e5 / freq) / (1 + (freq / 3e6) ** 2)
    white = np.full(freq.size, 5e-9)
    vectors = {"frequency": freq, "onoise_n.xchannel.xcsa.xmp1.nsg13_lv_pmos": flicker,
               "onoise_n.xchannel.xhold.xmfs.nsg13_lv_pmos": white}
    plot = Plot("test", "noise spectral density curves", False, list(vectors), vectors)
    widths, powers = datasheet_plots.band_powers(plot)
    assert widths.sum() == pytest.approx(freq[-1] - freq[0])
    upstream = powers["xchannel.xcsa.xmp1.nsg13_lv_pmos"]
    assert upstream.sum() == pytest.approx(cds_noise_v2(freq, flicker, TS), rel=0.01)
    assert upstream[freq > 100 / TS].sum() == pytest.approx(2 * band_power(freq[freq > 100 / TS],
                                                                           flicker[freq > 100 / TS]), rel=0.05)
    assert powers["xchannel.xhold.xmfs.nsg13_lv_pmos"].sum() == pytest.approx(2 * band_power(freq, white), rel=1e-3)
