"""Output pedestal after CDS at zero charge, in both ranges."""

import numpy as np

from bazca.measure import worst
from bazca.post.common import emit, read_outputs, schedule, waveforms


def main():
    plot = waveforms("pedestal.raw")
    rows = schedule("pedestal")
    _, _, output = read_outputs(plot, rows)
    ranges = np.array([row["range"] for row in rows])
    pedestal = {}
    for name in ("high", "low"):
        chosen = ranges == name
        if not chosen.any():
            raise SystemExit(f"the pedestal schedule has no {name}-range period")
        pedestal[name] = worst(output[chosen], "abs")
        emit(f"pedestal_{name}_mv", pedestal[name] * 1e3)
    emit("pedestal_mv", worst(pedestal.values(), "abs") * 1e3)


if __name__ == "__main__":
    main()
