#!/usr/bin/env python3
# Worst drift of the core over sizes of MN5 and of the PTAT pair
import os
import sys
from concurrent.futures import ProcessPoolExecutor

from pacebias import core, sizing, spec
from pacebias.sizes import Mos

N, P = "nfet_g5v0d10v5", "pfet_g5v0d10v5"

# MN5 in width, length and units, with the CTAT copy at two and three units
CTAT = [("mn5", w, l, units, copies) for w in (1.0, 4.0) for l in (2.0, 4.0) for units in (1, 2, 8)
        for copies in (2, 3)]

# PTAT pair in width, length and units of MN1, with K units of MN2
PTAT = [("mn1", w, l, 1, k) for w, l, k in ((0.42, 1.0, 8), (0.42, 4.0, 8), (1.0, 2.0, 8), (1.0, 4.0, 8),
                                            (2.0, 8.0, 8), (4.0, 1.0, 8), (4.0, 4.0, 4), (4.0, 4.0, 16))]


def worst(case):
    name, w, l, units, other = case
    devices = core.base_devices()
    if name == "mn5":
        devices["mn5"] = Mos("mn5", N, w, l, units, 1)
        devices["mco"] = Mos("mco", P, 2.0, 8.0, other, 1)
    else:
        devices["mn1"] = Mos("mn1", N, w, l, units, 1)
        devices["mn2"] = Mos("mn2", N, w, l, units * other, 1)
    specification = spec.read("design/bias_ref.toml")
    limit = 0.15
    share = sizing.INITIAL_SHARE
    try:
        for _ in range(core.SHARE_PASSES):
            design = core.dimension(devices, share, specification)
            choice = core.choose_share(core.drift_curves(design, specification), limit)
            if abs(choice.share - share) <= sizing.SHARE_TOLERANCE:
                break
            share = choice.share
    except (core.SizingError, ValueError) as error:
        return case, f"refused: {str(error)[:90]}"
    windows = choice.corner_windows
    return case, (f"share {design.share:.3f}, worst {100 * choice.worst:5.2f} %, ss_cold {windows['ss_cold']}, "
                  f"ff_hot_res_high {windows['ff_hot_res_high']}")


def main():
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else os.cpu_count()
    print("# Written by doc/study/share_sizes.py from build/tables; each line sizes the core with one change")
    with ProcessPoolExecutor(workers) as pool:
        for (name, w, l, units, other), result in pool.map(worst, CTAT + PTAT):
            extra = f"CTAT copy {other}" if name == "mn5" else f"K {other}"
            print(f"{name} W {w:g} L {l:g} units {units}, {extra}: {result}", flush=True)


if __name__ == "__main__":
    main()
