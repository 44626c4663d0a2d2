"""Device names that the measurement code relies on, as instance paths below the channel.

Every name here must exist in circuits/, or the enc bench and the post scripts stop.
"""

from bazca.netlist import MOS, channel_cells, devices

# OFF SWITCHES THAT FORM THE DC PATH OF EACH HELD NODE
HELD_PATHS = {
    "in": ("xcsa.xsrst",),
    "ref": ("xcsa.xsref",),
    "lowcap": ("xcsa.xsrange", "xcsa.xsrangep", "xcsa.xsrr"),
    "compx": ("xcsa.xscr", "xcsa.xscs"),
    "x": ("xstage2.xsr", "xstage2.xsrp"),
    "vr": ("xstage2.xsv", "xstage2.xsvp"),
}

# SWITCHES AND LOGIC
# Switches get their on-resistance printed by make headroom; logic (inverters and
# switch dummies) is listed without a saturation flag.
SWITCHES = ("xcsa.xsrst", "xcsa.xsrange", "xcsa.xsrangep", "xcsa.xsrr", "xcsa.xsref", "xcsa.xscr", "xcsa.xscs",
            "xstage2.xsr", "xstage2.xsrp", "xstage2.xsv", "xstage2.xsvp", "xstage2.xbyn", "xstage2.xbyp",
            "xhold.xswr", "xhold.xsws")
LOGIC = ("xcsa.xirp", "xcsa.xirn", "xcsa.xisp", "xcsa.xisn", "xcsa.xilp", "xcsa.xiln",
         "xstage2.xdr", "xstage2.xdrp", "xstage2.xdv", "xstage2.xdvp", "xstage2.xip", "xstage2.xin",
         "xhold.xdwr", "xhold.xdws", "xhold.xipr", "xhold.xinr", "xhold.xips", "xhold.xins",
         "xcsa.xipp", "xcsa.xipn", "xstage2.xipp", "xstage2.xipn",
         "xbias.xia1p", "xbias.xia1n", "xbias.xia2p", "xbias.xia2n", "xbias.xia3p", "xbias.xia3n")

# INPUT PAIR GATE CURRENT
GATES = {"in": "xcsa.xmp1", "ref": "xcsa.xmp2"}

# NOISE GROUPS
# A pattern ending in ".*" takes every device below it that no named group holds.
# Top-level names (no dot) are testbench elements. The diode that biases both follower
# sources (XMBS, XMBK) is counted with the followers.
NOISE_GROUPS = {
    "input_pair": ("xcsa.xmp1", "xcsa.xmp2"),
    "sinks": ("xcsa.xmn1", "xcsa.xmn2"),
    "top_mirror": ("xcsa.xmpm1", "xcsa.xmpm2"),
    "csa_other": ("xcsa.*",),
    "stage2": ("xstage2.*",),
    "bias": ("xbias.*",),
    "hold_switches": ("xhold.xswr", "xhold.xdwr", "xhold.xsws", "xhold.xdws",
                      "xhold.xipr", "xhold.xinr", "xhold.xips", "xhold.xins", "xhold.xchr", "xhold.xchs"),
    "followers": ("xhold.xmfr", "xhold.xmsr", "xhold.xmkr", "xhold.xmfs", "xhold.xmss", "xhold.xmks",
                  "xhold.xmbs", "xhold.xmbk"),
    "leakage": ("rleak",),
    "testbench": ("*",),
}

# SIGNAL HALF
# Its own devices count twice with a flat weight, the second time for the matching reset half.
SIGNAL_HALF = ("xhold.xsws", "xhold.xdws", "xhold.xmfs", "xhold.xmss", "xhold.xmks")


def listed():
    """Every device named in this table."""
    names = set(GATES.values()) | set(SIGNAL_HALF) | set(SWITCHES) | set(LOGIC)
    for group in (HELD_PATHS, NOISE_GROUPS):
        for members in group.values():
            names.update(name for name in members if "*" not in name and "." in name)
    return sorted(names)


def check(root):
    """Model cell of every listed device; raises KeyError naming those missing from circuits/."""
    found = devices(channel_cells(root))
    missing = [name for name in listed() if name not in found]
    if missing:
        raise KeyError(f"devices missing from circuits/: {', '.join(missing)}")
    return {name: found[name] for name in listed()}


def mos_probe(name, cells, quantity):
    """ngspice reference to an operating-point quantity of a listed MOS device below xchannel."""
    model = cells[name]
    if model not in MOS:
        raise ValueError(f"{name} is a {model}, not a MOS device")
    return f"@n.xchannel.{name}.n{model}[{quantity}]"


def probe_vector(quantity, name):
    """Vector name of one operating-point probe in the enc bench."""
    return f"{quantity}_{name.replace('.', '_')}"
