import numpy as np
import pytest

from bazca import measure

FULL_SCALE = 15e-15


def ramp(slope=20e12, offset=0.004):
    charge = np.linspace(0, FULL_SCALE, 11)
    return charge, slope * charge + offset


def test_ramp_gives_its_slope_and_zero_inl():
    charge, output = ramp()
    slope, offset = measure.fit_gain(charge, output)
    assert slope == pytest.approx(20e12, rel=1e-9)
    assert offset == pytest.approx(0.004, abs=1e-12)
    assert measure.inl_pct(charge, output, FULL_SCALE) < 1e-9


def test_gain_fit_tells_a_factor_of_two():
    charge, output = ramp(slope=40e12)
    slope, _ = measure.fit_gain(charge, output)
    assert not 18e12 <= slope <= 22e12


def test_bowed_ramp_gives_its_inl():
    charge, output = ramp()
    bow = 0.003 * 0.3 * np.sin(np.pi * charge / FULL_SCALE)
    inl = measure.inl_pct(charge, output + bow, FULL_SCALE)
    assert 0.1 < inl < 0.3


def test_swapped_samples_flip_the_sign():
    reset = np.array([0.90, 0.91, 0.92])
    signal = np.array([0.60, 0.75, 0.88])
    straight = measure.cds(reset, signal)
    swapped = measure.cds(signal, reset)
    assert np.all(straight > 0)
    assert np.allclose(swapped, -straight)


@pytest.mark.parametrize("sense, expected", [("max", 0.31), ("min", -0.42), ("abs", -0.42)])
def test_worst_is_the_same_in_both_orders(sense, expected):
    results = [0.12, -0.42, 0.31, 0.05]
    assert measure.worst(results, sense) == expected
    assert measure.worst(reversed(results), sense) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        measure.worst([])


def test_exponential_gives_its_settling_error():
    tau = 150e-9
    time = np.linspace(0, 2e-6, 20001)
    step = 0.31
    wave = step * (1 - np.exp(-time / tau))
    sample = measure.sample_at(time, wave, 1.17e-6)
    error = measure.settle_error_pct(sample, step, step)
    assert error == pytest.approx(100 * np.exp(-1.17e-6 / tau), rel=1e-3)
    assert 0.03 < error < 0.05


def test_drifting_exponential_gives_its_settling_error():
    tau, drift, step = 150e-9, 500.0, 0.31
    def wave(time):
        return step * (1 - np.exp(-time / tau)) + drift * time
    late = np.array([4.2e-6, 8.2e-6])
    settled = measure.settled_value(late, wave(late), 1.17e-6)
    error = measure.settle_error_pct(wave(1.17e-6), settled, step)
    assert error == pytest.approx(100 * np.exp(-1.17e-6 / tau), rel=1e-3)


def test_settled_value_needs_two_times():
    with pytest.raises(ValueError):
        measure.settled_value([4e-6, 4e-6], [0.3, 0.3], 1e-6)


def test_sample_outside_the_record_fails():
    with pytest.raises(ValueError):
        measure.sample_at([0, 1], [0, 1], 2)


def one_pole(white, pole, freq):
    return white / np.sqrt(1 + (freq / pole) ** 2)


def test_one_pole_white_noise_gives_the_known_enc():
    white, pole, ts = 50e-9, 1.3e6, 1.22e-6
    freq = np.logspace(1, 10, 901)
    exact_v2 = np.pi * pole * white**2 * (1 - np.exp(-2 * np.pi * pole * ts))
    gain = 20e-3 / 1e-15 * measure.ELECTRON
    enc = measure.enc_cds(freq, one_pole(white, pole, freq), gain, ts)
    assert enc == pytest.approx(np.sqrt(exact_v2) / gain, rel=0.01)


def test_cds_removes_low_frequency_noise():
    freq = np.logspace(1, 9, 801)
    flicker = 1e-6 / np.sqrt(freq)
    with_cds = measure.cds_noise_v2(freq, flicker * (freq < 1e3), 1.22e-6)
    without = np.trapezoid((flicker * (freq < 1e3)) ** 2, freq)
    assert with_cds < 0.01 * without


def test_garbled_noise_fails():
    with pytest.raises(ValueError):
        measure.cds_noise_v2([1e3, 1e2], [1e-9, 1e-9], 1e-6)


def test_band_power_of_white_and_one_over_f():
    freq = np.logspace(1, 7, 121)
    assert measure.band_power(freq, np.full(freq.size, 1e-8)) == pytest.approx(1e-16 * (1e7 - 10), rel=1e-9)
    flicker = 1e-6 / np.sqrt(freq)
    assert measure.band_power(freq, flicker) == pytest.approx(1e-12 * np.log(1e6), rel=1e-9)


def test_own_copy_counts_twice_and_flat():
    freq = np.logspace(1, 9, 321)
    density = one_pole(10e-9, 20e6, freq)
    own = measure.sampled_noise_v2(freq, density, 1.22e-6, own_copy=True)
    assert own == pytest.approx(2 * (10e-9) ** 2 * np.pi / 2 * 20e6, rel=0.02)
    flicker = 1e-6 / np.sqrt(freq) * (freq < 1e3)
    upstream = measure.sampled_noise_v2(freq, flicker, 1.22e-6, own_copy=False)
    assert upstream < 0.01 * measure.sampled_noise_v2(freq, flicker, 1.22e-6, own_copy=True)


def test_band_power_refuses_a_falling_grid():
    with pytest.raises(ValueError):
        measure.band_power([1e4, 1e3], [1e-9, 1e-9])


def history_case(weight, order=3, seed=7):
    rng = np.random.default_rng(seed)
    charge = rng.uniform(0, FULL_SCALE, 100)
    previous = np.concatenate(([0.0], charge[:-1]))
    output = 0.004 + 20e12 * charge - 2e24 * charge**2 + weight * previous
    return charge, previous, output


@pytest.mark.parametrize("weight", [1e10, -1e10])
def test_history_finds_the_previous_charge(weight):
    charge, previous, output = history_case(weight)
    part = measure.history(charge, previous, output)
    expected = np.max(np.abs(weight * (previous - previous.mean())))
    assert np.max(np.abs(part)) == pytest.approx(expected, rel=1e-6)


def test_history_ignores_a_curved_transfer():
    charge, previous, output = history_case(0.0)
    assert np.max(np.abs(measure.history(charge, previous, output))) < 1e-9


def test_history_does_not_take_the_next_event_for_the_previous():
    charge, previous, _ = history_case(0.0)
    following = np.concatenate((charge[1:], [0.0]))
    output = 20e12 * charge + 1e10 * following
    part = measure.history(charge, previous, output)
    assert np.max(np.abs(part)) < 0.2 * 1e10 * FULL_SCALE


def test_history_needs_matching_lengths():
    charge, previous, output = history_case(1e10)
    with pytest.raises(ValueError):
        measure.history(charge, previous[:-1], output)


def test_history_refuses_one_repeated_charge():
    charge = np.full(20, FULL_SCALE)
    with pytest.raises(ValueError):
        measure.history(charge, charge, 20e12 * charge)


def test_spread_of_sampled_levels():
    time = np.linspace(0, 10e-6, 1001)
    wave = 0.4 + 0.01 * (time > 5e-6) - 0.003 * (time > 8e-6)
    assert measure.spread(time, wave, [1e-6, 6e-6, 9e-6]) == pytest.approx(0.01)
    assert measure.spread(time, wave, [9e-6, 1e-6]) == pytest.approx(0.007)
    with pytest.raises(ValueError):
        measure.spread(time, wave, [11e-6])


@pytest.mark.parametrize("gains", [(18e12, 2.2e12), (22e12, 1.8e12)])
def test_full_scale_comes_from_each_range_own_gain(gains):
    high, low = gains
    full_high = measure.fitted_full_scale([0, 15e-15, 15e-15], [0.01, 0.01 + high * 15e-15, 0.01 + high * 15e-15], 15e-15)
    full_low = measure.fitted_full_scale([150e-15, 0], [0.02 + low * 150e-15, 0.02], 150e-15)
    assert full_high == pytest.approx(high * 15e-15)
    assert full_low == pytest.approx(low * 150e-15)
    step = 0.002 * full_high
    assert measure.deviation_pct(0.3 + step, 0.3, full_high) == pytest.approx(0.2)
    assert measure.deviation_pct(0.3 - step, 0.3, full_high) == pytest.approx(0.2)


def test_deviation_needs_a_full_scale():
    with pytest.raises(ValueError):
        measure.deviation_pct(0.3, 0.29, 0.0)
