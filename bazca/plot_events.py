"""Draws OUTR - OUTS against charge from a run of the events bench."""

import argparse
import os
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bazca.constants import FULL_SCALE
from bazca.measure import fit_gain
from bazca.post.common import read_outputs, schedule
from bazca.rawfile import read_raw


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", type=Path)
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args()

    plot = read_raw(arguments.raw)[0]
    rows = schedule("events_high")
    _, _, output = read_outputs(plot, rows)
    events = np.array([row["kind"] == "event" for row in rows])
    charge = np.array([row["charge"] for row in rows])[events] * 1e15
    output = output[events] * 1e3
    gain, offset = fit_gain(charge, output)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(charge, output, ".", markersize=4)
    full = FULL_SCALE["high"] * 1e15
    upper.plot([0, full], [offset, offset + full * gain], lw=0.8)
    upper.set_ylabel("OUTR - OUTS (mV)")
    upper.set_title(f"100 events, high range, CSA extracted, {corner}: {gain:.3f} mV/fC", fontsize=9)
    lower.plot(charge, output - (offset + gain * charge), ".", markersize=4)
    lower.set_ylabel("residual (mV)")
    lower.set_xlabel("charge (fC)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.png, dpi=90)
    print(f"events plotted: {events.sum()}, gain {gain:.4f} mV/fC, {arguments.png}")


if __name__ == "__main__":
    main()
