"""DC headroom of every transistor of the channel at each corner, and each switch's on-resistance.

Runs outside CI: `make headroom`. Each corner's operating point is taken with the channel in
its signal phase (RST, RST2 and SHS low, SHR high) and once more in reset (RST, RST2 high).
"""

import argparse
import re
import subprocess
import tempfile
from pathlib import Path

from bazca.measure import worst

KIT = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice"
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "ss_cold": ("ss", 1.08, -20, "wcs"),
    "ss_hot": ("ss", 1.08, 85, "wcs"),
    "ff_hot": ("ff", 1.32, 85, "bcs"),
}
LEAVES = ["bias", "charge_amplifier", "second_stage", "sample_hold", "channel"]
PHASES = {
    "signal": {"rst": 0, "rst2": 0, "shr": 1, "shs": 0},
    "reset": {"rst": 1, "rst2": 1, "shr": 0, "shs": 0},
}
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


def deck(corner, phase, devices, root):
    process, vdd, temp, passive = CORNERS[corner]
    lines = [f"headroom {corner} {phase}",
             f".lib {KIT}/models/cornerMOSlv.lib mos_{process}",
             f".lib {KIT}/models/cornerRES.lib res_{passive}",
             f".lib {KIT}/models/cornerCAP.lib cap_{passive}",
             f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".include {root}/circuits/{leaf}.spice" for leaf in LEAVES]
    lines += ["VDD vdd 0 {vdd}", "Cdet in 0 2p", "Vrange range 0 {vdd}"]
    for pin, level in PHASES[phase].items():
        lines.append(f"V{pin} {pin} 0 {'{vdd}' if level else 0}")
    lines += ["Xchannel vdd 0 in range rst rst2 shr shs outr outs channel",
              "Coutr outr 0 1p", "Couts outs 0 1p", ".option method=gear reltol=1e-4", ".control", "op"]
    for path, kind in devices:
        device = f"@n{path[1:]}.n{kind}"
        for quantity in ("vds", "vdss", "gds", "ids"):
            lines.append(f"print {device}[{quantity}]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(corner, phase, devices, root, folder):
    path = folder / f"{corner}_{phase}.sp"
    path.write_text(deck(corner, phase, devices, root))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {KIT}/osdi/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed at {corner} {phase}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    values = {}
    for match in re.finditer(r"@n(\S+)\[(\w+)\] = (\S+)", result.stdout):
        values[(match.group(1).lower(), match.group(2))] = float(match.group(3))
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=Path.cwd())
    parser.add_argument("--switch-pattern", default=r"\.xs\w*$|\.xsw\w*$",
                        help="regular expression that marks a switch's instance name")
    arguments = parser.parse_args()
    root = arguments.root.resolve()

    cells = subcircuits([root / "circuits" / f"{leaf}.spice" for leaf in LEAVES])
    devices = list(transistors(cells, "channel", ".xchannel"))
    switches = re.compile(arguments.switch_pattern)
    table = {}
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        for corner in CORNERS:
            for phase in PHASES:
                values = operating_point(corner, phase, devices, root, folder)
                for path, kind in devices:
                    key = f"{path[1:]}.n{kind}".lower()
                    vds, vdss = abs(values[(key, "vds")]), abs(values[(key, "vdss")])
                    gds, ids = values[(key, "gds")], abs(values[(key, "ids")])
                    table.setdefault(path, {})[(corner, phase)] = (vds - vdss, 1 / gds if gds > 0 else float("inf"), ids)

    print(f"{'device':52} {'worst Vds-Vdsat (mV)':>21} {'at':>16}  {'Ron ss_cold (ohm)':>17}")
    for path, results in table.items():
        margins = {where: value[0] for where, value in results.items()}
        margin = worst(margins.values(), "min")
        where = min(margins, key=margins.get)
        is_switch = bool(switches.search(path))
        ron = min(results[("ss_cold", phase)][1] for phase in PHASES) if is_switch else None
        text = f"{ron:17.4g}" if is_switch else " " * 17
        print(f"{path:52} {margin * 1e3:21.1f} {where[0] + ' ' + where[1]:>16}  {text}")


if __name__ == "__main__":
    main()
