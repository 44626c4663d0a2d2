"""Instances of the channel's subcircuits, read from the netlists in circuits/."""

from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
LEAVES = ("bias", "charge_amplifier", "second_stage", "sample_hold", "channel")


def subcircuits(paths):
    """Instances of each subcircuit: {cell: [(instance, child cell), ...]}, names in lower case."""
    return {cell: [(name, child) for name, _, child in instances] for cell, (_, instances) in parse(paths).items()}


def channel_cells(root):
    return subcircuits([Path(root) / "circuits" / f"{leaf}.spice" for leaf in LEAVES])


def devices(cells, cell="channel", prefix=""):
    """Every leaf instance below `cell`: {path: model cell}, paths like xcsa.xmp1."""
    found = {}
    for name, child in cells.get(cell, []):
        path = f"{prefix}.{name}" if prefix else name
        if child in cells:
            found.update(devices(cells, child, path))
        else:
            found[path] = child
    return found


def parse(paths):
    """Ports and instances of each subcircuit: {cell: (ports, [(instance, nodes, child cell), ...])}."""
    cells = {}
    current = None
    for path in paths:
        joined = []
        for line in Path(path).read_text().splitlines():
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split(";")[0].lower().split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                current = words[1]
                cells[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0].startswith(".ends"):
                current = None
            elif current and words[0][0] == "x":
                positional = [word for word in words[1:] if "=" not in word]
                cells[current][1].append((words[0], positional[:-1], positional[-1]))
    return cells


def flatten(cells, cell, prefix, nets):
    """Every leaf instance below `cell` with its nodes as ngspice names them after expansion.

    `nets` maps the ports of `cell` to the nets of the level above; returns {path: (model, nodes)}.
    """
    ports, instances = cells[cell]
    if len(ports) != len(nets):
        raise ValueError(f"{prefix}: {cell} has {len(ports)} ports, the instance gives {len(nets)} nets")
    mapping = dict(zip(ports, nets))

    def net(name):
        return "0" if name == "0" else mapping.get(name, f"{prefix}.{name}")

    found = {}
    for name, nodes, child in instances:
        local = [net(node) for node in nodes]
        path = f"{prefix}.{name}"
        if child in cells:
            found.update(flatten(cells, child, path, local))
        else:
            found[path] = (child, local)
    return found
