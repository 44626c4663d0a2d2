"""Headroom of every transistor of the channel at each corner, and each switch's on-resistance.

Runs outside CI: `make headroom`. The channel cannot be solved at DC outside reset, because
IN and the stage-2 input then have no DC path, so the margins are read from a short transient:
once at the end of reset (every reset switch closed, SHR tracking) and once with a full-scale
charge on the CSA while SHS tracks.
"""

import argparse
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from bazca.measure import worst
from bazca.rawfile import read_raw

KIT = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice"
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "ss_cold": ("ss", 1.08, -20, "wcs"),
    "ss_hot": ("ss", 1.08, 85, "wcs"),
    "ff_hot": ("ff", 1.32, 85, "bcs"),
}
LEAVES = ["bias", "charge_amplifier", "second_stage", "sample_hold", "channel"]
FULL_SCALE = 15e-15

# TIMELINE (seconds): supply ramp, reset, one full-scale event
RESET_END = 8e-6
EDGES = {
    "rst": [(0, 1), (RESET_END, 1), (RESET_END + 2e-9, 0)],
    "rst2": [(0, 1), (RESET_END + 150e-9, 1), (RESET_END + 152e-9, 0)],
    "shr": [(0, 1), (RESET_END + 580e-9, 1), (RESET_END + 582e-9, 0)],
    "shs": [(0, 0), (RESET_END + 650e-9, 0), (RESET_END + 652e-9, 1)],
}
CHARGE = (RESET_END + 610e-9, RESET_END + 630e-9)
INSTANTS = {"reset": RESET_END - 100e-9, "full": RESET_END + 1800e-9}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def subcircuits(paths):
    """Instances of each subcircuit: (name, cell) pairs."""
    cells = {}
    current = None
    for path in paths:
        lines = Path(path).read_text().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split(";")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                cells[current] = []
            elif words[0].lower().startswith(".ends"):
                current = None
            elif current and words[0][0].lower() == "x":
                cell = next(word for word in reversed(words) if "=" not in word)
                cells[current].append((words[0].lower(), cell))
    return cells


def transistors(cells, cell, prefix):
    for name, child in cells.get(cell, []):
        if child in MOS:
            yield f"{prefix}.{name}", child
        else:
            yield from transistors(cells, child, f"{prefix}.{name}")


def deck(corner, range_high, devices, root):
    process, vdd, temp, passive = CORNERS[corner]
    lines = [f"headroom {corner}",
             f".lib {KIT}/models/cornerMOSlv.lib mos_{process}",
             f".lib {KIT}/models/cornerRES.lib res_{passive}",
             f".lib {KIT}/models/cornerCAP.lib cap_{passive}",
             f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".include {root}/circuits/{leaf}.spice" for leaf in LEAVES]
    lines += ["VDD vdd 0 PWL(0 0 1u {vdd})", "Cdet in 0 2p",
              f"Vrange range_drive 0 {'{vdd}' if range_high else 0}",
              "Rrange range_drive range 200"]
    for pin, points in EDGES.items():
        corners = " ".join(f"{time * 1e9:.1f}n {'{vdd}' if level else 0}" for time, level in points)
        lines += [f"V{pin} {pin}_drive 0 PWL({corners})", f"R{pin} {pin}_drive {pin} 200"]
    level = FULL_SCALE * (1 if range_high else 10) / (CHARGE[1] - CHARGE[0] - 2e-9)
    start, end = (time * 1e9 for time in CHARGE)
    lines.append(f"Idet in 0 PWL(0 0 {start:.1f}n 0 {start + 2:.1f}n {level:.6g} {end - 2:.1f}n {level:.6g} {end:.1f}n 0)")
    lines += ["Xchannel vdd 0 in range rst rst2 shr shs outr outs channel",
              "Coutr outr 0 1p", "Couts outs 0 1p", ".option method=gear reltol=1e-4"]
    saved = [f"@n{path}.n{kind}[{quantity}]" for path, kind in devices for quantity in ("vds", "vdss", "gds")]
    for index in range(0, len(saved), 8):
        lines.append(".save " + " ".join(saved[index:index + 8]))
    lines += [f".tran 5n {(INSTANTS['full'] + 50e-9) * 1e6:.3f}u 0 10n", ".control", "run",
              "write headroom.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_points(corner, range_high, devices, root, folder):
    """Vds, Vdsat and gds of every device at each instant of the timeline."""
    path = folder / f"{corner}.sp"
    path.write_text(deck(corner, range_high, devices, root))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {KIT}/osdi/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed at {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    plot = read_raw(folder / "headroom.raw")[0]

    def vector(name):
        # ngspice files a saved voltage-like device quantity under v(...)
        return plot.vectors.get(name.lower(), plot.vectors.get(f"v({name})".lower()))

    values = {}
    for instant, time in INSTANTS.items():
        for path_name, kind in devices:
            device = f"@n{path_name}.n{kind}"
            values[(path_name, instant)] = tuple(
                float(np.interp(time, plot.scale, vector(f"{device}[{quantity}]"))) for quantity in ("vds", "vdss", "gds"))
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=Path.cwd())
    parser.add_argument("--switch-pattern", default=r"\.xs\w*$",
                        help="regular expression that marks a switch's instance name")
    parser.add_argument("--logic-pattern", default=r"\.x[id]\w*$",
                        help="regular expression that marks inverters and switch dummies")
    arguments = parser.parse_args()
    root = arguments.root.resolve()

    cells = subcircuits([root / "circuits" / f"{leaf}.spice" for leaf in LEAVES])
    devices = list(transistors(cells, "channel", ".xchannel"))
    switches = re.compile(arguments.switch_pattern)
    logic = re.compile(arguments.logic_pattern)
    margins, resistance = {}, {}
    with tempfile.TemporaryDirectory() as scratch:
        for corner in CORNERS:
            for range_name in ("high", "low"):
                values = operating_points(corner, range_name == "high", devices, root, Path(scratch))
                for (path, instant), (vds, vdss, gds) in values.items():
                    margins.setdefault(path, {})[(corner, f"{range_name} {instant}")] = abs(vds) - abs(vdss)
                    if corner == "ss_cold":
                        resistance.setdefault(path, []).append(1 / gds if gds > 0 else float("inf"))

    print(f"{'device':40} {'worst Vds-Vdsat (mV)':>21} {'at':>19}")
    for path, results in margins.items():
        if switches.search(path) or logic.search(path):
            continue
        margin = worst(results.values(), "min")
        where = min(results, key=results.get)
        flag = "" if margin >= 0 else "  below saturation"
        print(f"{path:40} {margin * 1e3:21.1f} {where[0] + ' ' + where[1]:>19}{flag}")

    print(f"\n{'switch':40} {'on-resistance at ss_cold (ohm)':>31}")
    for path in margins:
        if switches.search(path):
            print(f"{path:40} {min(resistance[path]):31.4g}")


if __name__ == "__main__":
    main()
