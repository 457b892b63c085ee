"""Figures of the gm/ID tables"""

import argparse
import sys
from pathlib import Path

import numpy as np

from pacebias import tables

LENGTHS = (0.5, 2.0, 8.0, 20.0)
WIDTH = 4.0
VDS = 1.2
VSB = 0.0
STYLES = {-40: ":", 27: "-", 125: "--"}
GENERATOR = "make figures (pacebias.figures) from the tt tables in build/tables"


def draw(folder: Path, out: Path) -> list:
    """Draw gm/ID against ID/W and against VGS for each device at tt."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    out.mkdir(parents=True, exist_ok=True)
    written = []
    for device in tables.DEVICES:
        loaded = {temp: tables.load(device, "tt", temp, folder) for temp in tables.TEMPERATURES}
        for axis in ("idw", "vgs"):
            figure, plot = pyplot.subplots(figsize=(6.0, 3.8), dpi=100)
            top = 0.0
            for number, length in enumerate(LENGTHS):
                for temp, table in loaded.items():
                    current = table.curve("id", length, WIDTH, VDS, VSB)
                    ratio = table.gm_id_curve(length, WIDTH, VDS, VSB)
                    x = current / WIDTH if axis == "idw" else table.vgs
                    label = f"L = {length:g} um" if temp == 27 else None
                    plot.plot(x, ratio, STYLES[temp], color=f"C{number}", label=label, linewidth=1.2)
                    top = max(top, float(ratio.max()))

            # Label the axes and the temperatures
            if axis == "idw":
                plot.set_xscale("log")
                plot.set_xlim(1e-12, 1e-4)
                plot.set_xlabel("ID/W (A/um)")
            else:
                plot.set_xlim(0, 2.0)
                plot.set_xlabel("VGS (V)" if device.startswith("n") else "VSG (V)")
            plot.set_ylabel("gm/ID (1/V)")
            plot.set_ylim(0, np.ceil(top / 5) * 5)
            plot.set_title(f"{device}, tt, W = {WIDTH:g} um, |VDS| = {VDS:g} V; dotted -40 C, solid 27 C, dashed 125 C",
                           fontsize=8)
            plot.grid(True, which="major", linewidth=0.4)
            plot.legend(fontsize=8, loc="upper right" if axis == "idw" else "upper left")
            figure.tight_layout()
            path = out / f"{device}_gmid_{axis}.png"
            figure.savefig(path, metadata={"Software": GENERATOR, "Description": GENERATOR})
            pyplot.close(figure)
            written.append(path)
            print(f"figures: wrote {path}")
    return written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="figures", description="Draw the figures of the gm/ID tables.")
    parser.add_argument("--tables", default="build/tables", help="folder of the tables")
    parser.add_argument("--out", default="doc/figures", help="folder of the figures")
    arguments = parser.parse_args(argv)
    try:
        draw(Path(arguments.tables), Path(arguments.out))
    except tables.TableError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
