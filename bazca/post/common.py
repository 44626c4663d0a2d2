"""What every post script shares: the run folder, the schedule and the printed figures."""

import csv
import os
import sys
from pathlib import Path

import numpy as np

from bazca.measure import cds, sample_at
from bazca.rawfile import read_raw

PATTERNS = Path("benches/patterns")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set; a post script runs after a bench")
    return Path(folder)


def waveforms(name):
    """The first plot of RAW file `name` in the run folder."""
    return read_raw(run_folder() / name)[0]


def schedule(pattern):
    with open(PATTERNS / f"{pattern}.csv", newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        sys.exit(f"empty schedule {pattern}")
    for row in rows:
        row["charge"] = float(row["charge_fc"]) * 1e-15
        row["read"] = float(row["read_ns"]) * 1e-9
    return rows


def read_outputs(plot, rows):
    """OUTR, OUTS and OUTR - OUTS at each row's read instant."""
    instants = np.array([row["read"] for row in rows])
    reset = sample_at(plot.scale, plot["v(outr)"], instants)
    signal = sample_at(plot.scale, plot["v(outs)"], instants)
    return reset, signal, cds(reset, signal)


def emit(name, value):
    if not np.isfinite(value):
        sys.exit(f"{name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)
