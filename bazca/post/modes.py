"""Recovery from an overload and from a range change, against reference events of the same run."""

import numpy as np

from bazca.constants import FULL_SCALE
from bazca.measure import deviation_pct, fitted_full_scale
from bazca.post.common import emit, read_outputs, schedule, waveforms


def pick(kinds, kind, which=0):
    """Index of the first (0) or last (-1) period of a kind."""
    found = np.flatnonzero(kinds == kind)
    if found.size == 0:
        raise ValueError(f"the modes schedule has no {kind} period")
    return found[which]


def recovery(kinds, charge, output):
    """Recovery figures in % of each range's full scale, fitted on its own reference events."""
    kinds, charge, output = np.asarray(kinds), np.asarray(charge, dtype=float), np.asarray(output, dtype=float)
    full_output = {}
    for name in ("high", "low"):
        references = np.isin(kinds, (f"{name}_zero", f"{name}_reference"))
        full_output[name] = fitted_full_scale(charge[references], output[references], FULL_SCALE[name])

    figures = {
        "overload_recovery_pct": deviation_pct(output[pick(kinds, "after_overload")],
                                               output[pick(kinds, "high_reference")], full_output["high"]),
        "range_change_low_pct": deviation_pct(output[pick(kinds, "low_after_change")],
                                              output[pick(kinds, "low_reference")], full_output["low"]),
        "range_change_high_pct": deviation_pct(output[pick(kinds, "high_after_change")],
                                               output[pick(kinds, "high_reference", -1)], full_output["high"]),
    }
    figures["range_change_pct"] = max(figures["range_change_low_pct"], figures["range_change_high_pct"])
    figures["high_full_scale_mv"] = full_output["high"] * 1e3
    figures["low_full_scale_mv"] = full_output["low"] * 1e3
    return figures


def main():
    plot = waveforms("modes.raw")
    rows = schedule("modes")
    _, _, output = read_outputs(plot, rows)
    kinds = [row["kind"] for row in rows]
    charge = [row["charge"] for row in rows]
    for name, value in recovery(kinds, charge, output).items():
        emit(name, value)


if __name__ == "__main__":
    main()
