"""Recovery from an overload and from a range change, against full-scale reference events."""

from bazca.post.common import emit, read_outputs, schedule, waveforms

FULL_SCALE_OUTPUT = {"high": 15e-15 * 20e12, "low": 150e-15 * 2e12}

def main():
    plot = waveforms("modes.raw")
    rows = schedule("modes")
    _, _, output = read_outputs(plot, rows)
    value = {row["kind"]: output[index] for index, row in enumerate(rows)}
    # the high reference before the overload is the first of its kind
    high_reference = output[[row["kind"] for row in rows].index("high_reference")]

    overload = abs(value["after_overload"] - high_reference) / FULL_SCALE_OUTPUT["high"] * 100
    to_low = abs(value["low_after_change"] - value["low_reference"]) / FULL_SCALE_OUTPUT["low"] * 100
    to_high = abs(value["high_after_change"] - value["high_reference"]) / FULL_SCALE_OUTPUT["high"] * 100
    emit("overload_recovery_pct", overload)
    emit("range_change_low_pct", to_low)
    emit("range_change_high_pct", to_high)
    emit("range_change_pct", max(to_low, to_high))
    emit("low_full_scale_mv", value["low_reference"] * 1e3)

if __name__ == "__main__":
    main()
