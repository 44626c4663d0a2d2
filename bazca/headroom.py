"""Headroom of every transistor of the channel at each corner, and each switch's on-resistance.

Runs outside CI: `make headroom`. The channel cannot be solved at DC outside reset, because
IN and the stage-2 input then have no DC path, so the margins are read from a short transient:
once at the end of the power-up reset (every reset switch closed, SHR and SHS tracking) and once
with a full-scale charge on the CSA while SHS tracks.
"""

import argparse
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from bazca import devices
from bazca.constants import FULL_SCALE, POWER_UP_RESET, corners
from bazca.netlist import LEAVES, MOS, flatten, parse
from bazca.rawfile import read_raw

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
TOP_NETS = "vdd 0 in range rst rst2 shr shs outr outs".split()
ON_OHMS = 1e6                    # a switch counts as on below this

# TIMELINE (seconds): supply ramp and power-up reset, then one full-scale event
EDGES = {
    "rst": [(0, 1), (POWER_UP_RESET, 1), (POWER_UP_RESET + 2e-9, 0)],
    "rst2": [(0, 1), (POWER_UP_RESET + 150e-9, 1), (POWER_UP_RESET + 152e-9, 0)],
    "shr": [(0, 1), (POWER_UP_RESET + 580e-9, 1), (POWER_UP_RESET + 582e-9, 0)],
    "shs": [(0, 1), (POWER_UP_RESET, 1), (POWER_UP_RESET + 2e-9, 0),
            (POWER_UP_RESET + 650e-9, 0), (POWER_UP_RESET + 652e-9, 1)],
}
CHARGE = (POWER_UP_RESET + 610e-9, POWER_UP_RESET + 630e-9)
INSTANTS = {"reset": POWER_UP_RESET - 100e-9, "full": POWER_UP_RESET + 1800e-9}
QUANTITIES = ("vds", "vdss", "gds")


def deck(corner, setting, range_high, channel, nodes):
    passive = {key: setting.get(key, "typ") for key in ("res", "cap")}
    lines = [f"headroom {corner}",
             f".lib {KIT}/models/cornerMOSlv.lib mos_{setting['process']}",
             f".lib {KIT}/models/cornerRES.lib res_{passive['res']}",
             f".lib {KIT}/models/cornerCAP.lib cap_{passive['cap']}",
             f".temp {setting['temp']}", f".param vdd={setting['vdd']}"]
    lines += [f".include {Path.cwd() / 'circuits' / leaf}.spice" for leaf in LEAVES]
    lines += ["VDD vdd 0 PWL(0 0 1u {vdd})", "Cdet in 0 2p",
              f"Vrange range_drive 0 {'{vdd}' if range_high else 0}",
              "Rrange range_drive range 200"]
    for pin, points in EDGES.items():
        corners_text = " ".join(f"{time * 1e9:.1f}n {'{vdd}' if level else 0}" for time, level in points)
        lines += [f"V{pin} {pin}_drive 0 PWL({corners_text})", f"R{pin} {pin}_drive {pin} 200"]
    full = FULL_SCALE["high" if range_high else "low"]
    level = full / (CHARGE[1] - CHARGE[0] - 2e-9)
    start, end = (time * 1e9 for time in CHARGE)
    lines.append(f"Idet in 0 PWL(0 0 {start:.1f}n 0 {start + 2:.1f}n {level:.6g} {end - 2:.1f}n {level:.6g} {end:.1f}n 0)")
    lines += [f"Xchannel {' '.join(TOP_NETS)} channel",
              "Coutr outr 0 1p", "Couts outs 0 1p", ".option method=gear reltol=1e-4"]
    saved = [f"@n.{path}.n{model}[{quantity}]" for path, (model, _) in channel.items() for quantity in QUANTITIES]
    saved += [f"v({node})" for node in nodes]
    for index in range(0, len(saved), 8):
        lines.append(".save " + " ".join(saved[index:index + 8]))
    lines += [f".tran 5n {(INSTANTS['full'] + 50e-9) * 1e6:.3f}u 0 10n", ".control", "run",
              "write headroom.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_points(corner, setting, range_high, channel, nodes, folder):
    """Vds, Vdsat and gds of every device, and the switch node voltages, at each instant."""
    path = folder / f"{corner}.sp"
    path.write_text(deck(corner, setting, range_high, channel, nodes))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {KIT}/osdi/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed at {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    plot = read_raw(folder / "headroom.raw")[0]

    def vector(name):
        # ngspice files a saved voltage-like device quantity under v(...)
        for key in (name.lower(), f"v({name})".lower()):
            if key in plot.vectors:
                return plot.vectors[key]
        raise SystemExit(f"{corner}: {name} is missing from the headroom run")

    values = {}
    for instant, time in INSTANTS.items():
        for path_name, (model, _) in channel.items():
            device = f"@n.{path_name}.n{model}"
            values[(path_name, instant)] = tuple(
                float(np.interp(time, plot.scale, vector(f"{device}[{quantity}]"))) for quantity in QUANTITIES)
        for node in nodes:
            values[(node, instant)] = float(np.interp(time, plot.scale, vector(f"v({node})")))
    return values


def source_voltage(model, terminals, levels):
    """Channel end that sets the gate drive: the lower terminal of an NMOS, the higher of a PMOS."""
    pair = [0.0 if node == "0" else levels[node] for node in (terminals[0], terminals[2])]
    return min(pair) if model == "sg13_lv_nmos" else max(pair)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()

    devices.check(Path.cwd())
    channel = {path: entry for path, entry in
               flatten(parse([Path("circuits") / f"{leaf}.spice" for leaf in LEAVES]), "channel", "xchannel",
                       TOP_NETS).items() if entry[0] in MOS}
    switches = {f"xchannel.{name}" for name in devices.SWITCHES}
    logic = {f"xchannel.{name}" for name in devices.LOGIC}
    nodes = sorted({node for path in switches for node in channel[path][1][:3] if node != "0"})

    margins, switch_samples = {}, {}
    with tempfile.TemporaryDirectory() as scratch:
        for corner, setting in corners().items():
            for range_name in ("high", "low"):
                values = operating_points(corner, setting, range_name == "high", channel, nodes, Path(scratch))
                for instant in INSTANTS:
                    where = (corner, f"{range_name} {instant}")
                    levels = {node: values[(node, instant)] for node in nodes}
                    for path, (model, terminals) in channel.items():
                        vds, vdss, gds = values[(path, instant)]
                        margins.setdefault(path, {})[where] = abs(vds) - abs(vdss)
                        if path in switches and gds > 1 / ON_OHMS:
                            source = source_voltage(model, terminals, levels)
                            drive = setting["vdd"] - source if model == "sg13_lv_nmos" else source
                            switch_samples.setdefault(path, []).append((drive, source, 1 / gds, where))

    print(f"{'device':34} {'role':7} {'worst Vds-Vdsat (mV)':>21} {'at':>22}")
    for path, results in margins.items():
        role = "switch" if path in switches else "logic" if path in logic else "analog"
        where = min(results, key=results.get)
        margin = results[where]
        flag = "  below saturation" if margin < 0 and role == "analog" else ""
        print(f"{path:34} {role:7} {margin * 1e3:21.1f} {where[0] + ' ' + where[1]:>22}{flag}")

    # An on NMOS switch has its gate at VDD, so its drive is least where its source sits
    # highest against the corner's supply (ss_hot for the hold switches); an on PMOS switch
    # has its gate at VSS. The largest on-resistance seen anywhere is printed beside it.
    print(f"\n{'switch':34} {'on-resistance (ohm)':>20} {'source (V)':>11} {'drive (V)':>10} {'at':>22}"
          f" {'largest (ohm)':>14}")
    for path in sorted(switches):
        samples = switch_samples.get(path)
        if not samples:
            raise SystemExit(f"{path} is never on in the headroom runs")
        drive, source, resistance, where = min(samples, key=lambda sample: sample[0])
        largest = max(sample[2] for sample in samples)
        print(f"{path:34} {resistance:20.4g} {source:11.3f} {drive:10.3f} {where[0] + ' ' + where[1]:>22}"
              f" {largest:14.4g}")


if __name__ == "__main__":
    main()
