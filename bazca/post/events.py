"""Events read, settling error, CSA release spread and supply current of the 100-event run."""

import numpy as np

from bazca.constants import FULL_SCALE
from bazca.measure import fit_gain, history, inl_pct, sample_at, settle_error_pct, settled_value, spread
from bazca.post.common import emit, read_outputs, schedule, waveforms

READ_TOLERANCE = 0.01            # of full scale, for an event to count as read


def settling(rows, kinds, samples, column, delayed_kind):
    """Sample of the reference period against the settled value from its delayed copies."""
    settle = np.array([float(row[column]) for row in rows]) * 1e-9
    delayed = np.flatnonzero(kinds == delayed_kind)
    if delayed.size < 2:
        raise SystemExit(f"the schedule has {delayed.size} {delayed_kind} periods, two are needed")
    references = np.flatnonzero(kinds == "reference")
    reference = references[references < delayed[0]][-1]
    return samples[reference], settled_value(settle[delayed], samples[delayed], settle[reference])


def main():
    full_scale = FULL_SCALE["high"]
    plot = waveforms("events.raw")
    rows = schedule("events_high")
    reset, signal, output = read_outputs(plot, rows)
    kinds = np.array([row["kind"] for row in rows])
    charge = np.array([row["charge"] for row in rows])
    previous = np.concatenate(([0.0], charge[:-1]))      # the power-up reset carries no charge

    # EVENTS READ
    events = kinds == "event"
    gain, offset = fit_gain(charge[events], output[events])
    full_output = gain * full_scale
    reading = (output[events] - offset) / gain if gain > 0 else np.full(events.sum(), np.inf)
    read = int(np.sum(np.abs(reading - charge[events]) <= READ_TOLERANCE * full_scale))

    # SETTLING
    reset_sample, reset_settled = settling(rows, kinds, reset, "reset_settle_ns", "delayed_reset")
    signal_sample, signal_settled = settling(rows, kinds, signal, "signal_settle_ns", "delayed_signal")
    settle_reset = settle_error_pct(reset_sample, reset_settled, full_output)
    settle_signal = settle_error_pct(signal_sample, signal_settled, full_output)
    settle_history = float(np.max(np.abs(history(charge[events], previous[events], output[events])))
                           / abs(full_output) * 100)

    # CSA RELEASE LEVEL
    release = np.array([float(row["release_ns"]) for row in rows]) * 1e-9
    vcsa = plot["v(xchannel.vcsa)"]
    release_spread = spread(plot.scale, vcsa, release[events])
    release_level = sample_at(plot.scale, vcsa, release[events])

    # SUPPLY
    start = rows[np.flatnonzero(events)[0]]["read"] - 2.2e-6
    end = rows[np.flatnonzero(events)[-1]]["read"] - 0.2e-6
    window = (plot.scale >= start) & (plot.scale <= end)
    supply = -np.trapezoid(plot["i(vdd)"][window], plot.scale[window]) / (end - start)

    emit("events_read", read)
    emit("gain_mv_fc", gain * 1e-12)
    emit("inl_pct", inl_pct(charge[events], output[events], full_scale))
    emit("first_event_error_pct", abs(reading[0] - charge[events][0]) / full_scale * 100)
    emit("settle_reset_pct", settle_reset)
    emit("settle_signal_pct", settle_signal)
    emit("settle_history_pct", settle_history)
    emit("settle_error_pct", max(settle_reset, settle_signal, settle_history))
    emit("vcsa_release_spread_mv", release_spread * 1e3)
    emit("vcsa_release_min_v", release_level.min())
    emit("vcsa_release_max_v", release_level.max())
    emit("supply_ua", supply * 1e6)


if __name__ == "__main__":
    main()
