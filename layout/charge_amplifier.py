import os
import sys
import tempfile

import gdstk

# LAYERS (layer, datatype)
GATPOLY, CONT, NWELL, NBURIED, TEXT = (5, 0), (6, 0), (31, 0), (32, 0), (63, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
LABEL_TYPE = 25
METALS = [M1, M2, M3, M4, M5, TM1]
VIAS = [VIA1, VIA2, VIA3, VIA4, TVIA1]

PORTS = "VDD VSS IN VOUT VREF1 RST RANGE IBIAS POR".split()

# SPACING (um), with room over the kit's minimum widths and spaces
RISER_W = 0.30      # Metal3 and Metal5 risers, 0.20 minimum
RISER_PITCH = 0.80
TRACK_W = 0.40      # Metal4 tracks
POWER_W = 1.00      # VDD and VSS tracks and trunks
TRACK_SPACE = 1.20  # between tracks, three times the minimum, against coupling
TRUNK_PITCH = 3.00  # wide, against coupling along the trunks
SLOT_GAP = 1.50     # between device slots in a row
TAP = 1.00          # well and substrate taps, square (an ntap1 under 1 um fails NBL.a)
ROW_GAP = 1.50      # between a row's top and its first track


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def via(cell, lower, x, y):
    """Via stack from metal index `lower` to `lower + 1` at (x, y), with pads."""
    if METALS[lower + 1] == TM1:
        rect(cell, TVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        rect(cell, M5, x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        rect(cell, TM1, x - 0.82, y - 0.82, x + 0.82, y + 0.82)
        return
    half = 0.095
    rect(cell, VIAS[lower], x - half, y - half, x + half, y + half)
    for metal in (METALS[lower], METALS[lower + 1]):
        # 0.05 enclosure on every side covers the Via1 end rule; Metal2 to
        # Metal5 pads are drawn tall enough for their 0.144 um2 area rule
        tall = 0.25 if metal != M1 else 0.145
        rect(cell, metal, x - 0.145, y - tall, x + 0.145, y + tall)


def stack(cell, lower, upper, x, y):
    for level in range(lower, upper):
        via(cell, level, x, y)


# PCELLS THROUGH KLAYOUT

def make_pcells(requests):
    """Draws each requested PCell with KLayout, returns {key: gdstk.Cell}.

    requests: {key: (pcell_name, {parameter: value})}
    """
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    sys.path[:0] = [os.path.join(kit, "python"),
                    os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    names = {}
    for key, (pcell, params) in requests.items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"PCell {pcell} {params} was not made")
        holder = layout.create_cell(f"D_{key}")
        holder.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        names[key] = holder.name
    for index in list(layout.each_cell_top_down()):
        cell = layout.cell(index)
        if cell.is_library_cell() or cell.is_pcell_variant():
            layout.convert_cell_to_static(index)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "pcells.gds")
        layout.write(path, options)
        library = gdstk.read_gds(path)
    cells = {cell.name: cell for cell in library.cells}
    result = {}
    for key, name in names.items():
        flat = cells[name].copy(f"{name}_flat")
        flat.flatten()
        if key == "ntap1":                          # its buried-layer box fails NBL.a beside a PMOS well
            flat.filter([NBURIED], remove=True)
        flat.filter([TEXT], remove=True)            # device annotations, no port among them
        result[key] = flat
    return result


# NETLIST

def read_netlist(path):
    """Devices of the subcircuit: {name: (model, nets, {w, l, ng})}, in order."""
    devices = {}
    for line in open(path):
        line = line.split(";")[0].strip()
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        model = nets.pop()
        size = {key: float(params[key].rstrip("u")) for key in ("w", "l") if key in params}
        size["ng"] = int(params.get("ng", 1))
        devices[words[0]] = (model, nets, size)
    return devices


# DEVICES
# Each draw function takes the cell and the device's lower left corner, and
# returns its width, its height and its taps: (net, x, y, level), a point on
# metal `level` (0 Metal1, 1 Metal2, 4 Metal5) where a riser starts.

def pcell_key(model, size):
    if model == "cap_cmim":
        return f"cmim_{size['w']:g}_{size['l']:g}", ("cmim", {"w": f"{size['w']:g}u", "l": f"{size['l']:g}u"})
    if model == "rppd":
        return f"rppd_{size['w']:g}_{size['l']:g}", ("rppd", {"w": f"{size['w']:g}u", "l": f"{size['l']:g}u", "b": 0})
    kind = "pmos" if "pmos" in model else "nmos"
    return (f"{kind}_{size['w']:g}_{size['l']:g}_{size['ng']}",
            (kind, {"w": f"{size['w']:g}u", "l": f"{size['l']:g}u", "ng": size["ng"]}))


class Mos:
    """A MOS of the kit with its source bar below, its gate bar above and a
    Metal2 strap across the drains; a zone of three risers on its left and a
    well or substrate tap on its right."""

    def __init__(self, name, model, nets, size):
        self.name, self.model, self.size = name, model, size
        self.d, self.g, self.s, self.b = nets
        self.pmos = "pmos" in model
        self.key, self.request = pcell_key(model, size)

    def draw(self, top, cells, x, y):
        w, l, ng = self.size["w"], self.size["l"], self.size["ng"]
        wf, pitch = w / ng, l + 0.38
        active = ng * pitch + 0.30
        zone = 3 * RISER_PITCH
        ax, ay = x + zone + 0.3, y + 2.6          # active's lower left corner
        top.add(gdstk.Reference(cells[self.key], (ax, ay)))
        stripes = [ax + i * pitch + 0.15 for i in range(ng + 1)]
        gates = [ax + i * pitch + 0.34 for i in range(ng)]
        taps = []
        # source: even stripes down to a Metal1 bar
        for sx in stripes[0::2]:
            rect(top, M1, sx - 0.08, ay - 0.80, sx + 0.08, ay)
        rect(top, M1, x + 0.2, ay - 0.80, stripes[0::2][-1] + 0.08, ay - 0.50)
        # drain: odd stripes up to a Metal2 strap through Via1
        for dx in stripes[1::2]:
            rect(top, VIA1, dx - 0.095, ay + wf / 2 - 0.095, dx + 0.095, ay + wf / 2 + 0.095)
            rect(top, M1, dx - 0.105, ay + wf / 2 - 0.225, dx + 0.105, ay + wf / 2 + 0.225)
        rect(top, M2, x + 0.2, ay + wf / 2 - 0.2, stripes[1::2][-1] + 0.15, ay + wf / 2 + 0.2)
        # gate: fingers joined by a poly bar with a contact each
        for gx in gates:
            rect(top, GATPOLY, gx, ay + wf + 0.18, gx + l, ay + wf + 0.72)
            cx = gx + l / 2
            rect(top, CONT, cx - 0.08, ay + wf + 0.48, cx + 0.08, ay + wf + 0.64)
        rect(top, GATPOLY, gates[0] - 0.1, ay + wf + 0.40, gates[-1] + l + 0.1, ay + wf + 0.72)
        rect(top, M1, x + 0.2, ay + wf + 0.43, gates[-1] + l / 2 + 0.13, ay + wf + 0.69)
        ys, yd, yg = ay - 0.65, ay + wf / 2, ay + wf + 0.56
        taps += [(self.s, x + 0.4, ys, 0), (self.g, x + 1.2, yg, 0), (self.d, x + 2.0, yd, 1)]
        # wide devices get more risers along their bars
        for xk in [ax + k * 20.0 for k in range(1, int(active // 20.0) + 1)]:
            if xk + 1.8 < ax + active:
                taps += [(self.s, xk, ys, 0), (self.g, xk + 0.8, yg, 0), (self.d, xk + 1.6, yd, 1)]
        # body tap on the right; a wide device gets more body taps below its
        # source bar, since no part of its active may lie over 20 um from a tie
        # (P+ in a well from a well tie, N+ in the substrate from a substrate tie)
        tx = ax + active + 0.6
        tap = "ntap1" if self.pmos else "ptap1"
        top.add(gdstk.Reference(cells[tap], (tx, ay)))
        taps.append((self.b, tx + TAP / 2, ay + TAP / 2, 0))
        low = ay - 0.31
        if active > 18.0:
            for xt in [ax + 10.0 + 20.0 * k for k in range(int((active - 10.0) // 20.0) + 1)]:
                top.add(gdstk.Reference(cells[tap], (xt - TAP / 2, ay - 2.1)))
                taps.append((self.b, xt, ay - 2.1 + TAP / 2, 0))
            low = ay - 2.1 - 0.24
        if self.pmos:
            rect(top, NWELL, ax - 0.31, low, tx + TAP + 0.24, ay + max(wf, TAP) + 0.31)
        width = tx + TAP + 0.3 - x
        height = 2.6 + wf + 0.9
        return width, height, taps


class Cap:
    """A MIM capacitor: its Metal5 plate rises from its upper left corner, its
    top plate reaches up on TopMetal1 to a TopVia1 and rises on Metal5."""

    def __init__(self, name, model, nets, size):
        self.name, self.size = name, size
        self.plus, self.minus = nets
        self.key, self.request = pcell_key(model, size)

    def draw(self, top, cells, x, y):
        w, l = self.size["w"], self.size["l"]
        cx, cy = x + 0.6, y + 0.6                   # MIM's lower left corner
        top.add(gdstk.Reference(cells[self.key], (cx, cy)))
        plate_top = cy + l + 0.6
        plate = [p.bounding_box() for p in cells[self.key].polygons if (p.layer, p.datatype) == TM1][0]
        (px0, py0), (px1, py1) = plate
        tab_x0 = cx + px1 - 1.64 if w >= 1.64 else cx + w / 2 - 0.82
        via_y = plate_top + 1.2
        rect(top, TM1, tab_x0, cy + py1 - 1.0, tab_x0 + 1.64, via_y + 0.82)
        if w < 1.64:                                # the PCell's top plate is narrower than TM1.a
            rect(top, TM1, tab_x0, cy + py0, tab_x0 + 1.64, cy + py1)
        via(top, 4, tab_x0 + 0.82, via_y)
        rect(top, M5, x, plate_top - 0.1, x + 0.3, plate_top + 0.1)
        taps = [(self.minus, x + 0.15, plate_top - 0.1, 4), (self.plus, tab_x0 + 0.82, via_y, 4)]
        return w + 1.2 + max(0, 1.64 - w + 0.1), l + 1.2 + 2.1, taps


class Res:
    """An rppd resistor drawn as straight segments in series, joined by
    Metal1 at alternate ends. The first end rises from a zone on the left,
    the last from its own pad."""

    MAX_SEGMENT = 60.0

    def __init__(self, name, model, nets, size):
        self.name, self.size = name, size
        self.a, self.b, self.body = nets
        n = int(-(-size["l"] // self.MAX_SEGMENT))
        self.segments = n
        self.seg = {"w": size["w"], "l": round(size["l"] / n, 2), "ng": 1}
        self.key, self.request = pcell_key("rppd", self.seg)

    def draw(self, top, cells, x, y):
        w, l, n = self.seg["w"], self.seg["l"], self.segments
        pitch = w + 1.2
        zone = RISER_PITCH
        rx, ry = x + zone + 0.6, y + 1.0            # first segment's lower left corner
        for k in range(n):
            top.add(gdstk.Reference(cells[self.key], (rx + k * pitch, ry)))
        for k in range(n - 1):                      # joins: top for even k, bottom for odd k
            yj = ry + l + 0.13 if k % 2 == 0 else ry - 0.43
            rect(top, M1, rx + k * pitch + 0.02, yj, rx + (k + 1) * pitch + w - 0.02, yj + 0.30)
        rect(top, M1, x + 0.2, ry - 0.43, rx + w - 0.02, ry - 0.13)
        last = rx + (n - 1) * pitch
        free_y = ry - 0.28 if n % 2 == 0 else ry + l + 0.28   # the last segment's free end
        taps = [(self.a, x + 0.4, ry - 0.28, 0), (self.b, last + w / 2, free_y, 0)]
        return zone + 0.6 + n * pitch, l + 2.0, taps


class Tap:
    """A lone substrate tap, for a row of resistors."""

    key, request = "ptap1", ("ptap1", {"w": f"{TAP:g}u", "l": f"{TAP:g}u"})

    def __init__(self, net):
        self.net = net

    def draw(self, top, cells, x, y):
        top.add(gdstk.Reference(cells["ptap1"], (x + 0.2, y + 1.0)))
        return TAP + 0.4, TAP + 1.0, [(self.net, x + 0.2 + TAP / 2, y + 1.0 + TAP / 2, 0)]


# PLACEMENT
# The cell is a stack of rows, each with a wiring channel above it where every
# net of the row has one Metal4 track. A pin rises to its track on Metal3
# (Metal5 from a capacitor plate), and a net used in several channels runs on a
# Metal3 trunk left of the rows. Rows are listed from the bottom.

# Matched devices drawn as units, each pair placed A B B A (the input pair
# A B B A A B B A between dummies) so that both halves share one centroid
UNITS = {"XMP1": 4, "XMP2": 4, "XMPM1": 2, "XMPM2": 2, "XMPC1": 2, "XMPC2": 2, "XMC1": 2, "XMC2": 2}
ROWS = [
    # resistors, each straight segments in series, and the bias filter capacitor
    "XRF XCF XRNB XRN XRL3 XRPR XRPD XRS1 XRS2 XRM1 XRM2 XRSO TAP",
    # PMOS in the VDD well: bias mirror, tail, cascode bias, top mirror, output
    "XMPB XMPT XMPL2 XMPL1 XMPLC XSF XMPR XMPM1 XMPM2 XMPM2 XMPM1 XMPC1 XMPC2 XMPC2 XMPC1 XMO "
    "XIRP XISP XILP XIPP",
    # sink bias, matched sinks, cascodes, output sink and logic (NMOS)
    "XMN1 XMN2 XMC1 XMC2 XMC2 XMC1 XMNBC XMNB XMNA XMNL3 XMON XIRN XISN XILN XIPN",
    # front end: the reference hold, the pair in its own well on TAIL next to
    # the trunks, the IN reset switch, the feedback strips, the range switches
    # and the compensation, so that IN, REFG, LOWCAP and COMPX stay inside the
    # top channel and the fold tracks stay short
    "XSREF XCHOLD DUMMY XMP1 XMP2 XMP2 XMP1 XMP1 XMP2 XMP2 XMP1 DUMMY "
    "XSRST XCINJ XCFH XCFL9 XCFL8 XCFL7 XCFL6 XCFL5 XCFL4 XCFL3 XCFL2 XCFL1 "
    "XSRANGEP XSRANGE XSRR XCCH XRZ XSCS XSCR XCCX",
]

# Outermost trunks first; the rest follow by name
TRUNK_ORDER = ["VSS", "VDD"]
POWER = {"VDD", "VSS"}


def element(name, devices):
    if name == "TAP":
        return Tap("VSS")
    if name == "DUMMY":
        model, nets, size = devices["XMP1"]
        unit = {"w": size["w"] / size["ng"] * 2, "l": size["l"], "ng": 2}
        return Mos("DUMMY", model, [nets[2]] * 4, unit)    # every terminal on TAIL
    model, nets, size = devices[name]
    if name in UNITS:
        units = UNITS[name]
        if size["ng"] % units:
            raise SystemExit(f"{name} has {size['ng']} fingers, which do not split into {units} units")
        unit = {"w": size["w"] / units, "l": size["l"], "ng": size["ng"] // units}
        return Mos(name, model, nets, unit)
    if model == "cap_cmim":
        return Cap(name, model, nets, size)
    if model == "rppd":
        return Res(name, model, nets, size)
    return Mos(name, model, nets, size)


# Tracks from the bottom of a channel. IN lies next to the row and VSS, VOUT at
# the top, and the held nodes have quiet neighbours.
TRACK_ORDER = ["IN", "VSS", "REFG", "VREF1", "RST", "RSTB", "RANGE", "RANGEB", "LOWCAP",
               "RSTLATE", "COMPX", "ZERO"]
LAST_TRACKS = ["VDD", "VOUT"]
CLEARANCE = {"IN": 2.0, "LOWCAP": 2.0}     # more space each side, against load and coupling


def track_order(net):
    if net in TRACK_ORDER:
        return (0, TRACK_ORDER.index(net), net)
    if net in LAST_TRACKS:
        return (2, LAST_TRACKS.index(net), net)
    return (1, 0, net)


def draw(netlist, out):
    devices = read_netlist(netlist)
    rows = [[element(name, devices) for name in row.split()] for row in ROWS]
    placed = [name for row in ROWS for name in row.split() if name in devices]
    wrong = [name for name in devices if placed.count(name) != UNITS.get(name, 1)]
    if wrong:
        raise SystemExit(f"devices placed a wrong number of times: {wrong}")
    requests = {e.key: e.request for row in rows for e in row}
    requests["ntap1"] = ("ntap1", {"w": f"{TAP:g}u", "l": f"{TAP:g}u"})
    requests["ptap1"] = ("ptap1", {"w": f"{TAP:g}u", "l": f"{TAP:g}u"})
    cells = make_pcells(requests)
    top = gdstk.Cell("charge_amplifier")

    y = 0.0
    tracks = {}                                     # net: [track y in each channel]
    spans = []
    for row in rows:
        # every element hangs from the row's top edge, to keep the risers short
        heights = [e.draw(gdstk.Cell("trial"), cells, 0.0, 0.0)[1] for e in row]
        height = max(heights)
        x, taps = 0.0, []
        for e, h in zip(row, heights):
            w, h, t = e.draw(top, cells, x, y + height - h)
            x, taps = x + w + SLOT_GAP, taps + t
        check_risers(taps)
        cursor = y + height + ROW_GAP
        ty = {}
        for net in sorted({t[0] for t in taps}, key=track_order):
            width = POWER_W if net in POWER else TRACK_W
            cursor += CLEARANCE.get(net, 0.0)
            ty[net] = cursor + width / 2
            cursor += width + TRACK_SPACE + CLEARANCE.get(net, 0.0)
        for net, tx, yy, level in taps:
            if level <= 1:
                stack(top, level, 2, tx, yy)
                rect(top, M3, tx - RISER_W / 2, yy, tx + RISER_W / 2, ty[net])
                stack(top, 2, 3, tx, ty[net])
            else:
                rect(top, M5, tx - RISER_W / 2, yy, tx + RISER_W / 2, ty[net])
                stack(top, 3, 4, tx, ty[net])
        for net, yt in ty.items():
            xs = [t[1] for t in taps if t[0] == net]
            spans.append([net, yt, min(xs), max(xs)])
            tracks.setdefault(net, []).append(yt)
        y = cursor + ROW_GAP

    # trunks: every net in more than one channel
    trunk_nets = [n for n in tracks if len(tracks[n]) > 1]
    trunk_nets.sort(key=lambda n: (TRUNK_ORDER.index(n) if n in TRUNK_ORDER else 99, n))
    trunk_x, cursor = {}, -1.0
    for net in trunk_nets:
        width = POWER_W if net in POWER else TRACK_W
        trunk_x[net] = cursor - width / 2
        cursor -= width + TRUNK_PITCH - TRACK_W
    for span in spans:
        net, yt, x0, x1 = span
        width = POWER_W if net in POWER else TRACK_W
        if net in trunk_x:
            x0 = trunk_x[net]
            stack(top, 2, 3, x0, yt)
        elif net in PORTS:                          # a port in one channel is labelled on its track
            top.add(gdstk.Label(net, (x0, yt), layer=M4[0], texttype=LABEL_TYPE))
        rect(top, M4, x0 - 0.2, yt - width / 2, x1 + 0.2, yt + width / 2)
    for net, tx in trunk_x.items():
        width = POWER_W if net in POWER else TRACK_W
        y0, y1 = min(tracks[net]), max(tracks[net])
        if net in PORTS:
            y1 = y + 2.0
            top.add(gdstk.Label(net, (tx, y1 - 0.5), layer=M3[0], texttype=LABEL_TYPE))
        rect(top, M3, tx - width / 2, y0 - 0.2, tx + width / 2, y1)
    lost = [p for p in PORTS if p not in tracks]
    if lost:
        raise SystemExit(f"ports with no device: {lost}")

    library = gdstk.Library("charge_amplifier", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"charge_amplifier: {x1 - x0:.1f} um by {y1 - y0:.1f} um, written to {out}")


def check_risers(taps):
    """Risers of different nets in one row must clear each other."""
    ordered = sorted(taps, key=lambda t: t[1])
    for a, b in zip(ordered, ordered[1:]):
        if a[0] != b[0] and b[1] - a[1] < RISER_PITCH - 0.01 and (a[3] < 4) == (b[3] < 4):
            raise SystemExit(f"risers of {a[0]} and {b[0]} collide at x = {a[1]:.2f}")


if __name__ == "__main__":
    here = os.path.dirname(os.path.abspath(__file__))
    netlist = os.path.join(here, "..", "circuits", "charge_amplifier.spice")
    draw(netlist, sys.argv[1] if len(sys.argv) > 1 else "build/gds/charge_amplifier.gds")
