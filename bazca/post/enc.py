"""ENC after CDS at the output pin, at V2 and at the hold node, and the share of each noise group."""

import sys
from pathlib import Path

import numpy as np

from bazca import devices
from bazca.constants import ROOT, TS
from bazca.measure import ELECTRON, band_power, sampled_noise_v2
from bazca.post.common import emit, run_folder
from bazca.rawfile import read_raw

GAIN_FREQUENCY = 1e4             # the charge gain is flat here, far from every pole
SHARE_LIMIT_PCT = 1.0
LEVEL_LIMIT_V = 0.05
DENSITY_TOLERANCE = 0.05         # of the leakage and rppd noise checks
SUM_TOLERANCE = 0.01             # device sum against the total spectrum


def device_key(vector):
    """Instance path of the device of a noise vector, without its element letter.

    onoise_n.xchannel.xcsa.xmp1.nsg13_lv_pmos gives xchannel.xcsa.xmp1.nsg13_lv_pmos, onoise_rleak gives rleak.
    """
    name = vector[len("onoise_"):]
    return name.split(".", 1)[1] if "." in name else name


def device_vectors(plot):
    """Total noise vector of each device; a device's components carry its name and a suffix."""
    names = [name for name in plot.names if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names if not any(name.startswith(other + "_") for other in names if other != name)]
    if not totals:
        raise KeyError(f"no device noise vectors in {plot.name}")
    return totals


def matches(key, member):
    """Whether a device key falls under a table entry (channel paths have a dot, bench names none)."""
    if member == "*":
        return not key.startswith("xchannel.")
    if "." not in member:
        return key == member or key.startswith(member + ".")
    path = "xchannel." + member
    if member.endswith(".*"):
        return key.startswith(path[:-1])
    return key == path or key.startswith(path + ".")


def assign_groups(keys):
    """Group of every device key; every named member must match a device."""
    named = {group: [m for m in members if "*" not in m] for group, members in devices.NOISE_GROUPS.items()}
    wild = {group: [m for m in members if "*" in m] for group, members in devices.NOISE_GROUPS.items()}
    for group, members in named.items():
        for member in members:
            if not any(matches(key, member) for key in keys):
                raise KeyError(f"noise group {group}: no noise vector for {member}")
    groups = {}
    for key in keys:
        group = next((g for g, members in named.items() if any(matches(key, m) for m in members)), None)
        if group is None:
            # the longest wildcard that fits, so xcsa.* wins over *
            fits = [(len(m), g) for g, members in wild.items() for m in members if matches(key, m)]
            if not fits:
                raise KeyError(f"noise vector of {key} belongs to no group")
            group = max(fits)[1]
        groups[key] = group
    return groups


def group_sums(values):
    """Sum of the values (powers or spectra) of each noise group's devices: {group: sum}."""
    owners = assign_groups(list(values))
    return {group: sum((values[key] for key, owner in owners.items() if owner == group), 0.0)
            for group in devices.NOISE_GROUPS}


def is_signal_half(key):
    return any(matches(key, member) for member in devices.SIGNAL_HALF)


def weighted_powers(plot):
    """CDS-weighted noise power of every device at the node of the plot: {key: volts squared}."""
    freq = plot.scale.real
    powers = {}
    unweighted = 0.0
    for vector in device_vectors(plot):
        key = device_key(vector)
        density = plot.vectors[vector].real
        powers[key] = sampled_noise_v2(freq, density, TS, is_signal_half(key))
        unweighted += band_power(freq, density)
    total = band_power(freq, plot["onoise_spectrum"].real)
    if abs(unweighted / total - 1) > SUM_TOLERANCE:
        raise ValueError(f"device noise sums to {unweighted / total:.4f} of the total in {plot.name}")
    return powers


def credited(powers, names):
    """Powers with every extracted device's share moved to the schematic device that it is a finger of.

    `names` gives the simulated instances of each schematic device, as paths below the channel
    ({xcsa.xmp1: [xcsa.x8, ...]}); keys of other devices are kept.
    """
    owners = {f"xchannel.{finger}.": f"xchannel.{name}." for name, fingers in names.items() for finger in fingers}
    result = {}
    for key, power in powers.items():
        prefix = ".".join(key.split(".")[:3]) + "."
        if prefix in owners:
            key = owners[prefix] + key[len(prefix):]
        result[key] = result.get(key, 0.0) + power
    return result


def gain_v_per_electron(folder, name, node):
    """Volts per electron collected at IN, from the transfer of an AC current."""
    plot = read_raw(folder / name)[0]
    freq = plot.scale.real
    transimpedance = np.abs(plot[f"v({node})"])
    return np.interp(GAIN_FREQUENCY, freq, transimpedance * 2 * np.pi * freq) * ELECTRON


def enc_e(folder, name, gain):
    powers = weighted_powers(read_raw(folder / name)[0])
    return np.sqrt(sum(powers.values())) / gain, powers


def operating_point(folder, figures, failures):
    levels = read_raw(folder / "enc_levels.raw")[0]
    for node in ("vcsa", "v2"):
        error = float(levels[f"op_{node}"].real[0] - levels[f"level_{node}"].real[0])
        if abs(error) > LEVEL_LIMIT_V:
            failures.append(f"{node} sits {error * 1e3:.1f} mV from its reset level in the noise operating point")

    for path, members in devices.HELD_PATHS.items():
        conductance = sum(float(levels[devices.probe_vector("gds", member)].real[0]) for member in members)
        figures[f"path_{path}_gohm"] = 1e-9 / conductance
    for gate, member in devices.GATES.items():
        figures[f"gate_{gate}_pa"] = float(levels[devices.probe_vector("ige", member)].real[0]) * 1e12


def density_checks(folder, failures):
    checks = read_raw(folder / "enc_checks.raw")[0]
    for name in ("leak_noise_ratio", "rppd_noise_ratio"):
        ratio = float(checks[name].real[0])
        if abs(ratio - 1.0) > DENSITY_TOLERANCE:
            failures.append(f"{name} is {ratio:.3f}, so a noise source does not make its density")


def figures(folder, names):
    """Figures of the enc deck's run in `folder` and the failed checks; `names` as for credited."""
    devices.check(Path(ROOT))
    result, failures = {}, []
    operating_point(folder, result, failures)
    density_checks(folder, failures)

    # OUTPUT PIN
    gain = gain_v_per_electron(folder, "enc_gain.raw", "outs")
    enc, powers = enc_e(folder, "enc_noise.raw", gain)
    powers = credited(powers, names)
    total = sum(powers.values())

    # HELD-NODE PATHS
    for path, members in devices.HELD_PATHS.items():
        share = sum(power for key, power in powers.items() if any(matches(key, m) for m in members)) / total * 100
        result[f"share_{path}_pct"] = share
        if share > SHARE_LIMIT_PCT:
            failures.append(f"the {path} path carries {share:.2f}% of the output noise")

    # GROUPS
    for group, power in group_sums(powers).items():
        result[f"share_{group}_pct"] = power / total * 100
        result[f"enc_{group}_e"] = np.sqrt(power) / gain

    # TOTALS
    result["gain_uv_per_e"] = gain * 1e6
    result["enc_e"] = enc
    result["enc_v2_e"] = enc_e(folder, "enc_noise_v2.raw", gain_v_per_electron(folder, "enc_gain.raw", "xchannel.v2"))[0]
    hold = gain_v_per_electron(folder, "enc_gain.raw", "xchannel.xhold.hs")
    result["enc_hs_e"] = enc_e(folder, "enc_noise_hs.raw", hold)[0]
    result["enc_5pf_e"] = enc_e(folder, "enc_noise_5pf.raw", gain_v_per_electron(folder, "enc_gain_5pf.raw", "outs"))[0]
    return result, failures


def main(names):
    """Figures of the run in $SIGNOFF_DIR; `names` as for credited."""
    result, failures = figures(run_folder(), names)

    # A failed check voids the run only after every figure is printed, so the log shows what it rests on.
    for name, value in result.items():
        emit(name, value)
    if failures:
        sys.exit("; ".join(failures))
