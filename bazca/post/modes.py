"""Recovery from an overload and from a range change, against reference events of the same run."""

import numpy as np

from bazca.constants import FULL_SCALE
from bazca.measure import deviation_pct, fitted_full_scale
from bazca.post.common import emit, read_outputs, schedule, waveforms


def pick(kinds, kind, which=0):
    """Index of the first (0) or last (-1) period of a kind."""
    found = np.flatnonzero(kinds == kind)
    if found.size == 0:
        raise SystemExit(f"the modes schedule has no {kind} period")
    return found[which]


def main():
    plot = waveforms("modes.raw")
    rows = schedule("modes")
    _, _, output = read_outputs(plot, rows)
    kinds = np.array([row["kind"] for row in rows])
    charge = np.array([row["charge"] for row in rows])

    # FULL SCALE OF EACH RANGE FROM ITS REFERENCE EVENTS
    full_output = {}
    for name in ("high", "low"):
        references = np.isin(kinds, (f"{name}_zero", f"{name}_reference"))
        full_output[name] = fitted_full_scale(charge[references], output[references], FULL_SCALE[name])

    overload = deviation_pct(output[pick(kinds, "after_overload")], output[pick(kinds, "high_reference")],
                             full_output["high"])
    to_low = deviation_pct(output[pick(kinds, "low_after_change")], output[pick(kinds, "low_reference")],
                           full_output["low"])
    to_high = deviation_pct(output[pick(kinds, "high_after_change")], output[pick(kinds, "high_reference", -1)],
                            full_output["high"])
    emit("overload_recovery_pct", overload)
    emit("range_change_low_pct", to_low)
    emit("range_change_high_pct", to_high)
    emit("range_change_pct", max(to_low, to_high))
    emit("high_full_scale_mv", full_output["high"] * 1e3)
    emit("low_full_scale_mv", full_output["low"] * 1e3)


if __name__ == "__main__":
    main()
