"""Channel model: conversion gain, nonlinearity, kTC residue and noise after CDS, from block parameters."""

import json
from dataclasses import dataclass

import numpy as np

from bazca.constants import FULL_SCALE, NOMINAL_GAIN, TS
from bazca.measure import ELECTRON, band_power, cds_noise_v2, fit_gain, inl_pct

BOLTZMANN = 1.380649e-23
LEAKAGE = 0.1e-12                                   # detector leakage, amperes
FREQUENCIES = np.logspace(1, 9, 641)                # the band of the transistor estimate, 10 Hz to 1 GHz
TRANSFER_STEPS = 4000                               # integration steps over a transfer
CSA_GROUPS = ("input_pair", "sinks", "top_mirror", "csa_other", "bias")
HELD_NODES = ("in", "ref", "lowcap", "compx", "vr")


@dataclass
class Table:
    """A quantity against the output level of its block (volts from the reset level)."""

    levels: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        self.levels = np.asarray(self.levels, dtype=float)
        self.values = np.asarray(self.values)
        if self.levels.size < 2 or self.levels.size != self.values.size:
            raise ValueError("a table needs two or more levels, each with a value")
        order = np.argsort(self.levels)
        self.levels, self.values = self.levels[order], self.values[order]

    def at(self, level):
        """Linear interpolation; beyond the ends the end value holds."""
        if np.iscomplexobj(self.values):
            return (np.interp(level, self.levels, self.values.real)
                    + 1j * np.interp(level, self.levels, self.values.imag))
        return np.interp(level, self.levels, self.values)


@dataclass
class Noise:
    """Current noise at IN of one group, a + b f + c f^2 in A^2/Hz: parallel white, series 1/f, series white."""

    parallel: float
    flicker: float
    white: float


@dataclass
class Channel:
    """Parameters of the channel at one corner, each from a block simulation at that corner."""

    kelvin: float
    feedback: dict                  # Cf of each range, farads
    csa_loop: dict                  # loop gain of the CSA against its output level, a Table for each range
    stage2_ratio: float             # Cc/C2
    stage2_loop: Table              # loop gain of the second stage against the V2 level
    follower: Table                 # small-signal slope from V2 to OUTS against the V2 level
    csa_tau: Table                  # closed-loop time constant of the CSA against detector capacitance
    csa_gain: Table                 # charge gain at the CSA output, V/C, against detector capacitance
    stage2_taus: tuple              # the two poles of the second stage and its output filter, seconds
    hold_tau: float                 # tracking pole of the hold switch, seconds
    hold_capacitance: float
    input_noise: dict               # {group: {detector capacitance: Noise}}
    stage2_noise: tuple             # white (V^2/Hz) and 1/f (V^2) density at the second-stage input
    stage2_bias_noise: tuple        # the same, of the bias lines through the second stage
    follower_noise: tuple           # white, 1/f and pole frequency of one follower's density at OUTS
    hold_bias_noise: tuple          # the same, of the bias line of the follower sources
    path_resistance: dict           # DC path of each held node, ohms
    held_gain: dict                 # volts at OUTS for each coulomb on a held node
    output_gain: float              # volts at OUTS for each coulomb at IN, 2 pF


# GAIN
def closed_loop(loop):
    """Share of the ideal closed-loop gain that a finite loop gain leaves, |T / (1 + T)|."""
    return float(abs(loop / (1 + loop)))


def csa_gain(feedback, loop):
    """CSA output per coulomb at IN: 1/Cf times the loop-gain error."""
    return closed_loop(loop) / feedback


def stage2_gain(ratio, loop):
    """Second-stage gain: Cc/C2 times its loop-gain error."""
    return ratio * closed_loop(loop)


def transfer(channel, range_name, charges):
    """OUTR - OUTS for each charge, from the small-signal gain of each block at the level it has reached.

    The CSA output rises from its reset level, V2 falls from its own, and OUTS follows V2 down while
    OUTR stays at the reset level, so each step of charge adds the product of the three gains.
    """
    charges = np.asarray(charges, dtype=float)
    grid = np.linspace(0.0, max(charges.max(), 0.0), TRANSFER_STEPS + 1)
    output = np.zeros_like(grid)
    csa_level = stage2_level = 0.0
    for index in range(1, grid.size):
        step = grid[index] - grid[index - 1]
        # midpoint: gains taken half a step ahead
        gain1 = csa_gain(channel.feedback[range_name], channel.csa_loop[range_name].at(csa_level))
        gain2 = stage2_gain(channel.stage2_ratio, channel.stage2_loop.at(stage2_level))
        half1 = csa_level + 0.5 * gain1 * step
        half2 = stage2_level - 0.5 * gain2 * gain1 * step
        gain1 = csa_gain(channel.feedback[range_name], channel.csa_loop[range_name].at(half1))
        gain2 = stage2_gain(channel.stage2_ratio, channel.stage2_loop.at(half2))
        slope = float(channel.follower.at(half2))
        csa_level += gain1 * step
        stage2_level -= gain2 * gain1 * step
        output[index] = output[index - 1] + slope * gain2 * gain1 * step
    return np.interp(charges, grid, output)


def gain_figures(channel, range_name, points=1000):
    """Fitted gain (V/C), its error against nominal (%) and INL (% of full scale) over 0 to full scale."""
    charges = np.linspace(0.0, FULL_SCALE[range_name], points)
    output = transfer(channel, range_name, charges)
    gain, _ = fit_gain(charges, output)
    error = (gain / NOMINAL_GAIN[range_name] - 1) * 100
    return gain, error, inl_pct(charges, output, FULL_SCALE[range_name])


# KTC RESIDUE
def kt_over_c(capacitance, kelvin):
    """Noise power that a capacitor holds after its switch opens, volts squared."""
    return BOLTZMANN * kelvin / capacitance


def one_pole_after_cds(density, tau, ts=TS):
    """Power of the difference of two samples ts apart, of a white density (one-sided) through one pole.

    The CDS weight 4 sin^2(pi f ts) over 1 + (2 pi f tau)^2 integrates to (1 - exp(-ts/tau)) / (2 tau).
    With the density 4kTR of a resistor and tau = RC this is 2kT/C (1 - exp(-ts/RC)).
    """
    return density * (1 - np.exp(-ts / tau)) / (2 * tau)


def held_charge_residue(resistance, kelvin, ts=TS):
    """Charge variance that the off path of a held node puts on it between the two samples.

    The path's white current noise 4kT/R, integrated over ts, gives 2kT ts/R. This holds while
    the path's time constant is far longer than ts; paths of 10 Gohm and more on picofarads give
    milliseconds.
    """
    return 2 * BOLTZMANN * kelvin * ts / resistance


def hold_ktc(channel):
    """kTC of the two hold capacitors at OUTR - OUTS, volts squared; CDS does not touch it."""
    slope = float(channel.follower.at(0.0))
    return 2 * kt_over_c(channel.hold_capacitance, channel.kelvin) * slope ** 2


# NOISE
def pole(freq, tau):
    """Power transfer of one real pole."""
    return 1 / (1 + (2 * np.pi * freq * tau) ** 2)


def input_charge_density(freq, noise):
    """Charge noise density at IN, C^2/Hz, of a group's current noise a + b f + c f^2."""
    current = noise.parallel + noise.flicker * freq + noise.white * freq ** 2
    return current / (2 * np.pi * freq) ** 2


def after_cds(freq, power, ts=TS):
    """CDS-weighted integral of a power density on a rising grid."""
    return cds_noise_v2(freq, np.sqrt(power), ts)


def interpolated_noise(points, detector):
    """A group's noise at any detector capacitance, each coefficient quadratic through the simulated ones.

    Series noise goes as the square of the total input capacitance, so three capacitances fix it.
    """
    capacitances = np.array(sorted(points))
    if capacitances.size != 3:
        raise ValueError("a group's noise needs three detector capacitances")
    values = {}
    for name in ("parallel", "flicker", "white"):
        coefficients = [getattr(points[c], name) for c in capacitances]
        values[name] = max(float(np.polyval(np.polyfit(capacitances, coefficients, 2), detector)), 0.0)
    return Noise(**values)


def stage2_shape(channel, freq):
    first, second = channel.stage2_taus
    return pole(freq, first) * pole(freq, second)


def enc_terms(channel, detector=2e-12, ts=TS):
    """Each noise term of the channel in electrons rms after CDS."""
    freq = FREQUENCIES
    hold = pole(freq, channel.hold_tau)
    terms = {}

    # SOURCES AT THE CSA INPUT
    tau = float(channel.csa_tau.at(detector))
    shape = pole(freq, tau) * stage2_shape(channel, freq) * hold
    for group in CSA_GROUPS:
        noise = interpolated_noise(channel.input_noise[group], detector)
        terms[group] = np.sqrt(after_cds(freq, input_charge_density(freq, noise) * shape, ts)) / ELECTRON
    leakage = Noise(parallel=2 * ELECTRON * LEAKAGE, flicker=0.0, white=0.0)
    terms["leakage"] = np.sqrt(after_cds(freq, input_charge_density(freq, leakage) * shape, ts)) / ELECTRON

    # SECOND STAGE, REFERRED TO IN THROUGH THE CSA GAIN
    csa = float(channel.csa_gain.at(detector))
    for name, (white, flicker) in (("stage2", channel.stage2_noise), ("bias_stage2", channel.stage2_bias_noise)):
        density = (white + flicker / freq) / csa ** 2 * stage2_shape(channel, freq) * hold
        terms[name] = np.sqrt(after_cds(freq, density, ts)) / ELECTRON

    # HOLD AND FOLLOWERS, AFTER THE SAMPLES
    # Each half has its own, so the signal half's share counts twice with no CDS weight.
    gain = channel.output_gain * csa / float(channel.csa_gain.at(2e-12))
    terms["hold_ktc"] = np.sqrt(hold_ktc(channel)) / gain / ELECTRON
    white, flicker, corner = channel.follower_noise
    follower = (white + flicker / freq) / (1 + (freq / corner) ** 2)
    terms["followers"] = np.sqrt(2 * band_power(freq, np.sqrt(follower))) / gain / ELECTRON
    # The bias line feeds both follower sources, so its noise is common to the two samples.
    white, flicker, corner = channel.hold_bias_noise
    density = (white + flicker / freq) / (1 + (freq / corner) ** 2)
    terms["bias_hold"] = np.sqrt(after_cds(freq, density, ts)) / gain / ELECTRON

    # HELD NODES
    for node in HELD_NODES:
        charge = held_charge_residue(channel.path_resistance[node], channel.kelvin, ts)
        terms[f"residue_{node}"] = np.sqrt(charge) * channel.held_gain[node] / channel.output_gain / ELECTRON
    return terms


def enc(channel, detector=2e-12, ts=TS):
    """Model ENC in electrons rms: every term in quadrature."""
    return float(np.sqrt(sum(value ** 2 for value in enc_terms(channel, detector, ts).values())))


def worst_corner(results, sense="max"):
    """Corner and value of the worst of {corner: value}, the same in any order of the corners."""
    if not results:
        raise ValueError("no corner results")
    ranked = sorted(results.items())
    values = np.array([value for _, value in ranked], dtype=float)
    if sense == "max":
        index = int(np.argmax(values))
    elif sense == "min":
        index = int(np.argmin(values))
    elif sense == "abs":
        index = int(np.argmax(np.abs(values)))
    else:
        raise ValueError(f"unknown sense {sense!r}")
    return ranked[index]


# PARAMETERS ON FILE
def loaded(text):
    """A Channel from the JSON that the model bench writes (model_parameters.json); fails on a missing key."""
    data = json.loads(text)

    def table(entry):
        values = entry["values"]
        if values and isinstance(values[0], list):
            values = [complex(*value) for value in values]
        return Table(entry["levels"], values)

    def keyed(entry):
        return {float(key): value for key, value in entry.items()}

    try:
        return Channel(
            kelvin=data["kelvin"],
            feedback=data["feedback"],
            csa_loop={name: table(entry) for name, entry in data["csa_loop"].items()},
            stage2_ratio=data["stage2_ratio"],
            stage2_loop=table(data["stage2_loop"]),
            follower=table(data["follower"]),
            csa_tau=table(data["csa_tau"]),
            csa_gain=table(data["csa_gain"]),
            stage2_taus=tuple(data["stage2_taus"]),
            hold_tau=data["hold_tau"],
            hold_capacitance=data["hold_capacitance"],
            input_noise={group: {capacitance: Noise(**noise) for capacitance, noise in keyed(points).items()}
                         for group, points in data["input_noise"].items()},
            stage2_noise=tuple(data["stage2_noise"]),
            stage2_bias_noise=tuple(data["stage2_bias_noise"]),
            follower_noise=tuple(data["follower_noise"]),
            hold_bias_noise=tuple(data["hold_bias_noise"]),
            path_resistance=data["path_resistance"],
            held_gain=data["held_gain"],
            output_gain=data["output_gain"],
        )
    except KeyError as error:
        raise KeyError(f"model parameters lack {error.args[0]!r}") from None
