"""The enc bench: benches/enc.sp on the netlists that signoff gives, with the named CSA devices found by their nets."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from bazca import devices
from bazca.constants import ROOT
from bazca.extracted import device_map, wiring_ff
from bazca.netlist import devices as leaf_devices, parse, subcircuits
from bazca.post import enc

DECK = ROOT / "benches" / "enc.sp"
CONFIG = ROOT / "signoff" / "bazca.toml"
CSA = "xcsa"

# ngspice reads the .spiceinit of its working folder in place of the one that signoff points to,
# so the settings of signoff's own deck runs are added to the kit's file.
SETTINGS = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")

RESULTS = ("enc_levels.raw", "enc_noise.raw", "enc_noise_v2.raw", "enc_noise_hs.raw", "enc_noise_5pf.raw",
           "enc_gain.raw", "enc_gain_5pf.raw", "enc_checks.raw")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such (vector|command)|"
                   r"could not find include file|undefined parameter", re.I)
FIGURE = re.compile(r"[a-z_]\w* = \S+", re.I)


def setting(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{name} is not set; the enc bench runs under signoff sim or signoff run")
    return Path(value)


def named_devices():
    """CSA devices that the device table names, without the instance prefix."""
    members = set(devices.GATES.values())
    for table in (devices.HELD_PATHS, devices.NOISE_GROUPS):
        members.update(member for group in table.values() for member in group)
    return sorted(member.split(".", 1)[1] for member in members if member.startswith(CSA + ".") and "*" not in member)


def name_map(netlist):
    """Simulated instances of each named CSA device, as paths below the channel: {xcsa.xmp1: [xcsa.x8, ...]}."""
    schematic = parse([ROOT / "circuits" / "charge_amplifier.spice"])["charge_amplifier"][1]
    cells = parse([netlist])
    if "charge_amplifier" not in cells:
        raise KeyError(f"{netlist} holds no charge_amplifier")
    found = device_map(schematic, cells["charge_amplifier"][1], named_devices())
    return {f"{CSA}.{name}": [f"{CSA}.{instance}" for instance in fingers] for name, fingers in found.items()}


def probes(names, models):
    """Switch conductances and pair gate currents, each summed over a device's fingers, and the list $probes."""
    wanted = [("gds", member) for member in sorted({member for path in devices.HELD_PATHS.values() for member in path})]
    wanted += [("ige", member) for member in sorted(devices.GATES.values())]
    lines = []
    for quantity, member in wanted:
        vector = devices.probe_vector(quantity, member)
        lines.append(f"let {vector} = 0")
        lines += [f"let {vector} = {vector} + {devices.mos_probe(finger, models, quantity)}"
                  for finger in names.get(member, [member])]
    lines.append(f"set probes = ( {' '.join(devices.probe_vector(*pair) for pair in wanted)} )")
    return "\n".join(lines) + "\n"


def missing_options(header):
    """[spice] options of the configuration that the header does not set."""
    with open(CONFIG, "rb") as handle:
        wanted = tomllib.load(handle).get("spice", {}).get("options", "").split()
    given = {word.lower() for line in header.read_text().splitlines() if line.lower().startswith(".option")
             for word in line.split()[1:]}
    return [word for word in wanted if word.lower() not in given]


def deck(header, netlist, source=DECK):
    """A bench deck with the header and the netlist in place of its cells, and its other project files by whole path."""
    cells = parse([netlist])
    options = missing_options(header)
    lines = source.read_text().splitlines()
    text, placed = lines[:1], False
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1].strip("\"'"))
            if path.parent == Path("circuits") and path.stem in cells:
                if not placed:
                    text += [f'.include "{header}"', f'.include "{netlist}"']
                    text += [f".options {' '.join(options)}"] if options else []
                    placed = True
                continue
            if (ROOT / path).is_file():
                line = f'.include "{ROOT / path}"'
        text.append(line)
    if not placed:
        raise KeyError(f"{source} includes none of the cells in {netlist}")
    return "\n".join(text) + "\n"


def simulate(folder, name="enc.sp", results=RESULTS):
    """Run deck `name` in `folder`; returns the log. Fails unless every file in `results` is written."""
    kit_init = setting("PDK_ROOT") / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(kit_init.read_text() + "\n".join(SETTINGS) + "\n")
    for result in results:
        (folder / result).unlink(missing_ok=True)

    # The kit's start-up file finds its OSDI models through $PDK_ROOT/$PDK.
    environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder)}
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")

    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if done.returncode or errors:
        sys.exit(f"ngspice exited with {done.returncode}: {'; '.join(errors[:3]) or 'no error line'}; "
                 f"see {folder / 'run.log'}")
    missing = [result for result in results if not (folder / result).is_file()]
    if missing:
        sys.exit(f"ngspice wrote no {', '.join(missing)}; see {folder / 'run.log'}")
    return text


def run(folder, header, netlist):
    """The enc deck in `folder`; returns the CSA name map and the deck's log."""
    try:
        names = name_map(netlist)
        text = deck(header, netlist)
    except (KeyError, ValueError) as error:
        sys.exit(f"enc bench: {error.args[0]}")
    models = leaf_devices(subcircuits([ROOT / "circuits" / "channel.spice", netlist]))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "enc_probes.inc").write_text(probes(names, models))
    (folder / "enc.sp").write_text(text)
    return names, simulate(folder)


def main():
    folder, header, netlist = (setting(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    names, log = run(folder, header, netlist)

    # FIGURES OF THE DECK, THEN OF THE POST
    for line in dict.fromkeys(line.strip() for line in log.splitlines()):
        if FIGURE.fullmatch(line):
            print(line, flush=True)
    lines = netlist.read_text().splitlines()
    for net in ("in", "refg"):
        print(f"{net}_wiring_ff = {wiring_ff(lines, 'charge_amplifier', net):.4g}", flush=True)
    enc.main(names)


if __name__ == "__main__":
    main()
