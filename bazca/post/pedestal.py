"""Output pedestal after CDS at zero charge, in both ranges."""

import numpy as np

from bazca.measure import worst
from bazca.post.common import emit, read_outputs, schedule, waveforms


def pedestals(ranges, output):
    """Worst pedestal of each range, and the larger in magnitude of the two, in volts."""
    ranges, output = np.asarray(ranges), np.asarray(output, dtype=float)
    figures = {}
    for name in ("high", "low"):
        chosen = ranges == name
        if not chosen.any():
            raise ValueError(f"the pedestal schedule has no {name}-range period")
        figures[name] = worst(output[chosen], "abs")
    figures["both"] = worst([figures["high"], figures["low"]], "abs")
    return figures


def main():
    plot = waveforms("pedestal.raw")
    rows = schedule("pedestal")
    _, _, output = read_outputs(plot, rows)
    figures = pedestals([row["range"] for row in rows], output)
    emit("pedestal_high_mv", figures["high"] * 1e3)
    emit("pedestal_low_mv", figures["low"] * 1e3)
    emit("pedestal_mv", figures["both"] * 1e3)


if __name__ == "__main__":
    main()
