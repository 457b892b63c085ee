#!/usr/bin/env python3
# Junction leakage in the documented drift
import re
import subprocess
import sys
from pathlib import Path

EXTRACTED = Path("build/signoff/bias_ref/netlists/bias_ref.spice")
SCHEMATIC = Path("build/netlist/bias_ref.spice")
OUT = Path("build/junctions")
REPORT = Path(__file__).resolve().with_suffix(".out")
CORNER, VDD = "ss_cold", 3.8
JUNCTION = re.compile(r" (ad|as|pd|ps)=\S+")

# Nets whose transistors lose their junctions in turn, the labelled nets of the top cell and the outputs
NETS = {"rb": "rb", "rc": "rc", "e": "e", "pg": "pg", "cp": "cp", "pc": "pc", "nc": "nc", "sum": "sum", "ng": "ng",
        "outputs": r"out\d+"}


def without_junctions(text: str, nets: str) -> str:
    """Drop the drain and source areas and perimeters of every transistor with a terminal on the nets."""
    pattern = re.compile(rf"^({nets})$")
    lines = []
    for line in text.splitlines():
        words = line.split()
        is_fet = line[:1] in "Xx" and len(words) > 5 and "fet" in words[5]
        if is_fet and any(pattern.match(net) for net in words[1:5]):
            line = JUNCTION.sub("", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def drift(name: str, netlist: Path) -> str:
    """Run pacebias drift on a netlist and give its summary line."""
    print(f"junctions: {name}", flush=True)
    done = subprocess.run([sys.executable, "-m", "pacebias", "drift", "--corner", CORNER, "--vdd", f"{VDD:g}",
                           "--netlist", str(netlist), "--out", str(OUT / name)], capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"junctions: {name} failed: {done.stderr.strip()}")
    return f"{name:<26} {done.stdout.splitlines()[1]}"


def main():
    for path in (EXTRACTED, SCHEMATIC):
        if not path.is_file():
            sys.exit(f"junctions: no {path}; run make signoff first")
    OUT.mkdir(parents=True, exist_ok=True)
    text = EXTRACTED.read_text()
    stripped = {"no junctions": r"\S+"}
    stripped.update({f"no junctions on {name}": nets for name, nets in NETS.items()})
    rows = [drift("extracted", EXTRACTED), drift("schematic", SCHEMATIC)]
    for name, nets in stripped.items():
        path = OUT / (name.replace(" ", "_") + ".spice")
        path.write_text(without_junctions(text, nets))
        rows.append(drift(name, path))
    commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True).stdout.strip()
    REPORT.write_text(f"# Written by doc/study/junctions.py at commit {commit}: pacebias drift at {CORNER} and "
                      f"{VDD:g} V on the extracted bias_ref of make signoff, on xschem's netlist, and on the "
                      f"extracted one without transistor junctions\n" + "\n".join(rows) + "\n")
    print(f"junctions: wrote {REPORT.name}")


if __name__ == "__main__":
    main()
