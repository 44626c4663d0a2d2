"""Draws the datasheet's transfer, noise and waveform plots from the run folders of signoff run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bazca import devices
from bazca.constants import FULL_SCALE, NOMINAL_GAIN, TS, corners
from bazca.enc_bench import name_map
from bazca.measure import cds_weight, fit_gain
from bazca.post import enc
from bazca.post.common import PATTERNS, read_outputs, schedule
from bazca.rawfile import RawFileError, read_raw

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
NOISE_CORNERS = ("tt", "ff_hot")
RANGES = ("high", "low")
SIZE = (6, 4)                    # inches
DPI = 100
LOG_TOLERANCE = 0.01             # group ENC against the figures the enc bench printed
POINTS_PER_PERIOD = 32           # of the CDS weight inside each plotted band
ZOOM_EVENT = 10                  # first of the two periods drawn with their phases
PHASES = {"RST": "vrst", "RST2": "vrst2", "SHR": "vshr", "SHS": "vshs", "charge": "idet"}   # trace and source
FIGURE = re.compile(r"^([a-z_]\w*) = (\S+)$", re.I)
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class RunError(Exception):
    """A run folder that lacks a file or disagrees with its own log."""


# RUN FILES
def needed(runs):
    """Every file the plots are drawn from."""
    files = []
    for range_name in RANGES:
        files.append(PATTERNS / f"transfer_{range_name}.csv")
        for corner in CORNERS:
            folder = runs / f"transfer_{range_name}" / corner
            files += [folder / f"transfer_{range_name}.raw", folder / "cells.spice"]
    for corner in NOISE_CORNERS:
        folder = runs / "enc" / corner
        files += [folder / name for name in ("enc_noise.raw", "enc_gain.raw", "cells.spice", "command.log")]
    folder = runs / "events" / "tt"
    files += [PATTERNS / "events_high.csv"] + [folder / name for name in ("events.raw", "run.sp", "cells.spice")]
    return files


def check_files(runs):
    if not runs.is_dir():
        raise RunError(f"no run folder {runs}; signoff run signoff/bazca.toml leaves one")
    missing = [str(path) for path in needed(runs) if not path.is_file()]
    if missing:
        raise RunError("missing run files (signoff run signoff/bazca.toml leaves them):\n  " + "\n  ".join(missing))


def netlist_kind(cells):
    """How the cells of a run were simulated, from the comment signoff writes above each subcircuit."""
    lines = cells.read_text().splitlines()
    extracted, schematic = [], []
    for previous, line in zip(lines, lines[1:]):
        if line.lower().startswith(".subckt"):
            name = line.split()[1].replace("_", " ")
            (extracted if "extracted" in previous.lower() else schematic).append(name)
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted layout"
    return f"{' and '.join(extracted)} extracted, other cells schematic"


def first_plot(path):
    try:
        return read_raw(path)[0]
    except RawFileError as error:
        message = str(error)
        raise RunError(message if str(path) in message else f"{path}: {message}") from error


def corner_label(name):
    corner = corners()[name]
    return f"{name} ({corner['vdd']:g} V, {corner['temp']:g} C)"


def log_figures(path):
    """The name = value lines of a bench log."""
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def spice_number(text):
    match = SPICE_NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def level(text):
    """A PWL level; the supply parameter stands for a logic high."""
    text = text.strip("{}")
    return 1.0 if text.lower() == "vdd" else spice_number(text)


def pwl_sources(deck, elements):
    """Corners of the named PWL sources of a deck, each scaled to a peak of 1: {element: (times, levels)}."""
    lines = []
    for line in deck.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    sources = {}
    for line in lines:
        words = line.split(None, 1)
        if not words or "pwl(" not in line.lower():
            continue
        element = words[0].lower()
        if element not in elements:
            continue
        body = line[line.lower().index("pwl(") + 4:line.rindex(")")].split()
        times = np.array([spice_number(value) for value in body[0::2]])
        levels = np.array([level(value) for value in body[1::2]])
        if times.size < 2 or times.size != levels.size:
            raise RunError(f"{deck}: PWL of {words[0]} has no corners")
        peak = np.max(np.abs(levels))
        sources[element] = (times, levels / peak if peak else levels)
    missing = [element for element in elements if element not in sources]
    if missing:
        raise RunError(f"{deck}: no PWL source for {', '.join(missing)}")
    return sources


# TRANSFER
def transfer(runs, range_name):
    """Charge, output, residual in % FS and gain of each corner."""
    rows = schedule(f"transfer_{range_name}")
    events = np.array([row["kind"] == "event" for row in rows])
    charge = np.array([row["charge"] for row in rows])[events]
    order = np.argsort(charge)
    curves = {}
    for corner in CORNERS:
        plot = first_plot(runs / f"transfer_{range_name}" / corner / f"transfer_{range_name}.raw")
        output = read_outputs(plot, rows)[2][events]
        gain, offset = fit_gain(charge, output)
        residual = (output - (gain * charge + offset)) / (gain * FULL_SCALE[range_name]) * 100
        curves[corner] = (charge[order] * 1e15, output[order] * 1e3, residual[order], gain * 1e-12)
    return curves


def draw_transfer(range_name, curves, source, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    for corner, (charge, output, residual, gain) in curves.items():
        inl = np.max(np.abs(residual))
        upper.plot(charge, output, ".-", lw=0.8, markersize=4,
                   label=f"{corner_label(corner)}: {gain:.4g} mV/fC, INL {inl:.2g} % FS")
        lower.plot(charge, residual, ".-", lw=0.8, markersize=4)
    full = FULL_SCALE[range_name] * 1e15
    upper.set_ylabel("OUTR - OUTS (mV)", fontsize=8)
    upper.legend(fontsize=7, loc="upper left")
    lower.axhline(0, color="k", lw=0.5)
    lower.set_ylabel("residual (% FS)", fontsize=8)
    lower.set_xlabel("charge (fC)", fontsize=8)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=7)
    heading = (f"Transfer of the {NOMINAL_GAIN[range_name] * 1e-12:g} mV/fC range ({full:g} fC full scale) "
               f"and its residual from the fitted line")
    save(figure, path, heading, source)


# NOISE
def bands(freq):
    """Bands around each .noise frequency, and a linear grid inside each that resolves the CDS weight.

    Returns the band widths, the grid, and for each grid step its left point and its band.
    """
    edges = np.concatenate(([freq[0]], np.sqrt(freq[1:] * freq[:-1]), [freq[-1]]))
    grids, left, band = [], [], []
    start = 0
    for index, (low, high) in enumerate(zip(edges[:-1], edges[1:])):
        count = max(16, int(np.ceil((high - low) * TS * POINTS_PER_PERIOD))) + 1
        grids.append(np.linspace(low, high, count))
        left.append(np.arange(start, start + count - 1))
        band.append(np.full(count - 1, index))
        start += count
    return np.diff(edges), np.concatenate(grids), np.concatenate(left), np.concatenate(band)


def band_powers(plot):
    """CDS-weighted noise power in every band, for every device of the plot: {key: volts squared}.

    Each density is interpolated in log-log inside its band, so the bands add up to what
    enc.weighted_powers integrates, and a band above 1/Ts shows the mean of the weight.
    """
    freq = plot.scale.real
    widths, grid, left, band = bands(freq)
    weight = cds_weight(grid, TS)
    step = np.diff(grid)[left]
    result = {}
    for vector in enc.device_vectors(plot):
        key = enc.device_key(vector)
        log_power = np.log(np.maximum(plot.vectors[vector].real ** 2, 1e-300))
        power = np.exp(np.interp(np.log(grid), np.log(freq), log_power))
        weighted = power * (2.0 if enc.is_signal_half(key) else weight)
        result[key] = np.bincount(band, 0.5 * (weighted[left] + weighted[left + 1]) * step, minlength=freq.size)
    return widths, result


def noise(folder):
    """Input-referred weighted density (e-^2/Hz) and ENC of every group, checked against the bench's log."""
    plot = first_plot(folder / "enc_noise.raw")
    try:
        names = name_map(folder / "cells.spice")
    except KeyError as error:
        raise RunError(f"{folder / 'cells.spice'}: {error.args[0]}") from error
    try:
        gain = enc.gain_v_per_electron(folder, "enc_gain.raw", "outs")
    except RawFileError as error:
        raise RunError(f"{folder / 'enc_gain.raw'}: {error}") from error
    powers = enc.group_sums(enc.credited(enc.weighted_powers(plot), names))
    widths, banded = band_powers(plot)
    banded = enc.group_sums(enc.credited(banded, names))
    groups = {group: (powers[group], banded[group]) for group in devices.NOISE_GROUPS}
    total = sum(power for power, _ in groups.values())

    # The plot must show what the enc row signed off, so every figure is compared with the log.
    logged = log_figures(folder / "command.log")
    ours = {f"enc_{group}_e": np.sqrt(power) / gain for group, (power, _) in groups.items()}
    ours["enc_e"] = np.sqrt(total) / gain
    ours["gain_uv_per_e"] = gain * 1e6
    failures = []
    for name, value in ours.items():
        if name not in logged:
            failures.append(f"{name} is not in the log")
        elif abs(value / logged[name] - 1) > LOG_TOLERANCE:
            failures.append(f"{name} is {value:.4g} here and {logged[name]:.4g} in the log")
    # The bands resolve low frequencies more finely than the enc post, so a curve is held to its
    # group's power within a share of the total rather than of its own power.
    for group, (power, curve) in groups.items():
        if abs(curve.sum() - power) > LOG_TOLERANCE * total:
            failures.append(f"the {group} curve is {(curve.sum() - power) / total * 100:.2f} % of the total "
                            f"off its power")
    if failures:
        raise RunError(f"{folder}: " + "; ".join(failures))

    for name, value in ours.items():
        print(f"{folder.name}: {name} = {value:.4g} (log {logged[name]:.4g})")
    freq = plot.scale.real
    density = {group: curve / widths / gain**2 for group, (_, curve) in groups.items()}
    shares = {group: power / total * 100 for group, (power, _) in groups.items()}
    return freq, density, shares, ours["enc_e"]


def share_text(share):
    return f"{share:.1f} %" if share >= 0.1 else f"{share:.1g} %"


def draw_noise(spectra, source, path):
    figure, panels = plt.subplots(len(spectra), 1, figsize=SIZE, sharex=True, sharey=True)
    colours = plt.get_cmap("tab10").colors
    for axes, (corner, (freq, density, shares, enc_e)) in zip(panels, spectra.items()):
        total = sum(density.values())
        axes.loglog(freq, total, color="k", lw=1.4, label=f"total, {enc_e:.0f} e- rms")
        for index, group in enumerate(density):
            axes.loglog(freq, density[group], color=colours[index % len(colours)], lw=0.9,
                        label=f"{group.replace('_', ' ')} {share_text(shares[group])}")
        peak = total.max()
        axes.set_ylim(peak * 1e-5, peak * 3)
        axes.set_xlim(freq[0], freq[-1])
        axes.set_title(corner_label(corner), fontsize=7, loc="left", pad=2)
        axes.set_ylabel("e-$^2$/Hz", fontsize=7)
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=7)
        axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.05), frameon=False,
                    handlelength=1.5, labelspacing=0.25)
    panels[-1].set_xlabel("frequency (Hz)", fontsize=8)
    heading = "CDS-weighted noise density at OUTS referred to IN, high range, 2 pF detector, by noise group"
    save(figure, path, heading, source)


# EVENTS
def events(runs):
    folder = runs / "events" / "tt"
    plot = first_plot(folder / "events.raw")
    rows = schedule("events_high")
    if ZOOM_EVENT + 1 >= len(rows):
        raise RunError(f"events_high holds {len(rows)} periods, too few for the zoom")
    output = read_outputs(plot, rows)
    return {"time": plot.scale.real, "outr": plot["v(outr)"].real, "outs": plot["v(outs)"].real, "rows": rows,
            "output": output, "phases": pwl_sources(folder / "run.sp", PHASES.values())}


def draw_events(data, source, path):
    time, outr, outs, rows = data["time"], data["outr"], data["outs"], data["rows"]
    start = rows[ZOOM_EVENT - 1]["read"] - 300e-9
    stop = rows[ZOOM_EVENT + 1]["read"] + 100e-9
    count = sum(row["kind"] == "event" for row in rows)

    figure = plt.figure(figsize=SIZE)
    outer = figure.add_gridspec(2, 1, height_ratios=[2, 3.3], hspace=0.35)
    whole = figure.add_subplot(outer[0])
    inner = outer[1].subgridspec(2, 1, height_ratios=[2, 1.3], hspace=0.08)
    zoom = figure.add_subplot(inner[0])
    phases = figure.add_subplot(inner[1], sharex=zoom)

    # WHOLE RUN
    whole.plot(time * 1e6, outr, lw=0.5, label="OUTR")
    whole.plot(time * 1e6, outs, lw=0.5, label="OUTS")
    whole.axvspan(start * 1e6, stop * 1e6, color="0.8")
    whole.set_xlim(0, time[-1] * 1e6)
    whole.set_xlabel("time (us)", fontsize=7, labelpad=1)
    whole.legend(fontsize=6, loc="lower left", ncol=2)

    # TWO PERIODS
    inside = (time >= start) & (time <= stop)
    zoom.plot(time[inside] * 1e6, outr[inside], lw=0.9)
    zoom.plot(time[inside] * 1e6, outs[inside], lw=0.9)
    reset, signal, difference = data["output"]
    for index in (ZOOM_EVENT, ZOOM_EVENT + 1):
        read = rows[index]["read"] * 1e6
        zoom.plot([read, read], [reset[index], signal[index]], "k.", markersize=4)
        zoom.annotate(f"read: {rows[index]['charge'] * 1e15:.2f} fC, {difference[index] * 1e3:.1f} mV",
                      (read, signal[index]), xytext=(-5, 3), textcoords="offset points", ha="right", fontsize=6)
    zoom.tick_params(labelbottom=False)
    for axes in (whole, zoom):
        axes.set_ylabel("V", fontsize=7)
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=7)

    # PHASES
    traces = list(reversed(PHASES))
    for offset, trace in enumerate(traces):
        times, levels = data["phases"][PHASES[trace]]
        phases.plot(times * 1e6, offset * 1.4 + levels, lw=0.8, color="tab:red" if trace == "charge" else "k")
    phases.set_yticks([offset * 1.4 + 0.5 for offset in range(len(traces))], traces)
    phases.set_ylim(-0.3, len(traces) * 1.4)
    phases.set_xlim(start * 1e6, stop * 1e6)
    phases.set_xlabel("time (us)", fontsize=7, labelpad=1)
    phases.tick_params(labelsize=6)
    phases.grid(alpha=0.3, axis="x")
    heading = (f"Events bench, high range, {corner_label('tt')}: {count} events and the settling periods, "
               f"and periods {ZOOM_EVENT} and {ZOOM_EVENT + 1}")
    save(figure, path, heading, source, top=0.88, tight=False)


def save(figure, path, heading, source, top=0.89, tight=True):
    """Heading and run above the plot, then the PNG with its origin in the metadata."""
    figure.suptitle(f"{heading}\n{source}", fontsize=7)
    if tight:
        figure.tight_layout(h_pad=0.6)
    else:
        figure.subplots_adjust(left=0.1, right=0.98, top=top, bottom=0.08)
    path.parent.mkdir(parents=True, exist_ok=True)
    metadata = {"Software": "bazca/datasheet_plots.py", "Description": f"Generated by make plots. {heading}. {source}."}
    figure.savefig(path, dpi=DPI, metadata=metadata, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"{path}: {path.stat().st_size / 1e3:.0f} kB")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="spec folder of a signoff run, holding BENCH/CORNER/")
    parser.add_argument("out", type=Path, help="folder for the PNGs")
    parser.add_argument("--run-name", default=None, help="the run as the plots name it, such as 'CI run of 49a538f'")
    arguments = parser.parse_args(argv)
    runs = arguments.runs
    name = arguments.run_name or f"run in {runs}"

    # Every input is read and checked before the first PNG is written, so doc/ never mixes runs.
    try:
        check_files(runs)
        kinds = {"transfer": netlist_kind(runs / "transfer_high" / "tt" / "cells.spice"),
                 "enc": netlist_kind(runs / "enc" / "tt" / "cells.spice"),
                 "events": netlist_kind(runs / "events" / "tt" / "cells.spice")}
        curves = {range_name: transfer(runs, range_name) for range_name in RANGES}
        spectra = {corner: noise(runs / "enc" / corner) for corner in NOISE_CORNERS}
        waveform = events(runs)
    except (RunError, KeyError, ValueError) as error:
        sys.exit(f"datasheet plots: {error}")

    for range_name, curve in curves.items():
        draw_transfer(range_name, curve, f"{name}, {kinds['transfer']}", arguments.out / f"transfer_{range_name}.png")
    draw_noise(spectra, f"{name}, {kinds['enc']}", arguments.out / "noise_spectrum.png")
    draw_events(waveform, f"{name}, {kinds['events']}", arguments.out / "events_waveform.png")


if __name__ == "__main__":
    main()
