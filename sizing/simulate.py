import os
import subprocess
import tempfile
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK_ROOT / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "libs.tech" / "ngspice" / "osdi"

# Sizing corners: process, temperature in C
CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -20),
    "ff_hot": ("ff", 85),
}

TABLES = Path(__file__).resolve().parent / "tables"


def header(corner):
    process, temp = CORNERS[corner]
    return (
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}\n"
        f".temp {temp}\n"
        ".option method=gear reltol=1e-4\n"
    )


def run(deck):
    """Run one ngspice deck in a scratch folder and return its standard output."""
    with tempfile.TemporaryDirectory(prefix="sizing_") as folder:
        init = ["set num_threads=1", "set ng_nomodcheck"]
        init += [f"osdi {OSDI}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
        Path(folder, ".spiceinit").write_text("\n".join(init) + "\n")
        Path(folder, "deck.sp").write_text(deck)
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, check=False
        )
    failed = [line for line in result.stdout.splitlines() if line.lower().lstrip("* ").startswith("error")]
    if result.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return result.stdout


def records(output, tag):
    """Parse lines 'TAG name=value ...' from ngspice output into dictionaries."""
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        text = " ".join(fields[1:]).replace("= ", "=")
        row = {}
        for item in text.split():
            name, value = item.split("=")
            row[name] = float(value)
        rows.append(row)
    return rows


def write_table(name, script, columns, rows):
    TABLES.mkdir(parents=True, exist_ok=True)
    lines = [f"# written by sizing/{script}; generated, do not edit by hand", ",".join(columns)]
    for row in rows:
        lines.append(",".join(row[column] if isinstance(row[column], str) else f"{row[column]:.4g}" for column in columns))
    (TABLES / name).write_text("\n".join(lines) + "\n")
