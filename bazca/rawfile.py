"""Reader for ngspice raw files, binary and ASCII."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, truncated or not in the ngspice format."""


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    names: list
    vectors: dict = field(default_factory=dict)

    @property
    def scale_name(self):
        return self.names[0]

    @property
    def scale(self):
        return self.vectors[self.names[0]]

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise KeyError(f"no vector {name!r} in plot {self.name!r}; it has {', '.join(self.names)}")
        return self.vectors[key]


def _header(data, position):
    """Read header lines up to 'Binary:' or 'Values:'; return fields, variables and the data offset."""
    fields = {}
    variables = []
    in_variables = False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError("header ends before its data")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        stripped = line.strip()
        if stripped in ("Binary:", "Values:"):
            return fields, variables, stripped[:-1].lower(), position
        if stripped == "Variables:":
            in_variables = True
            continue
        if in_variables and line[:1] in ("\t", " ") and stripped:
            parts = stripped.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RawFileError(f"garbled variable line {line!r}")
            variables.append(parts[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"garbled header line {line!r}")
        in_variables = False
        fields[key.strip().lower()] = value.strip()


def read_raw(path):
    """Return the list of plots in an ngspice raw file; raise RawFileError on any defect."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data:
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        fields, variables, kind, position = _header(data, position)
        try:
            count = int(fields["no. variables"])
            points = int(fields["no. points"])
        except (KeyError, ValueError) as error:
            raise RawFileError(f"{path}: header lacks the variable or point count") from error
        if count != len(variables) or count == 0:
            raise RawFileError(f"{path}: header names {len(variables)} variables, expects {count}")
        is_complex = "complex" in fields.get("flags", "")
        width = 2 if is_complex else 1

        if kind == "binary":
            size = points * count * width * 8
            if position + size > len(data):
                raise RawFileError(f"{path}: truncated, {len(data) - position} of {size} data bytes")
            table = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
            position += size
            table = table.reshape(points, count * width)
            if is_complex:
                table = table[:, 0::2] + 1j * table[:, 1::2]
        else:
            table, position = _ascii_values(data, position, points, count, is_complex, path)

        if not np.all(np.isfinite(table)):
            raise RawFileError(f"{path}: data holds NaN or infinity")
        plot = Plot(fields.get("title", ""), fields.get("plotname", ""), is_complex, variables)
        plot.vectors = {name: table[:, index].copy() for index, name in enumerate(variables)}
        plots.append(plot)

    if not plots:
        raise RawFileError(f"{path}: no plot in raw file")
    return plots


def _ascii_values(data, position, points, count, is_complex, path):
    words = []
    needed = points * count
    lines = data[position:].split(b"\n")
    used = 0
    for line in lines:
        used += len(line) + 1
        text = line.decode("ascii", errors="replace").strip()
        if not text:
            continue
        parts = text.split()
        if len(words) % count == 0:
            parts = parts[1:]
        for part in parts:
            if is_complex:
                real, _, imaginary = part.partition(",")
                words.append(complex(float(real), float(imaginary or 0)))
            else:
                words.append(float(part))
        if len(words) >= needed:
            break
    if len(words) < needed:
        raise RawFileError(f"{path}: truncated, {len(words)} of {needed} values")
    table = np.array(words[:needed]).reshape(points, count)
    return table, position + used


def find_plot(plots, name):
    """Return the first plot whose name contains `name` (case folded)."""
    for plot in plots:
        if name.lower() in plot.name.lower():
            return plot
    raise RawFileError(f"no {name!r} plot; plots are {[plot.name for plot in plots]}")
