"""Bench runs for the tests"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"
SCHEMATIC = ROOT / "schematic" / "ptat_core.spice"
LIMITS = ROOT / "signoff" / "bias_ref.limits.toml"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR)\b|error:", re.M)
PARAMETERS = {"low": "low", "high": "high", None: "nom"}
RESCAP = {"low": "low", "high": "high", None: "typical"}


def corners() -> dict:
    """Read the locked corners by name."""
    with open(LIMITS, "rb") as file:
        return {corner["name"]: corner for corner in tomllib.load(file)["corner"]}


def header(corner: dict, vdd: float, params: dict) -> str:
    """Load the kit's models for a corner, with its resistor setting."""
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    process = corner["process"]
    res, cap = corner.get("res"), corner.get("cap")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines = [
        f"* bench at {corner['name']}",
        ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{PARAMETERS[res]}.spice",
        f".include {combined}/continuous/parameters_cap_{PARAMETERS[cap]}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{name}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={vdd}",
    ]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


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


def cell_without(folder: Path, instance: str) -> Path:
    """Copy the schematic with one instance taken out."""
    lines = SCHEMATIC.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(instance + " ")]
    assert len(kept) == len(lines) - 1, f"{instance} is not in the schematic"
    cell = folder / f"ptat_core_without_{instance}.spice"
    cell.write_text("\n".join(kept) + "\n")
    return cell
