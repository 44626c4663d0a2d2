"""Instances of the channel's subcircuits, read from the netlists in circuits/."""

from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
LEAVES = ("bias", "charge_amplifier", "second_stage", "sample_hold", "channel")


def subcircuits(paths):
    """Instances of each subcircuit: {cell: [(instance, child cell), ...]}, names in lower case."""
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
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1].lower()
                cells[current] = []
            elif words[0].lower().startswith(".ends"):
                current = None
            elif current and words[0][0].lower() == "x":
                cell = next(word for word in reversed(words) if "=" not in word)
                cells[current].append((words[0].lower(), cell.lower()))
    return cells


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
