"""Schematic devices of a cell found again among the devices of its extracted netlist."""

from bazca.netlist import MOS


def signature(nodes, model):
    """What a MOS device keeps through extraction: model, gate, body and its channel's two nets in either order."""
    drain, gate, source, body = nodes
    return model, gate, body, frozenset((drain, source))


def signatures(instances):
    return {name: signature(nodes, model) for name, nodes, model in instances if model in MOS}


def device_map(schematic, extracted, names):
    """Extracted instances of each named schematic device: {name: [instance, ...]}.

    `schematic` and `extracted` are the instances of one cell as bazca.netlist.parse gives them,
    [(instance, nodes, model), ...] in lower case. A device that kept its own name maps to itself.
    """
    models = {name: model for name, _, model in schematic}
    circuit = signatures(schematic)
    layout = signatures(extracted)
    found = {}
    for name in names:
        if name not in models:
            raise KeyError(f"{name} is not in the schematic")
        if name not in circuit:
            raise ValueError(f"{name} is a {models[name]}; only MOS devices are found again by their nets")
        key = circuit[name]

        if name in layout:
            if layout[name] != key:
                raise ValueError(f"{name} has other nets or another model than in the schematic")
            found[name] = [name]
            continue

        # Two schematic devices on the same nets would share every finger.
        twins = [other for other, twin in circuit.items() if other != name and twin == key]
        if twins:
            raise ValueError(f"{name} and {', '.join(twins)} sit on the same nets, so their fingers cannot be told apart")
        fingers = [instance for instance, finger in layout.items() if finger == key]
        if not fingers:
            model, gate, body, channel = key
            raise KeyError(f"{name} ({model}, gate {gate}, body {body}, channel {' '.join(sorted(channel))}) "
                           "has no device in the extracted netlist")
        found[name] = fingers
    return found


def wiring_ff(lines, cell, net):
    """Total wiring capacitance on `net` in subcircuit `cell` of a netlist's lines, in fF (0 for a schematic)."""
    inside, total = False, 0.0
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c") and len(words) >= 4 and net in (words[1].lower(), words[2].lower()):
            total += float(words[3]) * 1e15
    return total
