"""ENC after CDS at 2 pF and 5 pF, and the noise shares of the held-node paths."""

import sys

import numpy as np

from bazca.measure import ELECTRON, cds_noise_v2, enc_cds
from bazca.post.common import emit, run_folder
from bazca.rawfile import read_raw

TS = 1.22e-6                     # reset sample to signal sample
GAIN_FREQUENCY = 1e4             # the charge gain is flat here, far from every pole
SHARE_LIMIT_PCT = 1.0
LEVEL_LIMIT_V = 0.05
DENSITY_TOLERANCE = 0.05         # of the leakage and rppd noise checks

# Off switches that form the DC path of each held node
PATHS = {
    "in": ("xcsa.xsrst", "xcsa.xsrange", "xcsa.xsrr"),
    "ref": ("xcsa.xsref",),
    "compx": ("xcsa.xscr", "xcsa.xscs"),
    "x": ("xst2.xsr", "xst2.xsrp"),
    "vr": ("xst2.xsv", "xst2.xsvp"),
}
OTHERS = {
    "leak": ("rleak",),
    "input_pair": ("xcsa.xmp1", "xcsa.xmp2"),
    "sinks": ("xcsa.xmn1", "xcsa.xmn2"),
}


def noise_plot(name):
    plot = read_raw(run_folder() / name)[0]
    return plot.scale.real, plot["onoise_spectrum"].real


def gain_v_per_electron(name):
    """Output volts per electron collected at IN, from the transfer of an AC current."""
    plot = read_raw(run_folder() / name)[0]
    freq = plot.scale.real
    transimpedance = np.abs(plot["v(v2)"])
    volts_per_coulomb = np.interp(GAIN_FREQUENCY, freq, transimpedance * 2 * np.pi * freq)
    return volts_per_coulomb * ELECTRON


def group_density(plot, devices):
    """Density of the summed noise power of the named devices."""
    power = np.zeros(len(plot.scale))
    for device in devices:
        names = [name for name in plot.names if name == f"onoise_{device}" or name.startswith(f"onoise_n.{device}.")]
        if not names:
            raise KeyError(f"no noise vector for {device} in {plot.name}")
        for name in names:
            power += plot.vectors[name].real ** 2
    return np.sqrt(power)


def main():
    failures = []

    levels = read_raw(run_folder() / "enc_levels.raw")[0]
    for node in ("vcsa", "v2"):
        error = float(levels[f"op_{node}"].real[0] - levels[f"level_{node}"].real[0])
        if abs(error) > LEVEL_LIMIT_V:
            failures.append(f"{node} sits {error * 1e3:.1f} mV from its reset level in the noise operating point")

    checks = read_raw(run_folder() / "enc_checks.raw")[0]
    for name in ("leak_noise_ratio", "rppd_noise_ratio"):
        ratio = float(checks[name].real[0])
        if abs(ratio - 1.0) > DENSITY_TOLERANCE:
            failures.append(f"{name} is {ratio:.3f}, so a noise source does not make its density")

    plot = read_raw(run_folder() / "enc_noise.raw")[0]
    freq = plot.scale.real
    total = cds_noise_v2(freq, plot["onoise_spectrum"].real, TS)
    for group, devices in {**PATHS, **OTHERS}.items():
        share = cds_noise_v2(freq, group_density(plot, devices), TS) / total * 100.0
        emit(f"share_{group}_pct", share)
        if group in PATHS and share > SHARE_LIMIT_PCT:
            failures.append(f"the {group} path carries {share:.2f}% of the output noise")

    if failures:
        sys.exit("; ".join(failures))

    gain = gain_v_per_electron("enc_gain.raw")
    emit("gain_uv_per_e", gain * 1e6)
    emit("enc_e", enc_cds(*noise_plot("enc_noise.raw"), gain, TS))
    emit("enc_5pf_e", enc_cds(*noise_plot("enc_noise_5pf.raw"), gain_v_per_electron("enc_gain_5pf.raw"), TS))


if __name__ == "__main__":
    main()
