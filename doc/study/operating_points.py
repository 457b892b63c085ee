#!/usr/bin/env python3
# Operating points of the core under four convergence settings
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from pacebias import kit, predict

NETLIST = Path("build/netlist/bias_core.spice").resolve()
TEMPS = [-40.0 + 15 * step for step in range(12)] + [27.0]
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_res_low", "ff_hot_res_high")
SUPPLIES = (2.6, 3.8)


def largest_node(job):
    """Give the largest node voltage of one operating point, solved from scratch with one setting.

    A run in which ngspice reports an error counts as outside the rails.
    """
    folder, corner_name, vdd, temp, setting = job
    corner = kit.corner(corner_name)
    body = "\n".join([f"* core at {corner_name}, {vdd:g} V, {temp:g} C", kit.header(corner, vdd=vdd, temp=temp),
                      f".include {NETLIST}", f"vdd vdd 0 {vdd:g}", f"vrail rail 0 {vdd:g}", "xdut vdd 0 out bias_core",
                      "vmout lout out 0", "xload lout lout rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1",
                      setting, ".control", "op", "print all", ".endc", ".end"]) + "\n"
    try:
        _, nodes = predict.run(Path(folder), "point.sp", body)
    except predict.RunFailed:
        return job[1:], float("inf")
    return job[1:], max(abs(value) for value in nodes.values())


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/study/operating_points")
    jobs = [(str(out / f"{corner}_{vdd:g}_{temp:g}_{index}"), corner, vdd, temp, setting)
            for corner in CORNERS for vdd in SUPPLIES for temp in TEMPS
            for index, setting in enumerate(predict.CONVERGENCE)]
    with ProcessPoolExecutor(os.cpu_count()) as pool:
        largest = dict(pool.map(largest_node, jobs))
    print(f"# Written by doc/study/operating_points.py from {NETLIST.relative_to(Path.cwd())}; "
          f"a point is outside when a node passes the rail by {predict.RAIL_MARGIN_V:g} V or ngspice reports an error")
    points = sorted({key[:3] for key in largest})
    for setting in predict.CONVERGENCE:
        outside = [point for point in points
                   if largest[point + (setting,)] > point[1] + predict.RAIL_MARGIN_V]
        listed = ", ".join(f"{c} {v:g} V {t:g} C" for c, v, t in outside)
        print(f"{setting or 'default'}: {len(outside)} of {len(points)} outside: {listed}")
    unsettled = [point for point in points
                 if all(largest[point + (setting,)] > point[1] + predict.RAIL_MARGIN_V for setting in predict.CONVERGENCE)]
    print(f"outside with every setting: {len(unsettled)}")


if __name__ == "__main__":
    main()
