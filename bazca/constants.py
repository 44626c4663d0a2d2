"""Channel constants shared by the pattern generator, the post scripts and the tools."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "bazca.limits.toml"

FULL_SCALE = {"high": 15e-15, "low": 150e-15}     # coulombs
NOMINAL_GAIN = {"high": 20e12, "low": 2e12}       # V/C
TS = 1.22e-6                                      # reset sample to signal sample
POWER_UP_RESET = 12e-6                            # supply ramp of 1 us, then up to 10 us of bias start-up


def corners(path=LIMITS):
    """The specification's corners as {name: {process, vdd, temp, res, cap, hbt}}."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    rows = table.get("corner")
    if not rows:
        raise ValueError(f"{path} has no [[corner]] table")
    result = {}
    for row in rows:
        missing = {"name", "process", "vdd", "temp"} - row.keys()
        if missing:
            raise ValueError(f"{path}: corner {row.get('name', '?')} lacks {', '.join(sorted(missing))}")
        result[row["name"]] = {key: value for key, value in row.items() if key != "name"}
    return result
