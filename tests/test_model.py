from pathlib import Path

import numpy as np
import pytest

from bazca import model, model_bench
from bazca.measure import ELECTRON, band_power

CASES = Path(__file__).parent / "cases"
KELVIN = 300.0
TS = 1.22e-6


def flat_channel(loop=1e4):
    """A channel whose blocks keep one gain over their whole swing."""
    flat = lambda value: model.Table([-1.0, 1.0], [value, value])
    return model.Channel(
        kelvin=KELVIN, feedback={"high": 100e-15, "low": 1e-12},
        csa_loop={"high": flat(complex(loop)), "low": flat(complex(loop))},
        stage2_ratio=2.0, stage2_loop=flat(complex(loop)), follower=flat(0.95),
        csa_tau=None, csa_gain=None, stage2_taus=(0.0, 0.0), hold_tau=0.0, hold_capacitance=1e-12,
        input_noise={}, stage2_noise=(0, 0), stage2_bias_noise=(0, 0), follower_noise=(0, 0, 1),
        hold_bias_noise=(0, 0, 1), path_resistance={}, held_gain={}, output_gain=1.0)


# KNOWN ANSWERS
def test_white_noise_of_one_pole_after_cds_matches_its_closed_form():
    tau, density = 120e-9, 4e-18
    freq = model.FREQUENCIES
    numeric = model.after_cds(freq, density * model.pole(freq, tau), TS)
    assert numeric == pytest.approx(model.one_pole_after_cds(density, tau, TS), rel=0.01)


def test_series_white_enc_of_one_pole():
    # e^2 (C/2pi)^2 ... as a current c f^2 at IN, the charge density is c/(2 pi)^2, flat
    white, tau = 1e-39, 120e-9
    freq = model.FREQUENCIES
    noise = model.Noise(parallel=0.0, flicker=0.0, white=white)
    numeric = model.after_cds(freq, model.input_charge_density(freq, noise) * model.pole(freq, tau), TS)
    closed = model.one_pole_after_cds(white / (2 * np.pi) ** 2, tau, TS)
    assert np.sqrt(numeric) / ELECTRON == pytest.approx(np.sqrt(closed) / ELECTRON, rel=0.01)


def test_resistor_noise_on_a_capacitor_is_kt_over_c():
    resistance, capacitance = 10e3, 1e-12
    freq = np.logspace(0, 12, 2001)
    density = 4 * model.BOLTZMANN * KELVIN * resistance * model.pole(freq, resistance * capacitance)
    assert band_power(freq, np.sqrt(density)) == pytest.approx(model.kt_over_c(capacitance, KELVIN), rel=0.01)
    assert model.one_pole_after_cds(4 * model.BOLTZMANN * KELVIN * resistance, resistance * capacitance, 1.0) \
        == pytest.approx(2 * model.kt_over_c(capacitance, KELVIN), rel=1e-9)


def test_held_node_residue_is_the_integrated_path_current():
    resistance = 1e12
    freq = model.FREQUENCIES
    current = model.Noise(parallel=4 * model.BOLTZMANN * KELVIN / resistance, flicker=0.0, white=0.0)
    numeric = model.after_cds(freq, model.input_charge_density(freq, current), TS)
    # the CDS integration grid steps at 1/(32 Ts), which leaves a flat low-frequency density a few % short
    assert numeric == pytest.approx(model.held_charge_residue(resistance, KELVIN, TS), rel=0.05)


def test_flat_blocks_give_a_straight_transfer_with_the_product_gain():
    channel = flat_channel()
    share = 1e4 / (1 + 1e4)
    gain, error, inl = model.gain_figures(channel, "high")
    assert gain == pytest.approx(share / 100e-15 * 2.0 * share * 0.95, rel=1e-9)
    assert error == pytest.approx((gain / 20e12 - 1) * 100)
    assert inl < 1e-9


def test_a_gain_falling_over_the_swing_bends_the_transfer():
    channel = flat_channel()
    channel.follower = model.Table([-0.4, 0.0], [0.90, 0.95])
    assert model.gain_figures(channel, "high")[2] > 0.1


# BENCH OUTPUT
def good_lines():
    return (CASES / "model_parameters.txt").read_text()


def test_the_bench_output_gives_every_gain_parameter():
    gain = model_bench.gain_parameters(model_bench.read_parameters(good_lines()))
    assert gain["feedback"]["high"] == pytest.approx(103e-15, rel=0.02)
    assert gain["feedback"]["low"] == pytest.approx(1.03e-12, rel=0.02)
    assert gain["stage2_ratio"] == pytest.approx(2.06, rel=0.01)


@pytest.mark.parametrize("line", ["stage2 0 gain", "csa 0 0 loop_re", "stage2 -0.36 follower"])
def test_a_missing_parameter_fails(line):
    text = "\n".join(row for row in good_lines().splitlines() if not row.startswith(line + " ="))
    with pytest.raises(KeyError):
        model_bench.gain_parameters(model_bench.read_parameters(text))


@pytest.mark.parametrize("garbled", ["csa 1 0 gain = 9.67912E+1x", "csa 1 0 gain =", "csa 1 0 gain 9.67912E+12",
                                     "csa 1 0 gain = nan"])
def test_a_garbled_parameter_fails(garbled):
    text = good_lines().replace("csa 1 0 gain = 9.67912E+12", garbled)
    with pytest.raises(ValueError):
        model_bench.read_parameters(text)


def test_saved_parameters_without_a_key_fail():
    with pytest.raises(KeyError):
        model.loaded('{"kelvin": 300}')


# WORST CORNER
@pytest.mark.parametrize("sense, corner", [("max", "ff_hot"), ("min", "ss_cold"), ("abs", "ss_cold")])
def test_the_worst_corner_is_the_same_in_both_orders(sense, corner):
    results = {"ss_cold": -3.0, "ff_hot": 2.0, "ss_hot": 1.5}
    assert model.worst_corner(results, sense)[0] == corner
    assert model.worst_corner(dict(reversed(list(results.items()))), sense)[0] == corner


def test_equal_worst_values_give_the_same_corner_in_both_orders():
    assert model.worst_corner({"tt": 5.0, "ff_hot": 5.0}) == model.worst_corner({"ff_hot": 5.0, "tt": 5.0})
