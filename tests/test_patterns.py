import csv
import importlib.util
from pathlib import Path

import pytest

from bazca.constants import POWER_UP_RESET

FOLDER = Path(__file__).resolve().parents[1] / "benches" / "patterns"


@pytest.fixture(scope="module")
def patterns():
    spec = importlib.util.spec_from_file_location("make_patterns", FOLDER / "make_patterns.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def rows(name):
    with open(FOLDER / f"{name}.csv", newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def level_at(points, time):
    """Level of a PWL logic phase just after `time`."""
    level = points[0][1]
    for corner, value in points:
        if corner <= time:
            level = value
    return level


def test_generated_files_are_current(patterns, tmp_path, monkeypatch):
    monkeypatch.setattr(patterns, "HERE", tmp_path)
    patterns.main()
    for path in sorted(tmp_path.iterdir()):
        assert path.read_text() == (FOLDER / path.name).read_text(), f"{path.name} is stale"


def test_every_period_after_power_up_is_read():
    schedule = rows("events_high")
    events = [row for row in schedule if row["kind"] == "event"]
    assert len(events) == 100
    assert schedule[0]["kind"] == "event"
    assert float(schedule[0]["release_ns"]) == pytest.approx(POWER_UP_RESET * 1e9 + 250)
    for name in ("transfer_high", "transfer_low", "modes", "pedestal"):
        assert not [row for row in rows(name) if row["kind"] == "warmup"]


def test_hold_phases_track_during_power_up(patterns):
    pattern = patterns.pedestal_pattern()
    for name in ("rst", "rst2", "shr", "shs"):
        points = patterns.logic_points(pattern, name)
        assert level_at(points, 0.0) == 1.0 and level_at(points, POWER_UP_RESET - 1e-9) == 1.0
    shs = patterns.logic_points(pattern, "shs")
    assert level_at(shs, POWER_UP_RESET + 10e-9) == 0.0
    shr = patterns.logic_points(pattern, "shr")
    assert level_at(shr, POWER_UP_RESET + 700e-9) == 1.0
    assert level_at(shr, POWER_UP_RESET + 740e-9) == 0.0


def test_delayed_reset_moves_only_shr_charge_and_shs(patterns):
    normal = patterns.normal(15e-15)
    delayed = patterns.reset_delayed(15e-15, 2e-6)
    assert delayed.phases["rst"] == normal.phases["rst"]
    assert delayed.phases["rst2"] == normal.phases["rst2"]
    assert delayed.phases["shr"] == (normal.phases["shr"][0], normal.phases["shr"][1] + 2e-6)
    for name in ("charge", "shs"):
        assert delayed.phases[name] == tuple(edge + 2e-6 for edge in normal.phases[name])
    assert delayed.length == normal.length + 2e-6


def test_delayed_signal_keeps_the_reset_timing(patterns):
    normal = patterns.normal(15e-15)
    delayed = patterns.signal_delayed(15e-15, 3e-6)
    for name in ("rst", "rst2", "shr", "charge"):
        assert delayed.phases[name] == normal.phases[name]
    assert delayed.phases["shs"][1] == pytest.approx(normal.phases["shs"][1] + 3e-6)
    assert delayed.length - delayed.phases["shs"][1] == pytest.approx(normal.length - normal.phases["shs"][1])


def test_pedestal_runs_both_ranges():
    ranges = [row["range"] for row in rows("pedestal")]
    assert "high" in ranges and "low" in ranges
    assert all(float(row["charge_fc"]) == 0 for row in rows("pedestal"))
