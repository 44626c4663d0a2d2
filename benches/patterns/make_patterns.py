"""Writes the phase and charge sources of the channel benches, and the schedule their post scripts read.

Generated files: every *.inc and *.csv in this folder. Run `python3 benches/patterns/make_patterns.py`
from the repository root; the output is the same for every run (fixed seed).
"""

import csv
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from bazca.constants import FULL_SCALE, POWER_UP_RESET  # noqa: E402

SEED = 500_2026
EDGE = 2e-9
SOURCE_OHMS = 200
SETTLE = POWER_UP_RESET
PERIOD = 2e-6

# PHASES OF ONE NORMAL PERIOD (start, end)
NORMAL = {
    "rst": (0.0, 150e-9),
    "rst2": (0.0, 400e-9),
    "shr": (320e-9, 730e-9),
    "charge": (760e-9, 780e-9),
    "shs": (800e-9, 1950e-9),
}
READ_DELAY = 250e-9                # both outputs read this long after the SHS falling edge
RELEASE_DELAY = 100e-9             # CSA output read this long after the RST falling edge
RST2_AFTER_SHS = 10e-9             # RST2 rises this long after the SHS falling edge of the period before
PSRR_PERIODS = 50


@dataclass
class Event:
    kind: str
    charge: float
    length: float
    phases: dict
    range_high: bool = None          # None keeps the pattern's range


@dataclass
class Pattern:
    name: str
    range_high: bool
    events: list = field(default_factory=list)


def normal(charge, kind="event"):
    return Event(kind, charge, PERIOD, dict(NORMAL))


def reset_delayed(charge, delay):
    """Normal reset timing with the SHR falling edge, the charge and SHS all moved later by delay."""
    phases = dict(NORMAL)
    shr_start, shr_end = NORMAL["shr"]
    phases["shr"] = (shr_start, shr_end + delay)
    for name in ("charge", "shs"):
        start, end = NORMAL[name]
        phases[name] = (start + delay, end + delay)
    return Event("delayed_reset", charge, PERIOD + delay, phases)


def signal_delayed(charge, delay):
    """Normal timing with the SHS falling edge moved later by delay, and the period with it."""
    phases = dict(NORMAL)
    start, end = NORMAL["shs"]
    phases["shs"] = (start, end + delay)
    return Event("delayed_signal", charge, PERIOD + delay, phases)


def pulse_points(start, end, level):
    return [(start, 0.0), (start + EDGE, level), (end - EDGE, level), (end, 0.0)]


def logic_points(pattern, name):
    """PWL corners of one logic phase.

    Every phase is high during the power-up reset, so the hold capacitors start at the V2 reset
    level. SHS falls when the power-up reset ends, and the other phases end with their first
    period. V2 is idle once SHS has fallen, so RST2 rises early in the read window of the period
    before, which gives the second stage its reset slew before RST opens.
    """
    held = name in ("rst", "rst2")
    points = [(0.0, 1.0)]
    if name == "shs":
        points += [(SETTLE, 1.0), (SETTLE + EDGE, 0.0)]
    time = SETTLE
    for index, event in enumerate(pattern.events):
        start, end = event.phases[name]
        if (held and start == 0.0) or (index == 0 and name == "shr"):
            points.append((time + end, 1.0))
            points.append((time + end + EDGE, 0.0))
        else:
            points += [(time + start, 0.0), (time + start + EDGE, 1.0),
                       (time + end, 1.0), (time + end + EDGE, 0.0)]
        if held and event is not pattern.events[-1]:
            rise = time + event.length
            if name == "rst2":
                rise = time + event.phases["shs"][1] + EDGE + RST2_AFTER_SHS
            points.append((rise, 0.0))
            points.append((rise + EDGE, 1.0))
        time += event.length
    return points


def range_of(pattern):
    """Range of each event in turn: True for the high range."""
    level = pattern.range_high
    for event in pattern.events:
        if event.range_high is not None:
            level = event.range_high
        yield level


def range_points(pattern):
    """RANGE changes only while RST is high, 10 ns into the period."""
    level = pattern.range_high
    points = [(0.0, 1.0 if level else 0.0)]
    time = SETTLE
    for event in pattern.events:
        if event.range_high is not None and event.range_high != level:
            points += [(time + 10e-9, 1.0 if level else 0.0), (time + 10e-9 + EDGE, 1.0 if event.range_high else 0.0)]
            level = event.range_high
        time += event.length
    return points


def charge_points(pattern):
    points = [(0.0, 0.0)]
    time = SETTLE
    for event in pattern.events:
        start, end = event.phases["charge"]
        # a trapezoid of 2 ns edges carries its level for (end - start - EDGE)
        level = event.charge / (end - start - EDGE)
        if level > 0:
            points += pulse_points(time + start, time + end, level)
        time += event.length
    return points


def continued(pairs):
    """Six PWL corners a continuation line."""
    return "\n".join("+ " + " ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6))


def pwl(points):
    return continued([f"{t * 1e9:.3f}n {value:.9g}" for t, value in points])


def logic_pwl(points):
    return continued([f"{t * 1e9:.3f}n {{{'vdd' if value else '0'}}}" for t, value in points])


def stop_time(pattern):
    """The last period's read falls after its own end, in the read window."""
    return SETTLE + sum(event.length for event in pattern.events) + 500e-9


def write(pattern):
    text = [f"* {pattern.name}: phases and detector charge, written by benches/patterns/make_patterns.py"]
    points = range_points(pattern)
    if len(points) == 1:
        text.append(f"Vrange range_drive 0 {'{vdd}' if pattern.range_high else '0'}")
    else:
        text.append("Vrange range_drive 0 PWL(")
        text.append(logic_pwl(points) + " )")
    text.append(f"Rrange range_drive range {SOURCE_OHMS}")
    for name in ("rst", "rst2", "shr", "shs"):
        text.append(f"V{name} {name}_drive 0 PWL(")
        text.append(logic_pwl(logic_points(pattern, name)) + " )")
        text.append(f"R{name} {name}_drive {name} {SOURCE_OHMS}")
    text.append("* electrons collected: charge leaves IN")
    text.append("Idet in 0 PWL(")
    text.append(pwl(charge_points(pattern)) + " )")
    text.append(f".param tstop={stop_time(pattern) * 1e6:.4f}u")
    (HERE / f"{pattern.name}.inc").write_text("\n".join(text) + "\n")

    with open(HERE / f"{pattern.name}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        handle.write(f"# written by benches/patterns/make_patterns.py\n")
        writer.writerow(["index", "kind", "range", "charge_fc", "release_ns", "reset_edge_ns", "signal_edge_ns",
                         "read_ns", "reset_settle_ns", "signal_settle_ns"])
        time = SETTLE
        for index, (event, high) in enumerate(zip(pattern.events, range_of(pattern))):
            shr_fall = time + event.phases["shr"][1]
            shs_fall = time + event.phases["shs"][1]
            writer.writerow([index, event.kind, "high" if high else "low", f"{event.charge * 1e15:.6f}",
                             f"{(time + event.phases['rst'][1] + RELEASE_DELAY) * 1e9:.3f}",
                             f"{shr_fall * 1e9:.3f}", f"{shs_fall * 1e9:.3f}",
                             f"{(shs_fall + READ_DELAY) * 1e9:.3f}",
                             f"{(event.phases['shr'][1] - event.phases['rst2'][1]) * 1e9:.3f}",
                             f"{(event.phases['shs'][1] - event.phases['charge'][1]) * 1e9:.3f}"])
            time += event.length


def events_pattern(rng):
    full = FULL_SCALE["high"]
    pattern = Pattern("events_high", True)
    pattern.events += [normal(charge) for charge in rng.uniform(0.0, full, 100)]
    # Two delayed copies of each sample give the settled value and the slow drift from input
    # current, which the post script takes out by a straight line. Each copy and its reference
    # follow a full-scale event.
    pattern.events += [normal(full, "reference"), normal(full, "reference"),
                       reset_delayed(full, 2000e-9), reset_delayed(full, 4000e-9),
                       normal(full, "reference"),
                       signal_delayed(full, 3000e-9), signal_delayed(full, 7000e-9)]
    return pattern


def transfer_pattern(range_name):
    full = FULL_SCALE[range_name]
    pattern = Pattern(f"transfer_{range_name}", range_name == "high")
    charges = list(np.linspace(0.0, full, 11)) + [0.01 * full, 0.03 * full]
    pattern.events += [normal(charge) for charge in charges]
    return pattern


def in_range(event, high):
    event.range_high = high
    return event


def modes_pattern():
    """An overload of three times full scale, then range changes, each followed by full-scale events."""
    high, low = FULL_SCALE["high"], FULL_SCALE["low"]
    pattern = Pattern("modes", True)
    pattern.events += [normal(0.0, "high_zero"), normal(high, "high_reference"), normal(3 * high, "overload"),
                       normal(high, "after_overload"),
                       in_range(normal(low, "low_after_change"), False), in_range(normal(low, "low_reference"), False),
                       in_range(normal(0.0, "low_zero"), False),
                       in_range(normal(high, "high_after_change"), True), in_range(normal(high, "high_reference"), True)]
    return pattern


def pedestal_pattern():
    pattern = Pattern("pedestal", True)
    pattern.events += [normal(0.0), normal(0.0), in_range(normal(0.0), False), in_range(normal(0.0), False)]
    return pattern


def psrr_pattern(range_name):
    """Half of full scale in every period, over 100 us of reads, which hold one cycle of a 10 kHz ripple."""
    pattern = Pattern(f"psrr_{range_name}", range_name == "high")
    pattern.events += [normal(FULL_SCALE[range_name] / 2) for _ in range(PSRR_PERIODS)]
    return pattern


def main():
    rng = np.random.default_rng(SEED)
    for pattern in (events_pattern(rng), transfer_pattern("high"), transfer_pattern("low"), modes_pattern(),
                    pedestal_pattern(), psrr_pattern("high"), psrr_pattern("low")):
        write(pattern)


if __name__ == "__main__":
    main()
