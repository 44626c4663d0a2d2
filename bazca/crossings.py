"""Each block's shortest bench at the crossing corners, outside CI: `make crossings`."""

import re
import subprocess
import tomllib
from pathlib import Path

from bazca.records import source_state

CONFIG = Path("crossings/bazca.toml")
OUT = Path("build/crossings")
BENCHES = {                      # the shortest bench that holds rows of each block
    "charge_amplifier": "enc",
    "second_stage": "loop_stage2",
    "sample_hold": "pedestal",
    "bias": "startup",
}
NOMINAL = {"pedestal": ("pedestal", "pedestal_mv", "mV")}   # rows run under mismatch: bench, row, figure
ROW = re.compile(r"^row (?P<row>\w+), (?P<verdict>met|missed|not measured)\b[^:]*:\s*(?P<text>.*)$")


def crossing_corners():
    """Corners that the crossings configuration adds to the specification's."""
    with open(CONFIG, "rb") as handle:
        table = tomllib.load(handle)
    names = [corner["name"] for corner in table.get("corner", [])]
    if not names:
        raise SystemExit(f"{CONFIG} names no crossing corner")
    return names


def run(bench, corner):
    """One bench at one corner; returns the exit status and every output line."""
    out = OUT / f"{bench}_{corner}"
    command = ["signoff", "sim", "-j", "1", "--samples", "0", "--out", str(out), str(CONFIG), bench,
               "--corner", corner]
    result = subprocess.run(command, capture_output=True, text=True)
    return result.returncode, (result.stdout + result.stderr).splitlines()


def row_limits(name):
    """Limits of a specification row, from the configuration and the files it includes."""
    path = CONFIG
    while path:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        for row in table.get("spec", []):
            if row["name"] == name:
                return row.get("min", float("-inf")), row.get("max", float("inf"))
        path = Path(table["include"]) if "include" in table else None
    raise SystemExit(f"no row {name} in {CONFIG} or its includes")


def figures(lines, bench, corner):
    """Figures from the bench's own line, 'BENCH CORNER: name=value, ...'."""
    prefix = f"{bench} {corner}: "
    for line in lines:
        if line.startswith(prefix):
            pairs = [item.split("=", 1) for item in line[len(prefix):].split(", ") if "=" in item]
            return {name.strip(): value.strip() for name, value in pairs}
    return {}


def value_of(text):
    """The measured figure of a row line, without its limits."""
    return text.split(" (")[0].strip()


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    corners = crossing_corners()
    log = [f"crossings of {CONFIG} on {source_state(['circuits', 'benches'])}"]
    table = {}
    failed = []
    for corner in corners:
        for block, bench in BENCHES.items():
            status, lines = run(bench, corner)
            log += ["", f"== {bench} ({block}) at {corner}: exit {status}"] + lines
            rows = [ROW.match(line) for line in lines]
            rows = [match for match in rows if match]
            if bench in NOMINAL:
                # --samples 0 leaves a mismatch row out, so its nominal figure is judged here
                row, figure, unit = NOMINAL[bench]
                value = figures(lines, bench, corner).get(figure)
                if value is None:
                    failed.append(f"{bench} at {corner} printed no {figure}")
                    continue
                low, high = row_limits(row)
                verdict = "met" if low <= float(value) <= high else "missed"
                table.setdefault((block, f"{row} (nominal)"), {})[corner] = (verdict, f"{value} {unit}")
                if verdict != "met":
                    failed.append(f"{row} (nominal) {verdict} at {corner}")
            elif not rows:
                failed.append(f"{bench} at {corner} printed no row")
            for match in rows:
                table.setdefault((block, match["row"]), {})[corner] = (match["verdict"], value_of(match["text"]))
                if match["verdict"] != "met":
                    failed.append(f"{match['row']} {match['verdict']} at {corner}")
            print(f"{bench} at {corner}: exit {status}, {len(rows)} rows", flush=True)

    log += ["", "SUMMARY"] + (failed or ["every row met"])
    (OUT / "results.txt").write_text("\n".join(log) + "\n")

    rst = [".. list-table::", "   :header-rows: 1", "", "   * - Row"] + [f"     - {corner}" for corner in corners]
    for (block, row), results in table.items():
        rst.append(f"   * - {row}")
        for corner in corners:
            verdict, value = results.get(corner, ("not run", ""))
            mark = "" if verdict == "met" else f" ({verdict})"
            rst.append(f"     - {value}{mark}")
    (OUT / "table.rst").write_text("\n".join(rst) + "\n")

    print(f"\n{OUT / 'results.txt'}, {OUT / 'table.rst'}")
    for line in failed:
        print(line)
    if failed:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
