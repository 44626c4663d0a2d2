"""Supply rejection after CDS for the datasheet, outside CI: `make psrr`."""

import re
import shutil
import subprocess
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bazca.constants import FULL_SCALE, NOMINAL_GAIN, POWER_UP_RESET
from bazca.post.common import read_outputs, schedule
from bazca.records import list_table, source_state
from bazca.rawfile import RawFileError, read_raw

CONFIG = Path("psrr/bazca.toml")
OUT = Path("build/psrr")
RECORD = Path("doc/psrr.rst")
CORNERS = ("tt", "ss_hot")
RANGES = ("high", "low")
FREQUENCIES = {"10 kHz": 10e3, "100 kHz": 100e3, "1 MHz": 1e6}
SLIP = 1.03                      # 3% high, so the ripple's phase slips against the samples
AMPLITUDE = 10e-3
PARALLEL = 3
PIN_STEP = 10e-9                 # grid of the sine fit at the VDD pin
SCHEMATIC = re.compile(r"Schematic of ([\w, ]+);")


@dataclass
class Run:
    corner: str
    range_name: str
    label: str = "reference"
    hz: float = 0.0
    amplitude: float = 0.0
    status: int = None
    lines: tuple = ()
    seconds: float = 0.0

    @property
    def bench(self):
        return f"psrr_{self.range_name}"

    @property
    def folder(self):
        tag = "reference" if not self.amplitude else self.label.replace(" ", "")
        return OUT / f"{self.bench}_{self.corner}_{tag}"

    def command(self):
        ripple = ["--at", f"ripple_hz={self.hz:g}"] if self.amplitude else []
        return ["signoff", "sim", str(CONFIG), self.bench, "--corner", self.corner, "-j", "1", "--samples", "0",
                "--at", f"ripple_amp={self.amplitude:g}", *ripple, "--out", str(self.folder)]


def simulate(run):
    # A stale raw file must never stand in for a run that failed.
    shutil.rmtree(run.folder, ignore_errors=True)
    start = time.monotonic()
    result = subprocess.run(run.command(), capture_output=True, text=True)
    run.seconds = time.monotonic() - start
    run.status = result.returncode
    run.lines = tuple((result.stdout + result.stderr).splitlines())
    print(f"{run.bench} at {run.corner}, {run.label}: exit {run.status}, {run.seconds / 60:.1f} min", flush=True)
    return run


def waveforms(run):
    """The run's plot, its read instants and OUTR - OUTS at each of them."""
    if run.status != 0:
        last = run.lines[-1] if run.lines else "no output"
        raise RuntimeError(f"signoff sim exited {run.status} ({last})")
    raws = sorted(run.folder.glob(f"spec/{run.bench}/*/{run.bench}.raw"))
    if len(raws) != 1:
        raise RuntimeError(f"{len(raws)} raw files under {run.folder}, one expected")
    plot = read_raw(raws[0])[0]
    rows = schedule(run.bench)
    _, _, output = read_outputs(plot, rows)
    if not np.all(np.isfinite(output)):
        raise RuntimeError("OUTR - OUTS is not finite")
    return plot, np.array([row["read"] for row in rows]), output


def sine_fit(times, values, hz):
    """Amplitude of the sine at hz in values, fitted with a constant."""
    phase = 2 * np.pi * hz * np.asarray(times)
    basis = np.column_stack((np.ones_like(phase), np.cos(phase), np.sin(phase)))
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(values), rcond=None)
    return float(np.hypot(coefficients[1], coefficients[2])), np.asarray(values) - basis @ coefficients


def phase_gap(instants, hz):
    """Widest gap, in cycles, between the ripple phases that the reads see."""
    phases = np.sort(np.mod(instants * hz, 1.0))
    return float(np.max(np.diff(np.concatenate((phases, [phases[0] + 1.0])))))


def supply_ua(plot):
    """Mean supply current after the power-up reset, weighted by time over the uneven steps."""
    late = plot.scale >= POWER_UP_RESET
    times = plot.scale[late]
    return float(-np.trapezoid(plot["i(vdd)"][late], times) / (times[-1] - times[0]) * 1e6)


def reference_figures(plot, output):
    return {"output_mv": float(np.mean(output) * 1e3), "spread_mv": float(np.ptp(output) * 1e3),
            "supply_ua": supply_ua(plot)}


def ripple_figures(run, plot, instants, output, reference):
    full_output = NOMINAL_GAIN[run.range_name] * FULL_SCALE[run.range_name]
    window = np.arange(POWER_UP_RESET, instants[-1], PIN_STEP)
    pin = np.interp(window, plot.scale, plot["v(vdd_pin)"])
    pin_amplitude, pin_rest = sine_fit(window, pin, run.hz)
    error = output - reference
    peak = float(np.max(np.abs(error)))
    rms = float(np.sqrt(np.mean(error ** 2)))
    sine, rest = sine_fit(instants, error, run.hz)
    if peak == 0:
        raise RuntimeError("the error is exactly zero, so the ripple never reached the channel")
    return {"pin_mv": pin_amplitude * 1e3, "pin_rest_mv": float(np.max(np.abs(pin_rest)) * 1e3),
            "peak_mv": peak * 1e3, "rms_mv": rms * 1e3, "mean_mv": float(np.mean(error) * 1e3),
            "peak_pct": peak / full_output * 100, "rms_pct": rms / full_output * 100,
            "sine_mv": sine * 1e3, "sine_rest_mv": float(np.max(np.abs(rest)) * 1e3),
            "rejection_db": 20 * np.log10(pin_amplitude / peak), "gap": phase_gap(instants, run.hz),
            "supply_ua": supply_ua(plot)}


def schematic_blocks(runs):
    names = {match[1].strip() for run in runs for line in run.lines if (match := SCHEMATIC.search(line))}
    return ", ".join(sorted(names)) if names else "not stated by signoff"


def number(value, digits=3):
    return f"{value:.{digits}g}"


def paragraphs(*texts):
    lines = []
    for text in texts:
        lines += textwrap.wrap(text, 100, break_on_hyphens=False) + [""]
    return lines


def write_record(runs, references, results, failed, state, minutes):
    gaps = [figures["gap"] for figures in results.values() if isinstance(figures, dict)]
    gap = (f"at phases no more than {max(gaps):.3f} cycle ({max(gaps) * 360:.0f} degrees) apart" if gaps
           else "at phases that no run measured")
    text = ["Supply rejection", "================", ""]
    text += paragraphs(
        "This record is written by ``make psrr`` (``bazca/psrr.py``) and is not edited by hand. It was made "
        f"on commit {state}, with the charge amplifier extracted from its layout (Magic, capacitance only). "
        f"signoff simulated these blocks as schematics: {schematic_blocks(runs)}.",

        "The datasheet gives the part of a supply ripple that is left in OUTR minus OUTS. The benches "
        "``benches/psrr_high.sp`` and ``benches/psrr_low.sp`` run the whole channel with half of full scale "
        "(7.5 fC and 75 fC) in each of 50 periods at 500 kS/s, every period read after the 12 us power-up "
        "reset. VDD is the corner's DC level plus a sine of 10 mV amplitude, which starts when the 1 us supply "
        "ramp ends and reaches the VDD pin through 1 ohm and 1 nH in series. The phases and RANGE are still "
        "driven from the DC level. A run at the same corner and range with no ripple gives the error-free "
        "output, and the error is OUTR minus OUTS against that run, period by period.",

        "At exactly 1 MHz, twice the sample rate, the ripple would meet the samples of every period at one "
        "phase, and at 100 kHz at five phases only. We therefore run each frequency 3% high (10.3 kHz, "
        "103 kHz and 1.03 MHz). Its phase then slips against the 2 us period, and the 50 reads see the ripple "
        f"{gap}.",

        "The rejection is 20 log10 of the ripple amplitude at the VDD pin over the peak error at the output, "
        "so it is referred to the output, not to the input. The pin amplitude is a sine fitted at the ripple "
        "frequency to the pin voltage from the end of the power-up reset to the last read. Full scale is the "
        "300 mV output of 15 fC at 20 mV/fC or of 150 fC at 2 mV/fC.")
    text += ["Results", "-------", ""]

    header = ["Corner", "Range", "Ripple", "Pin amplitude (mV)", "Peak error (mV)", "RMS error (mV)",
              "Peak (% FS)", "RMS (% FS)", "Rejection (dB)"]
    rows = []
    for (corner, range_name, label), figures in results.items():
        if isinstance(figures, str):
            rows.append([corner, range_name, label, f"no figure ({figures})"] + [""] * 5)
            continue
        rows.append([corner, range_name, label, f"{figures['pin_mv']:.2f}", number(figures["peak_mv"]),
                     number(figures["rms_mv"]), number(figures["peak_pct"]), number(figures["rms_pct"]),
                     f"{figures['rejection_db']:.1f}"])
    text += list_table(header, rows) + [""]

    text += paragraphs(
        "Where the channel responds linearly, the error of each period is a sine of the ripple's phase in "
        "that period. The table below gives the amplitude of the sine fitted to the 50 errors, the largest "
        "error that the fit leaves, and the mean error.")
    header = ["Corner", "Range", "Ripple", "Sine part (mV)", "Left by the fit (mV)", "Mean error (mV)"]
    rows = [[corner, range_name, label, number(figures["sine_mv"]), number(figures["sine_rest_mv"], 2),
             number(figures["mean_mv"], 2)]
            for (corner, range_name, label), figures in results.items() if isinstance(figures, dict)]
    text += (list_table(header, rows) if rows else ["No run gave a figure."]) + [""]

    text += paragraphs(
        "The runs without ripple give the error-free output below, with its spread over the 50 periods and "
        "the mean supply current after the power-up reset.")
    header = ["Corner", "Range", "OUTR - OUTS (mV)", "Spread (mV)", "Supply (uA)"]
    rows = []
    for (corner, range_name), figures in references.items():
        if isinstance(figures, str):
            rows.append([corner, range_name, f"no figure ({figures})", "", ""])
        else:
            rows.append([corner, range_name, f"{figures['output_mv']:.2f}", number(figures["spread_mv"], 2),
                         f"{figures['supply_ua']:.0f}"])
    text += list_table(header, rows) + [""]

    text += ["Failures", "--------", ""]
    text += ([f"- {line}" for line in failed] + [""]) if failed else paragraphs("Every run ran and gave its figures.")

    text += ["Runs", "----", ""]
    text += paragraphs(
        "Each run is ``signoff sim psrr/bazca.toml BENCH --corner CORNER -j 1 --samples 0``, with the ripple "
        "set by ``--at ripple_hz=... --at ripple_amp=...``, into ``build/psrr/``, three at a time. The "
        f"{len(runs)} runs took {minutes:.0f} minutes of wall time. ``psrr/bazca.toml`` includes "
        "``signoff/bazca.toml`` and adds the two benches. It is kept outside ``signoff/`` so that CI does not "
        "run it, and the figures are judged against no limit.")
    RECORD.write_text("\n".join(text[:-1]) + "\n")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    state = source_state(["circuits", "benches", "bazca", "psrr", "signoff"])
    runs = []
    for corner in CORNERS:
        for range_name in RANGES:
            runs.append(Run(corner, range_name))
            runs += [Run(corner, range_name, label, hz * SLIP, AMPLITUDE) for label, hz in FREQUENCIES.items()]

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        list(pool.map(simulate, runs))
    minutes = (time.monotonic() - start) / 60

    failed = []
    log = [f"supply rejection runs of {CONFIG} on {state}"]
    for run in runs:
        log += ["", f"== {run.bench} at {run.corner}, {run.label}: exit {run.status}, {run.seconds:.0f} s",
                " ".join(run.command())] + list(run.lines)

    references, outputs, results = {}, {}, {}
    for run in runs:
        if run.amplitude:
            continue
        try:
            plot, _, output = waveforms(run)
            references[(run.corner, run.range_name)] = reference_figures(plot, output)
            outputs[(run.corner, run.range_name)] = output
        except (RuntimeError, RawFileError, KeyError, ValueError) as error:
            references[(run.corner, run.range_name)] = "reference run failed"
            failed.append(f"{run.bench} at {run.corner}, reference: {error}")
    for run in runs:
        if not run.amplitude:
            continue
        key = (run.corner, run.range_name, run.label)
        try:
            plot, instants, output = waveforms(run)
            if (run.corner, run.range_name) not in outputs:
                raise RuntimeError("no reference run to compare with")
            results[key] = ripple_figures(run, plot, instants, output, outputs[(run.corner, run.range_name)])
        except (RuntimeError, RawFileError, KeyError, ValueError) as error:
            results[key] = str(error)
            failed.append(f"{run.bench} at {run.corner}, {run.label}: {error}")

    log += ["", "FIGURES"]
    for key, figures in list(references.items()) + list(results.items()):
        if isinstance(figures, dict):
            log.append(" ".join(key) + ": " + ", ".join(f"{name}={value:.6g}" for name, value in figures.items()))
    log += ["", "SUMMARY"] + (failed or ["every run gave its figures"])
    (OUT / "results.txt").write_text("\n".join(log) + "\n")
    write_record(runs, references, results, failed, state, minutes)

    print(f"\n{OUT / 'results.txt'}, {RECORD}, {minutes:.1f} min")
    for line in failed:
        print(line)
    if failed:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
