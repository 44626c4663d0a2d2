"""Conversion gain and nonlinearity from a transfer run."""

import numpy as np

from bazca.constants import FULL_SCALE
from bazca.measure import fit_gain, inl_pct
from bazca.post.common import emit, read_outputs, schedule, waveforms


def transfer(range_name):
    plot = waveforms(f"transfer_{range_name}.raw")
    rows = schedule(f"transfer_{range_name}")
    _, _, output = read_outputs(plot, rows)
    events = np.array([row["kind"] == "event" for row in rows])
    charge = np.array([row["charge"] for row in rows])[events]
    gain, _ = fit_gain(charge, output[events])
    emit("gain_mv_fc", gain * 1e-12)
    emit("inl_pct", inl_pct(charge, output[events], FULL_SCALE[range_name]))
    emit("zero_charge_mv", output[events][np.argmin(charge)] * 1e3)
