"""Drawn device area of each block, and the area of the blocks not drawn estimated from it."""

import argparse
import json
import re
from pathlib import Path

from bazca.constants import ROOT
from bazca.netlist import MOS

BLOCKS = ("charge_amplifier", "second_stage", "sample_hold", "bias")
DRAWN = "charge_amplifier"
PARAMETER = re.compile(r"\b(w|l|ng)=([\d.]+)(u?)", re.I)


def device_area_um2(block):
    """Sum of the gate (W L), MIM (w l) and rppd (w l) areas of a block's devices, um^2."""
    total = 0.0
    for line in (ROOT / "circuits" / f"{block}.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or words[0][0].lower() != "x":
            continue
        model = next((word.lower() for word in words[1:] if "=" not in word and not word[0].isdigit()
                      and word.lower() in MOS + ("cap_cmim", "rppd")), None)
        if model is None:
            continue
        values = {name.lower(): float(number) for name, number, _ in PARAMETER.findall(line.split(";")[0])}
        total += values["w"] * values["l"]
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", type=Path, help="report.json of the drawn block's signoff run")
    arguments = parser.parse_args()
    figures = json.loads(arguments.report.read_text())["figures"]
    drawn = float(figures[f"{DRAWN}.area_um2"])
    areas = {block: device_area_um2(block) for block in BLOCKS}
    ratio = drawn / areas[DRAWN]
    print(f"{DRAWN}: drawn {drawn:.0f} um2, device area {areas[DRAWN]:.0f} um2, ratio {ratio:.2f}")
    for block in BLOCKS[1:]:
        print(f"{block}: device area {areas[block]:.0f} um2, estimated {areas[block] * ratio:.0f} um2")


if __name__ == "__main__":
    main()
