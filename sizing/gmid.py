#!/usr/bin/env python3
import math

import numpy as np

from simulate import CORNERS, header, records, run, write_table

LENGTHS_UM = (0.13, 0.5, 1.0, 2.0)
WIDTH_UM = 5.0
VDS = 0.3
GM_ID_GRID = np.arange(4.0, 31.0, 1.0)
COLUMNS = (
    "corner", "l_um", "gm_id", "vgs_abs", "id_w_ua_um", "gm_gds", "ft_ghz", "cgg_ff_um", "vdsat",
    "sid_1k_a2hz_um", "sid_1m_a2hz_um", "svg_1k_v2hz_um", "svg_1m_v2hz_um",
)

# Gate voltage sign and device name per type
DEVICES = {"nmos": (1.0, "sg13_lv_nmos"), "pmos": (-1.0, "sg13_lv_pmos")}


def circuit(kind, length):
    sign, model = DEVICES[kind]
    return (
        f"XM d g 0 0 {model} w={WIDTH_UM}u l={length}u\n"
        f"Vd dd 0 {sign * VDS}\n"
        "Vm dd d 0\n"
        "Hout out 0 Vm 1\n"
        "Vg g 0 dc 0 ac 1\n"
    )


def device(kind, name):
    return f"@n.xm.n{DEVICES[kind][1]}[{name}]"


def sweep(kind, length, corner):
    """Gate sweep at fixed Vds: magnitude of Vgs against gm/ID."""
    sign = DEVICES[kind][0]
    gm, ids = device(kind, "gm"), device(kind, "ids")
    deck = (
        "gm/ID sweep\n" + header(corner) + circuit(kind, length)
        + ".control\n"
        + f"save {gm} {ids} g\n"
        + f"dc Vg 0 {sign * 1.1} {sign * 0.005}\n"
        + f"let ratio = {gm} / abs({ids})\n"
        + "print ratio\n"
        + ".endc\n.end\n"
    )
    values = []
    for line in run(deck).splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].isdigit():
            values.append((abs(float(fields[1])), float(fields[2])))
    vgs, ratio = np.array(values).T
    peak = int(np.argmax(ratio))
    return vgs[peak:], ratio[peak:]


def points(kind, length, corner, targets):
    """Operating point and noise of the device at each gate voltage."""
    sign = DEVICES[kind][0]
    names = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vdss")
    lines = []
    for index, (gm_id, vgs) in enumerate(targets):
        lines += [
            f"alter Vg dc={sign * vgs:.6f}",
            "noise v(out) Vg lin 2 1e3 1e6",
            "echo OP gm_id=" + f"{gm_id:g} vgs={vgs:.6f} "
            + " ".join(f"{name}=$&{device(kind, name)}" for name in names),
            f"setplot noise{2 * index + 1}",
            "let out_1k = onoise_spectrum[0]",
            "let out_1m = onoise_spectrum[1]",
            "let in_1k = inoise_spectrum[0]",
            "let in_1m = inoise_spectrum[1]",
            "echo NOISE out_1k=$&out_1k out_1m=$&out_1m in_1k=$&in_1k in_1m=$&in_1m",
        ]
    deck = "gm/ID points\n" + header(corner) + circuit(kind, length) + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    output = run(deck)
    operating, noise = records(output, "OP"), records(output, "NOISE")
    if len(operating) != len(targets) or len(noise) != len(targets):
        raise RuntimeError(f"{kind} l={length} {corner}: {len(operating)} of {len(targets)} points")
    rows = []
    for op, spectrum in zip(operating, noise):
        current = abs(op["ids"])
        gate = op["cgg"] + op["cgsol"] + op["cgdol"]
        rows.append({
            "corner": corner,
            "l_um": length,
            "gm_id": op["gm"] / current,
            "vgs_abs": op["vgs"],
            "id_w_ua_um": current * 1e6 / WIDTH_UM,
            "gm_gds": op["gm"] / op["gds"],
            "ft_ghz": op["gm"] / (2 * math.pi * gate) * 1e-9,
            "cgg_ff_um": gate * 1e15 / WIDTH_UM,
            "vdsat": abs(op["vdss"]),
            "sid_1k_a2hz_um": spectrum["out_1k"] ** 2 / WIDTH_UM,
            "sid_1m_a2hz_um": spectrum["out_1m"] ** 2 / WIDTH_UM,
            "svg_1k_v2hz_um": spectrum["in_1k"] ** 2 * WIDTH_UM,
            "svg_1m_v2hz_um": spectrum["in_1m"] ** 2 * WIDTH_UM,
        })
    return rows


def table(kind):
    rows = []
    for corner in CORNERS:
        for length in LENGTHS_UM:
            vgs, ratio = sweep(kind, length, corner)
            reach = GM_ID_GRID[(GM_ID_GRID >= ratio.min()) & (GM_ID_GRID <= ratio.max())]
            # gm/ID falls with Vgs beyond its peak, so interpolate on the reversed arrays
            targets = [(value, float(np.interp(value, ratio[::-1], vgs[::-1]))) for value in reach[::-1]]
            rows += points(kind, length, corner, targets)
    write_table(f"gmid_{kind}.csv", "gmid.py", COLUMNS, rows)
    return len(rows)


def main():
    for kind in DEVICES:
        count = table(kind)
        print(f"gmid_{kind}.csv: {count} rows")


if __name__ == "__main__":
    main()
