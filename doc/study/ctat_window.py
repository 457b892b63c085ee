#!/usr/bin/env python3
# Share window of three CTAT loops
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

LIBRARY = os.environ["PDK_ROOT"] + "/sky130A/libs.tech/combined/sky130.lib.spice"
# Solve 27 C first, from the nodesets, because the amplified PNP loop can hold a second state
TEMPS = [27.0] + [-40.0 + 15 * step for step in range(12)]
CORNERS = [("tt", 2000), ("ss", 2300), ("ss", 1700), ("ff", 1700), ("ff", 2300)]
LIMIT = 0.15
N, P = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"

# PTAT loop and the core's VGS/R loop at the sizes of build/sizing/bias_ref.json
LOOPS = f"""
.subckt ptat vdd
xp2 b b vdd vdd {P} w=2 l=8 m=2
xp1 a b vdd vdd {P} w=2 l=8 m=2
xn1 a a 0 0 {N} w=4 l=4
xn2 b a s 0 {N} w=4 l=4 m=8
rb s 0 rx r={{2.2meg*scale}}
.ends
.subckt nmos_vgs vdd
xp5 a d vdd vdd {P} w=2 l=8
xp6 d d vdd vdd {P} w=2 l=8
xn5 a b 0 0 {N} w=4 l=4 m=2
xn6 d a b 0 {N} w=4 l=2 m=4
rc b 0 rx r={{8.6meg*scale}}
.ends
.subckt pmos_vsg vdd
rc vdd b rx r={{5meg*scale}}
xp5 a b vdd vdd {P} w=4 l=4 m=2
xp6 d a b b {P} w=4 l=2 m=4
xn7 d d 0 0 {N} w=2 l=8
xn8 a d 0 0 {N} w=2 l=8
.ends
.subckt pnp_veb vdd
xp1 e g vdd vdd {P} w=2 l=8
xp2 r g vdd vdd {P} w=2 l=8
xq 0 0 e sky130_fd_pr__pnp_05v5_W0p68L0p68
rc r 0 rx r={{6meg*scale}}
eamp g 0 vol='min(max(1.6+200*(v(r)-v(e)), 0), 3.2)'
.ends
"""
NAMES = ("ptat", "nmos_vgs", "pmos_vsg", "pnp_veb")
NODESETS = ("v(xptat.a)=0.7 v(xptat.b)=2.2 v(xnmos_vgs.a)=1.5 v(xnmos_vgs.d)=2.2 v(xnmos_vgs.b)=0.6 "
            "v(xpmos_vsg.b)=2.4 v(xpmos_vsg.a)=1.2 v(xpmos_vsg.d)=0.7 v(xpnp_veb.e)=0.6 v(xpnp_veb.r)=0.6")


def currents(folder: Path, process: str, rs: float, documented: bool) -> numpy.ndarray:
    """Give each loop's current over temperature, against its value at 27 C."""
    tc1 = -1.47e-3 - 5e-7 * rs
    # Use a plain resistor in place of res_xhigh_po, so that the documented coefficients can be switched on
    model = f".model rx r tc1={tc1} tc2=2.7e-6 tnom=25" if documented else ".model rx r"
    lines = ["* CTAT loop study", f".lib {LIBRARY} {process}", f".param scale={rs / 2000}", model, LOOPS]
    for name in NAMES:
        lines += [f"v{name} s{name} 0 3.2", f"x{name} s{name} {name}"]
    lines += [f".nodeset {NODESETS}", ".control"]
    for temp in TEMPS:
        lines += [f"option temp={temp:g}", "op"] + [f"print -i(v{name})" for name in NAMES]
    lines += [".endc", ".end"]
    (folder / "ctat_window.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "ctat_window.sp"], cwd=folder, capture_output=True, text=True)
    values = [float(value) for value in re.findall(r"^-i\(v\w+\) = (\S+)$", done.stdout, re.M)]
    if len(values) != len(TEMPS) * len(NAMES):
        sys.exit(f"ngspice printed {len(values)} currents at {process}, rs {rs}:\n{done.stdout[-1500:]}")
    table = numpy.array(values).reshape(len(TEMPS), len(NAMES))
    return table[1:] / table[0]


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/study")
    folder.mkdir(parents=True, exist_ok=True)
    print("# Written by doc/study/ctat_window.py with ngspice and the kit's models at 3.2 V")

    # Solve every loop at each process and sheet resistance, with and without the coefficients
    solved = {(process, rs, documented): currents(folder, process, rs, documented)
              for process, rs in CORNERS for documented in (False, True)}
    shares = numpy.linspace(0, 1, 1001)
    for column, name in enumerate(NAMES[1:], start=1):
        print(f"{name}")
        common = numpy.zeros_like(shares)
        for process, rs in CORNERS:
            worst = numpy.zeros_like(shares)
            for documented in (False, True):
                table = solved[(process, rs, documented)]
                mix = numpy.outer(shares, table[:, 0]) + numpy.outer(1 - shares, table[:, column])
                worst = numpy.maximum(worst, numpy.abs(mix - 1).max(axis=1))
            inside = shares[worst <= LIMIT]
            window = f"{inside.min():.3f} to {inside.max():.3f}" if inside.size else "none"
            at_125 = solved[(process, rs, False)][-1, column], solved[(process, rs, True)][-1, column]
            print(f"  {process} {rs:4d}: window {window:16s} CTAT at 125 C {at_125[0]:.3f} kit, "
                  f"{at_125[1]:.3f} documented")
            common = numpy.maximum(common, worst)
        inside = shares[common <= LIMIT]
        best = int(common.argmin())
        window = f"{inside.min():.3f} to {inside.max():.3f}" if inside.size else "none"
        print(f"  common window {window}, best share {shares[best]:.3f}, worst drift {100 * common[best]:.2f} %")


main()
