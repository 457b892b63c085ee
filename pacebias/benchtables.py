"""Speed of the table build"""

import argparse
import math
import resource
import shutil
import sys
import time
from pathlib import Path

from pacebias import cores, tables

LOAD_RUNS = 3


def bound(load_seconds: float, count: int, cores: int) -> float:
    """Give the least time for a build, in which every table loads the models once."""
    if cores < 1 or count < 1 or not load_seconds > 0:
        raise tables.TableError(
            f"a bound needs a positive load time, table count and core count, not "
            f"{load_seconds}, {count} and {cores}"
        )
    return math.ceil(count / cores) * load_seconds


def largest(states: dict) -> float:
    """Give the peak memory of the largest ngspice run among built tables."""
    peaks = [built.peak_mb for built in states.values() if built.state == "built"]
    if not peaks:
        raise tables.TableError("no table was built, so no ngspice run was measured")
    return max(peaks)


def model_load(folder: Path, kit="sky130A", ngspice="ngspice") -> tuple[float, float]:
    """Time ngspice loading the tt models and solving one operating point; give the median and peak memory."""
    if shutil.which(ngspice) is None:
        raise tables.TableError(f"{ngspice} is not installed")
    library = tables.kit_library(kit)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(tables.SPICEINIT)
    (folder / "load.sp").write_text(
        "* model load\n"
        f".lib {library} tt\n"
        "vg g 0 1\nvd d 0 1\n"
        "xm d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4\n"
        ".control\nop\necho loaded\n.endc\n.end\n"
    )
    times, peak = [], 0.0
    for run in range(LOAD_RUNS):
        start = time.monotonic()
        code, text, memory = tables.run_ngspice(folder, "load.sp", ngspice)
        times.append(time.monotonic() - start)
        peak = max(peak, memory)
        if code != 0 or "\nloaded" not in text:
            raise tables.TableError(f"{ngspice} did not load the models: {text.strip()[-300:]}")
        print(f"bench-tables: model load {run + 1} of {LOAD_RUNS}, {times[-1]:.2f} s, {memory:.0f} MB")
    return sorted(times)[len(times) // 2], peak


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="benchtables", description="Time the build of the gm/ID tables.")
    parser.add_argument("--jobs", type=int, default=cores(), help="workers (default: the cores)")
    parser.add_argument("--out", default="build/bench-tables", help="scratch folder and report")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    if out.exists():
        shutil.rmtree(out)
    try:
        # Time the model load alone
        load, load_memory = model_load(out / "load")

        # Time one table alone
        device, process, temp = tables.SIZING_TABLES[1]
        start = time.monotonic()
        alone = tables.build(device, process, temp, out / "one", run_folder=out / "one" / "run", force=True)
        one = time.monotonic() - start
        print(f"bench-tables: one table, {one:.1f} s")

        # Time the tables that sizing reads
        start = time.monotonic()
        states = tables.build_many(tables.SIZING_TABLES, out / "sizing", workers=arguments.jobs, force=True)
        sizing_time = time.monotonic() - start
        sizing_memory = largest(states)
        count = len(tables.SIZING_TABLES)
        workers = min(arguments.jobs, count)
        sizing_bound = bound(load, count, workers)
    except tables.TableError as error:
        print(f"bench-tables: {error}", file=sys.stderr)
        return 2

    # Read the memory of the bench's own process
    own = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    size = (out / "one" / f"{tables.table_name(device, process, temp)}.npz").stat().st_size / 1e6
    rows = [
        "| Figure | Value |",
        "|---|---|",
        f"| Cores used | {workers} of {cores()} |",
        f"| ngspice loading the tt models, median of {LOAD_RUNS} | {load:.2f} s |",
        f"| One table alone ({tables.table_name(device, process, temp)}) | {one:.1f} s |",
        f"| Bound for one table | {bound(load, 1, 1):.1f} s |",
        f"| The {count} tables of `make tables` | {sizing_time:.1f} s |",
        f"| Bound for the {count} tables on {workers} workers | {sizing_bound:.1f} s |",
        f"| Peak memory of ngspice loading the models | {load_memory:.0f} MB |",
        f"| Peak memory of ngspice building one table alone | {alone.peak_mb:.0f} MB |",
        f"| Peak memory of the largest ngspice run of the {count} | {sizing_memory:.0f} MB |",
        f"| Peak memory of the {count} runs together, at most | {sizing_memory * workers:.0f} MB |",
        f"| Peak memory of the bench's own Python process | {own:.0f} MB |",
        f"| Size of one stored table | {size:.1f} MB |",
    ]
    report = "\n".join(rows) + "\n"
    (out / "report.md").write_text(report)
    print(report, end="")
    print(f"bench-tables: wrote {out / 'report.md'}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
