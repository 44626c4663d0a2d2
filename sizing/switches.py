#!/usr/bin/env python3
import numpy as np

from simulate import CORNERS, header, records, run, write_table

SUPPLY = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}
WIDTHS_UM = (1.0, 4.0)
LENGTHS_UM = (0.13, 0.5, 1.0)
RON_NODES = np.round(np.arange(0.30, 0.701, 0.05), 3)
CHARGE_NODES = (0.3, 0.4, 0.5, 0.6, 0.7)
HOLD_PF = 1.0
EDGE_NS = 2.0
STEP_V = 1e-3

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
RON_COLUMNS = ("type", "corner", "vdd", "w_um", "l_um", "node_v", "ron_kohm")
CHARGE_COLUMNS = ("type", "corner", "vdd", "w_um", "l_um", "node_v", "charge_fc")


def switch(kind, width, length, vdd):
    """Switch from SRC to HOLD with its gate on GATE, body at its own rail."""
    body = "0" if kind == "nmos" else "sup"
    return (
        f"Vsup sup 0 {vdd}\n"
        f"XS hold gate src {body} {DEVICES[kind]} w={width}u l={length}u\n"
    )


def ron(kind, width, length, corner):
    vdd = SUPPLY[corner]
    on = vdd if kind == "nmos" else 0.0
    lines = []
    for node in RON_NODES:
        lines += [
            f"alter Vsrc dc={node}",
            f"alter Vhold dc={node + STEP_V}",
            "op",
            "let current = abs(i(Vhold))",
            f"echo RON node={node} current=$&current",
        ]
    deck = (
        "switch on-resistance\n" + header(corner) + switch(kind, width, length, vdd)
        + f"Vgate gate 0 {on}\nVsrc src 0 0.5\nVhold hold 0 0.5\n"
        + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    )
    rows = []
    for record in records(run(deck), "RON"):
        rows.append({
            "type": kind, "corner": corner, "vdd": vdd, "w_um": width, "l_um": length,
            "node_v": record["node"], "ron_kohm": STEP_V / record["current"] * 1e-3,
        })
    if len(rows) != len(RON_NODES):
        raise RuntimeError(f"{kind} w={width} l={length} {corner}: {len(rows)} on-resistance points")
    return rows


def charge(kind, width, length, corner):
    """Charge left on the hold capacitor when the switch opens, source side held by a source."""
    vdd = SUPPLY[corner]
    on, off = (vdd, 0.0) if kind == "nmos" else (0.0, vdd)
    start = 10.0
    settle = start + EDGE_NS + 30.0
    lines = []
    for node in CHARGE_NODES:
        lines += [
            f"alter Vsrc dc={node}",
            f"tran 0.02n {settle + 2.0}n",
            f"meas tran held find v(hold) at={settle}n",
            f"echo CHARGE node={node} held=$&held",
        ]
    deck = (
        "switch charge\n" + header(corner) + switch(kind, width, length, vdd)
        + f"Vgate gate 0 pulse({on} {off} {start}n {EDGE_NS}n {EDGE_NS}n 1u 2u)\n"
        + "Vsrc src 0 0.5\n"
        + f"Chold hold 0 {HOLD_PF}p\n"
        + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    )
    rows = []
    for record in records(run(deck), "CHARGE"):
        step = record["held"] - record["node"]
        rows.append({
            "type": kind, "corner": corner, "vdd": vdd, "w_um": width, "l_um": length,
            "node_v": record["node"], "charge_fc": step * HOLD_PF * 1e3,
        })
    if len(rows) != len(CHARGE_NODES):
        raise RuntimeError(f"{kind} w={width} l={length} {corner}: {len(rows)} charge points")
    return rows


def main():
    resistance, injection = [], []
    for kind in DEVICES:
        for corner in CORNERS:
            for width in WIDTHS_UM:
                for length in LENGTHS_UM:
                    resistance += ron(kind, width, length, corner)
                    injection += charge(kind, width, length, corner)
    write_table("switch_ron.csv", "switches.py", RON_COLUMNS, resistance)
    write_table("switch_charge.csv", "switches.py", CHARGE_COLUMNS, injection)
    print(f"switch_ron.csv: {len(resistance)} rows")
    print(f"switch_charge.csv: {len(injection)} rows")


if __name__ == "__main__":
    main()
