"""The model bench: block simulations for the channel model's parameters, the model's figures, and the
transistor ENC estimate that they are compared with."""

import json
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

from bazca import enc_bench, model
from bazca.post import enc
from bazca.post.common import emit
from bazca.rawfile import read_raw

DECK = enc_bench.ROOT / "benches" / "model.sp"
PARAMETERS = "model_parameters.txt"
RESULTS = (PARAMETERS, "model_ac.raw", "model_ac_0p5.raw", "model_ac_10p.raw", "model_noise_vcsa_2p.raw",
           "model_noise_vcsa_0p5.raw", "model_noise_vcsa_10p.raw", "model_noise_v2.raw", "model_noise_outs.raw")
DETECTORS = {"0p5": 0.5e-12, "2p": 2e-12, "10p": 10e-12}
RANGES = {"1": "high", "0": "low"}
GAIN_FREQUENCY = 1e4
FIT_BAND = (100.0, 1e6)                 # noise fits, below the CSA and second-stage poles
POLE_FLOOR = 0.1                        # pole fits use the response down to this share of its low-frequency power
HELD_SOURCES = {"in": "iq", "ref": "iref", "lowcap": "ilow", "compx": "icx", "vr": "ivr"}
LINE = re.compile(r"^(?P<key>[\w.+-]+(?: [\w.+-]+)*) = (?P<value>\S+)$")
TEMPERATURE = re.compile(r"^\s*\.temp\s+(\S+)", re.I | re.M)


# BENCH OUTPUT
def read_parameters(text):
    """Parameter lines 'word word ... = number' as {(word, ...): value}; any other line fails."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"parameter line {number} is not 'name = value': {line!r}")
        try:
            value = float(match["value"])
        except ValueError:
            raise ValueError(f"parameter {match['key']!r} is not a number: {match['value']!r}") from None
        if not np.isfinite(value):
            raise ValueError(f"parameter {match['key']!r} is not finite")
        values[tuple(match["key"].split())] = value
    return values


def parameter(values, *key):
    if key not in values:
        raise KeyError(f"the model bench gave no parameter {' '.join(key)!r}")
    return values[key]


def levels(values, *prefix):
    """Levels of a swept block, sorted, from keys prefix + (level, quantity)."""
    found = sorted({float(key[len(prefix)]) for key in values
                    if key[:len(prefix)] == prefix and len(key) == len(prefix) + 2})
    if len(found) < 2:
        raise KeyError(f"the model bench gave fewer than two levels of {' '.join(prefix)!r}")
    return found


def level_key(level):
    """The level as the deck wrote it (0.042, -0.09, 0)."""
    return f"{level:g}"


def kelvin(header):
    match = TEMPERATURE.search(Path(header).read_text())
    if not match:
        raise KeyError(f"{header} sets no .temp")
    return float(match.group(1)) + 273.15


# SPECTRA
def group_spectra(plot, names):
    """Noise power density of each group at the plot's node: {group: V^2/Hz}."""
    spectra = {enc.device_key(vector): plot.vectors[vector].real ** 2 for vector in enc.device_vectors(plot)}
    return enc.group_sums(enc.credited(spectra, names))


def fit_density(freq, density, terms, least=0):
    """Non-negative weights of `terms` (functions of frequency) through a density, each point weighted by its own size.

    A route that carries no noise at a corner leaves no positive point, and its weights are then
    zero, so only a fit that asks for `least` points fails without them.
    """
    keep = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1]) & (density > 0)
    if keep.sum() < least:
        raise ValueError("too few points in the noise fit band")
    f, s = freq[keep], density[keep]
    rows = np.column_stack([term(f) for term in terms]) / s[:, None]
    coefficients, _ = nnls(rows, np.ones_like(f))
    return [float(c) for c in coefficients]


def fit_current_noise(freq, density):
    """a + b f + c f^2 through a current density (A^2/Hz)."""
    return model.Noise(*fit_density(freq, density, (np.ones_like, lambda f: f, lambda f: f ** 2), least=3))


def fit_voltage_noise(freq, density):
    """w + k/f through a voltage density (V^2/Hz)."""
    return tuple(fit_density(freq, density, (np.ones_like, lambda f: 1 / f)))


def fit_poles(freq, response, count):
    """Time constants of `count` real poles through a response's power, normalised at GAIN_FREQUENCY."""
    power = np.abs(response) ** 2
    power = power / np.interp(GAIN_FREQUENCY, freq, power)
    keep = (freq >= GAIN_FREQUENCY) & (power >= POLE_FLOOR)
    f, p = freq[keep], power[keep]
    if f.size < count + 2:
        raise ValueError("too few points to fit the poles")

    def residual(logs):
        shape = np.ones_like(f)
        for tau in np.exp(logs):
            shape = shape * model.pole(f, tau)
        return np.log(shape) - np.log(p)

    start = np.log([1 / (2 * np.pi * f[-1])] * count) + np.arange(count)
    fit = least_squares(residual, start)
    if not fit.success:
        raise ValueError(f"pole fit failed: {fit.message}")
    return tuple(sorted(float(tau) for tau in np.exp(fit.x)))


def fit_follower(freq, density):
    """White, 1/f and pole frequency of a density at OUTS."""
    keep = (freq >= FIT_BAND[0]) & (density > 0)
    f, s = freq[keep], density[keep]

    def residual(logs):
        white, flicker, corner = np.exp(logs)
        return np.log((white + flicker / f) / (1 + (f / corner) ** 2)) - np.log(s)

    white = float(np.median(s[(f > 1e5) & (f < 1e6)]))
    fit = least_squares(residual, np.log([white, white * 1e3, 1e8]))
    if not fit.success:
        raise ValueError(f"follower noise fit failed: {fit.message}")
    return tuple(float(value) for value in np.exp(fit.x))


def response(plot, node):
    return plot.scale.real, plot[f"v({node})"]


# PARAMETERS
def gain_parameters(values):
    """Cf of each range, the loop gains against level, Cc/C2 and the follower slope, from the parameter lines."""
    feedback, csa_loop = {}, {}
    for flag, range_name in RANGES.items():
        points = levels(values, "csa", flag)
        loops = [complex(parameter(values, "csa", flag, level_key(level), "loop_re"),
                         parameter(values, "csa", flag, level_key(level), "loop_im")) for level in points]
        feedback[range_name] = model.closed_loop(loops[0]) / parameter(values, "csa", flag, level_key(points[0]), "gain")
        csa_loop[range_name] = model.Table(points, loops)
    points = levels(values, "stage2")
    if 0.0 not in points:
        raise KeyError("the model bench gave no second-stage parameters at the reset level")
    loops = [complex(parameter(values, "stage2", level_key(level), "loop_re"),
                     parameter(values, "stage2", level_key(level), "loop_im")) for level in points]
    return {
        "feedback": feedback,
        "csa_loop": csa_loop,
        "stage2_ratio": parameter(values, "stage2", "0", "gain") / model.closed_loop(loops[points.index(0.0)]),
        "stage2_loop": model.Table(points, loops),
        "follower": model.Table(points, [parameter(values, "stage2", level_key(level), "follower") for level in points]),
    }


def channel(blocks, names, enc_figures, temperature):
    """The model's parameters from the block runs in `blocks` and the transistor run's operating point."""
    values = read_parameters((blocks / PARAMETERS).read_text())
    gain = gain_parameters(values)

    # TRANSFERS
    ac = read_raw(blocks / "model_ac.raw")[0]
    freq, vcsa = response(ac, "xchannel.vcsa")
    _, v2 = response(ac, "xchannel.v2")
    _, hs = response(ac, "xchannel.xhold.hs")
    stage2 = v2 / vcsa
    # CSA TRANSFER AND NOISE AT ITS OUTPUT, REFERRED TO IN, AT EACH DETECTOR CAPACITANCE
    taus, gains, csa_spectra = {}, {}, {}
    input_noise = {group: {} for group in model.CSA_GROUPS}
    for label, detector in DETECTORS.items():
        plot = ac if label == "2p" else read_raw(blocks / f"model_ac_{label}.raw")[0]
        f, transimpedance = response(plot, "xchannel.vcsa")
        charge_gain = np.abs(transimpedance) * 2 * np.pi * f
        gains[detector] = float(np.interp(GAIN_FREQUENCY, f, charge_gain))
        taus[detector] = fit_poles(f, charge_gain, 1)[0]
        csa_spectra[label] = group_spectra(read_raw(blocks / f"model_noise_vcsa_{label}.raw")[0], names)
        for group in model.CSA_GROUPS:
            input_noise[group][detector] = fit_current_noise(f, csa_spectra[label][group] / np.abs(transimpedance) ** 2)

    # NOISE OF THE SECOND STAGE AT ITS INPUT, AND OF THE FOLLOWERS AT OUTS
    stage2_spectra = group_spectra(read_raw(blocks / "model_noise_v2.raw")[0], names)
    stage2_noise = fit_voltage_noise(freq, stage2_spectra["stage2"] / np.abs(stage2) ** 2)
    # Bias noise reaches V2 through the CSA tail and through the second stage's own bias line. The
    # first is in the CSA's input noise, so what V2 shows beyond it is the second stage's route.
    csa_route = csa_spectra["2p"]["bias"]
    bias_noise = fit_voltage_noise(freq, np.maximum(stage2_spectra["bias"] / np.abs(stage2) ** 2 - csa_route, 0))
    outs_spectra = group_spectra(read_raw(blocks / "model_noise_outs.raw")[0], names)
    # the signal half alone: the reset half's follower is holding and does not reach OUTS
    follower_noise = fit_follower(freq, outs_spectra["followers"])
    # the follower sources mirror the hold's bias line, which reaches OUTS directly
    hold_bias = np.maximum(outs_spectra["bias"] - stage2_spectra["bias"] * np.abs(hs / v2) ** 2, 0)
    hold_bias_noise = fit_follower(freq, hold_bias)

    held = {node: parameter(values, "held", source, "gain") for node, source in HELD_SOURCES.items()}
    return model.Channel(
        kelvin=temperature,
        **gain,
        csa_tau=model.Table(list(taus), list(taus.values())),
        csa_gain=model.Table(list(gains), list(gains.values())),
        stage2_taus=fit_poles(freq, stage2, 2),
        hold_tau=fit_poles(freq, hs / v2, 1)[0],
        hold_capacitance=parameter(values, "hold", "capacitance"),
        input_noise=input_noise,
        stage2_noise=stage2_noise,
        stage2_bias_noise=bias_noise,
        follower_noise=follower_noise,
        hold_bias_noise=hold_bias_noise,
        path_resistance={node: enc_figures[f"path_{node}_gohm"] * 1e9 for node in model.HELD_NODES},
        held_gain=held,
        output_gain=held["in"],
    )


def saved(parameters):
    """The parameters as JSON, for the model's records outside CI."""
    def plain(value):
        if isinstance(value, model.Table):
            values = value.values
            return {"levels": value.levels.tolist(),
                    "values": [[v.real, v.imag] for v in values] if np.iscomplexobj(values) else values.tolist()}
        if isinstance(value, model.Noise):
            return vars(value)
        if isinstance(value, dict):
            return {str(key): plain(item) for key, item in value.items()}
        if isinstance(value, tuple):
            return list(value)
        return value
    return json.dumps({name: plain(value) for name, value in vars(parameters).items()}, indent=1)


def main():
    folder, header, netlist = (enc_bench.setting(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))

    # BLOCK RUNS, THEN THE TRANSISTOR ESTIMATE
    blocks = folder / "blocks"
    blocks.mkdir(exist_ok=True)
    try:
        (blocks / "model.sp").write_text(enc_bench.deck(header, netlist, DECK))
    except KeyError as error:
        sys.exit(f"model bench: {error.args[0]}")
    enc_bench.simulate(blocks, "model.sp", RESULTS)
    names, _ = enc_bench.run(folder / "enc", header, netlist)
    transistor, failures = enc.figures(folder / "enc", names)
    if failures:
        sys.exit("transistor estimate: " + "; ".join(failures))

    try:
        parameters = channel(blocks, names, transistor, kelvin(header))
    except (KeyError, ValueError) as error:
        sys.exit(f"model bench: {error.args[0]}")
    (folder / "model_parameters.json").write_text(saved(parameters))

    # GAIN AND NONLINEARITY
    for range_name in ("high", "low"):
        gain, error, inl = model.gain_figures(parameters, range_name)
        emit(f"cf_{range_name}_ff", parameters.feedback[range_name] * 1e15)
        emit(f"gain_{range_name}_mv_fc", gain * 1e-12)
        emit(f"gain_error_{range_name}_pct", error)
        emit(f"inl_{range_name}_pct", inl)
    emit("stage2_ratio", parameters.stage2_ratio)
    emit("follower_gain", float(parameters.follower.at(0.0)))
    emit("csa_tau_ns", float(parameters.csa_tau.at(2e-12)) * 1e9)
    emit("stage2_tau_ns", parameters.stage2_taus[1] * 1e9)
    emit("stage2_filter_tau_ns", parameters.stage2_taus[0] * 1e9)
    emit("hold_tau_ns", parameters.hold_tau * 1e9)
    emit("hold_capacitance_pf", parameters.hold_capacitance * 1e12)

    # NOISE
    terms = model.enc_terms(parameters)
    for name, value in terms.items():
        emit(f"enc_{name}_e", value)
    estimate = model.enc(parameters)
    emit("enc_e", estimate)
    emit("enc_5pf_e", model.enc(parameters, 5e-12))
    emit("transistor_enc_e", transistor["enc_e"])
    emit("transistor_enc_5pf_e", transistor["enc_5pf_e"])
    emit("enc_agreement_pct", abs(estimate / transistor["enc_e"] - 1) * 100)


if __name__ == "__main__":
    main()
