"""Bench runs for the tests"""

import re
import subprocess
import tomllib
from pathlib import Path

from pacebias import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "bias_ref.limits.toml"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR)\b|error:", re.M)


def corners() -> dict:
    """Read the locked corners by name."""
    with open(LIMITS, "rb") as file:
        return {corner["name"]: corner for corner in tomllib.load(file)["corner"]}


def header(corner: dict, vdd: float, params: dict) -> str:
    """Load the kit's models for a corner, with its resistor setting."""
    chosen = kit.Corner(corner["name"], corner["process"], vdd, corner["temp"], corner.get("res"), corner.get("cap"))
    text = kit.header(chosen)
    return text + "".join(f".param {name}={value}\n" for name, value in params.items())


def run_bench(folder: Path, bench, cell: Path, corner="tt", vdd=None, **params):
    """Run a bench deck, by name or path, on a cell file, and return its figures and log."""
    chosen = corners()[corner]
    vdd = chosen["vdd"] if vdd is None else vdd
    path = bench if isinstance(bench, Path) else BENCHES / f"{bench}.spice"
    bench = path.stem
    body = path.read_text().split("\n", 1)[1]
    deck = folder / f"{bench}.sp"
    deck.write_text(header(chosen, vdd, params) + f".include {cell}\n" + body)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    print(f"running the bench {bench} on {cell.name} at {corner} and {vdd} V")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{bench}.log").write_text(log)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures, log


def cell_without(cell: Path, folder: Path, instance: str) -> Path:
    """Copy a cell file with one instance taken out."""
    lines = cell.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(instance + " ")]
    assert len(kept) == len(lines) - 1, f"{instance} is not in {cell.name}"
    out = folder / f"{cell.stem}_without_{instance}.spice"
    out.write_text("\n".join(kept) + "\n")
    return out


def values(log: str) -> dict:
    """Read every value that a run printed, by name, in the order printed."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    return found
