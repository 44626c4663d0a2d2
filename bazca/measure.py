"""Gain fit, nonlinearity, settling and noise figures of the channel."""

import numpy as np

ELECTRON = 1.602176634e-19


def cds(reset, signal):
    """Channel output after CDS: the reset sample minus the signal sample (OUTR - OUTS)."""
    return np.asarray(reset, dtype=float) - np.asarray(signal, dtype=float)


def fit_gain(charge, output):
    """Least-squares line through (charge, output); return slope and intercept."""
    charge = np.asarray(charge, dtype=float)
    output = np.asarray(output, dtype=float)
    if charge.size < 2 or charge.size != output.size:
        raise ValueError("a gain fit needs two or more paired points")
    if np.ptp(charge) == 0:
        raise ValueError("a gain fit needs more than one charge")
    slope, intercept = np.polyfit(charge, output, 1)
    return float(slope), float(intercept)


def inl_pct(charge, output, full_scale_charge):
    """Largest deviation from the fitted line, in percent of the full-scale output."""
    slope, intercept = fit_gain(charge, output)
    residual = np.asarray(output, dtype=float) - (slope * np.asarray(charge, dtype=float) + intercept)
    return float(np.max(np.abs(residual)) / abs(slope * full_scale_charge) * 100.0)


def fitted_full_scale(charge, output, full_scale_charge):
    """Output span of a full-scale event: the fitted gain times the full-scale charge."""
    slope, _ = fit_gain(charge, output)
    return slope * full_scale_charge


def deviation_pct(value, reference, full_output):
    """Distance of an output from its reference, in percent of the full-scale output."""
    if full_output == 0 or not np.isfinite(full_output):
        raise ValueError("no full-scale output to divide by")
    return float(abs(value - reference) / abs(full_output) * 100.0)


def sample_at(time, value, instants):
    """Waveform value at each instant, by linear interpolation; instants must lie inside the record."""
    time = np.asarray(time, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("a sample instant lies outside the record")
    return np.interp(instants, time, np.asarray(value, dtype=float))


def settle_error_pct(samples, settled, full_scale):
    """Worst distance of the samples from their settled values, in percent of full scale."""
    samples = np.atleast_1d(np.asarray(samples, dtype=float))
    settled = np.broadcast_to(np.asarray(settled, dtype=float), samples.shape)
    return float(np.max(np.abs(samples - settled)) / abs(full_scale) * 100.0)


def settled_value(settle_times, values, at):
    """Settled value at time `at`, from samples taken long after the step.

    Samples taken after every pole has settled lie on a straight line, whose slope is the slow
    drift from input current; the line evaluated at `at` is what a fully settled output would
    show there.
    """
    settle_times = np.asarray(settle_times, dtype=float)
    values = np.asarray(values, dtype=float)
    if settle_times.size < 2 or np.ptp(settle_times) == 0:
        raise ValueError("a settled value needs two or more late samples at different times")
    slope, intercept = np.polyfit(settle_times, values, 1)
    return float(slope * at + intercept)


def history(charge, previous, output, order=3):
    """Part of each output explained by the charge of the event before it.

    The output is fitted jointly by a polynomial of the event's own charge and a term linear in
    the previous charge, h q_prev. The part explained by history is h (q_prev - mean q_prev), so
    the polynomial's constant keeps the mean. Returns that part for every event, in output units.
    """
    charge = np.asarray(charge, dtype=float)
    previous = np.asarray(previous, dtype=float)
    output = np.asarray(output, dtype=float)
    if not charge.size == previous.size == output.size:
        raise ValueError("charge, previous charge and output differ in length")
    if charge.size < order + 3:
        raise ValueError("too few events for the history fit")
    if not np.all(np.isfinite(output)):
        raise ValueError("output is not finite")
    scale = np.max(np.abs(np.concatenate((charge, previous))))
    if scale == 0 or np.ptp(previous) == 0:
        raise ValueError("the history fit needs varied charges")
    own = np.vander(charge / scale, order + 1, increasing=True)
    design = np.column_stack((own, previous / scale))
    coefficients, _, rank, _ = np.linalg.lstsq(design, output, rcond=None)
    if rank < design.shape[1]:
        raise ValueError("own and previous charge cannot be told apart")
    return coefficients[-1] * (previous - previous.mean()) / scale


def spread(time, value, instants):
    """Largest minus smallest value of a waveform over the given instants."""
    return float(np.ptp(sample_at(time, value, instants)))


def worst(values, sense="max"):
    """The worst of several results: largest, smallest, or largest in magnitude."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise ValueError("no result to take the worst of")
    if sense == "max":
        return float(values.max())
    if sense == "min":
        return float(values.min())
    if sense == "abs":
        return float(values[np.argmax(np.abs(values))])
    raise ValueError(f"unknown sense {sense!r}")


def cds_weight(freq, ts):
    """Power transfer of a difference of two samples taken ts apart: 4 sin^2(pi f ts)."""
    return 4.0 * np.sin(np.pi * np.asarray(freq, dtype=float) * ts) ** 2


def cds_noise_v2(freq, density, ts, points_per_period=32, dense_periods=400):
    """Output noise power after CDS, from a density in V/sqrt(Hz) on any rising grid.

    The weight swings once every 1/ts hertz, far faster than a .noise grid steps at high
    frequency, so the density is interpolated in log-log onto a fine linear grid up to
    dense_periods/ts, and the weight is replaced by its mean of 2 above that.
    """
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("noise needs a rising grid of positive frequencies")
    if np.any(power < 0) or not np.all(np.isfinite(power)):
        raise ValueError("noise density is not finite")

    split = min(freq[-1], dense_periods / ts)
    fine = np.linspace(freq[0], split, int(np.ceil((split - freq[0]) * ts * points_per_period)) + 2)
    log_power = np.log(np.maximum(power, 1e-300))
    fine_power = np.exp(np.interp(np.log(fine), np.log(freq), log_power))
    total = np.trapezoid(fine_power * cds_weight(fine, ts), fine)

    upper = freq > split
    if upper.any():
        tail_freq = np.concatenate(([split], freq[upper]))
        tail_power = np.exp(np.interp(np.log(tail_freq), np.log(freq), log_power))
        total += np.trapezoid(2.0 * tail_power, tail_freq)
    return float(total)


def band_power(freq, density):
    """Integral of density squared over the grid, each step taken as a power law."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("noise needs a rising grid of positive frequencies")
    if not np.all(np.isfinite(power)):
        raise ValueError("noise density is not finite")
    low, high = power[:-1], power[1:]
    ratio = freq[1:] / freq[:-1]
    total = 0.0
    for f0, r, p0, p1 in zip(freq[:-1], ratio, low, high):
        if p0 <= 0 or p1 <= 0:
            total += 0.5 * (p0 + p1) * f0 * (r - 1)
            continue
        slope = np.log(p1 / p0) / np.log(r)
        if abs(slope + 1) < 1e-9:
            total += p0 * f0 * np.log(r)
        else:
            total += p0 * f0 / (slope + 1) * (r ** (slope + 1) - 1)
    return float(total)


def sampled_noise_v2(freq, density, ts, own_copy):
    """Noise power of one source in OUTR - OUTS.

    A source ahead of the hold capacitor is seen by both samples, ts apart, and gets the CDS
    weight. A source of the signal half's own (its switch, dummy, follower and follower source)
    is counted once for itself and once more for the matching, independent reset half, with a
    flat weight of 2.
    """
    if own_copy:
        return 2.0 * band_power(freq, density)
    return cds_noise_v2(freq, density, ts)


def enc_cds(freq, density, gain_v_per_electron, ts):
    """Equivalent noise charge in electrons rms after CDS."""
    if gain_v_per_electron == 0:
        raise ValueError("zero gain")
    return float(np.sqrt(cds_noise_v2(freq, density, ts)) / abs(gain_v_per_electron))
