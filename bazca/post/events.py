"""Events read, settling error and supply current of the 100-event run."""

import numpy as np

from bazca.measure import fit_gain, inl_pct, settle_error_pct, settled_value
from bazca.post.common import emit, read_outputs, schedule, waveforms

FULL_SCALE = 15e-15
READ_TOLERANCE = 0.01            # of full scale, for an event to count as read


def main():
    plot = waveforms("events.raw")
    rows = schedule("events_high")
    reset, signal, output = read_outputs(plot, rows)
    kinds = np.array([row["kind"] for row in rows])
    charge = np.array([row["charge"] for row in rows])

    events = kinds == "event"
    gain, offset = fit_gain(charge[events], output[events])
    full_output = gain * FULL_SCALE
    reading = (output[events] - offset) / gain if gain > 0 else np.full(events.sum(), np.inf)
    read = int(np.sum(np.abs(reading - charge[events]) <= READ_TOLERANCE * FULL_SCALE))

    # settling against stretched phases
    reset_settle = np.array([float(row["reset_settle_ns"]) for row in rows]) * 1e-9
    signal_settle = np.array([float(row["signal_settle_ns"]) for row in rows]) * 1e-9
    reference = np.flatnonzero(kinds == "reference")
    stretch_reset = np.flatnonzero(kinds == "stretch_reset")
    stretch_signal = np.flatnonzero(kinds == "stretch_signal")
    before_reset = reference[reference < stretch_reset[0]][-1]
    before_signal = reference[reference < stretch_signal[0]][-1]
    settled_reset = settled_value(reset_settle[stretch_reset], reset[stretch_reset], reset_settle[before_reset])
    settled_signal = settled_value(signal_settle[stretch_signal], signal[stretch_signal],
                                   signal_settle[before_signal])
    settle_reset = settle_error_pct(reset[before_reset], settled_reset, full_output)
    settle_signal = settle_error_pct(signal[before_signal], settled_signal, full_output)

    # history: what the reset sample keeps of the events before it, once its own charge is fitted out
    slope, intercept = np.polyfit(charge[events], reset[events], 1)
    history = settle_error_pct(reset[events], slope * charge[events] + intercept, full_output)

    start = rows[np.flatnonzero(events)[0]]["read"] - 2.2e-6
    end = rows[np.flatnonzero(events)[-1]]["read"] - 0.2e-6
    window = (plot.scale >= start) & (plot.scale <= end)
    supply = -np.trapezoid(plot["i(vdd)"][window], plot.scale[window]) / (end - start)

    emit("events_read", read)
    emit("gain_mv_fc", gain * 1e-12)
    emit("inl_pct", inl_pct(charge[events], output[events], FULL_SCALE))
    emit("settle_reset_pct", settle_reset)
    emit("settle_signal_pct", settle_signal)
    emit("settle_history_pct", history)
    emit("settle_error_pct", max(settle_reset, settle_signal, history))
    emit("supply_ua", supply * 1e6)


if __name__ == "__main__":
    main()
