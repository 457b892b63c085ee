#!/usr/bin/env python3
# Settling of the mean under carrier ripple
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tests"))
from decks import run_bench, values  # noqa: E402

DECK = Path("benches/ripple.spice")
EXTRACTED = Path("build/signoff/bias_ref/netlists/bias_ref.spice")
OUT = Path("build/ripple_settling")
REPORT = Path(__file__).resolve().with_suffix(".out")
CORNER, VDD = "ss_cold", 3.8
STOP_US = 60


def lengthened(text: str) -> str:
    """Run the carrier for STOP_US and add the mean of the last 5 us against that of the bench's window."""
    transient = "tran 4.6n 30u 0 4.6n"
    window = "  meas tran middle avg i(vm$output) from=25u to=30u\n"
    if text.count(transient) != 1 or text.count(window) != 1:
        sys.exit(f"ripple_settling: {DECK} no longer runs the carrier for 30 us with its window at 25 to 30 us")
    text = text.replace(transient, f"tran 4.6n {STOP_US}u 0 4.6n")
    return text.replace(window, window + f"  meas tran late avg i(vm$output) from={STOP_US - 5}u to={STOP_US}u\n"
                        "  let settle_pct = (late / middle - 1) * 100\n  print settle_pct\n")


def main():
    if not EXTRACTED.is_file():
        sys.exit(f"ripple_settling: no {EXTRACTED}; run make signoff first")
    OUT.mkdir(parents=True, exist_ok=True)
    deck = OUT / "ripple_long.spice"
    deck.write_text(lengthened(DECK.read_text()))
    print(f"ripple_settling: the ripple deck for {STOP_US} us at {CORNER} and {VDD:g} V", flush=True)
    _, log = run_bench(OUT, deck, EXTRACTED.resolve(), corner=CORNER, vdd=VDD)
    found = values(log)
    if re.search(r"^\s*Error", log, re.M) or len(found.get("settle_pct", [])) != 8:
        sys.exit(f"ripple_settling: the run failed; see {OUT}/ripple_long.log")
    commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True).stdout.strip()
    lines = [f"# Written by doc/study/ripple_settling.py at commit {commit}: the ripple deck on the extracted bias_ref "
             f"of make signoff at {CORNER} and {VDD:g} V, with the carrier run for {STOP_US} us",
             "output  pp_pct  shift_pct  settle_pct (mean over the last 5 us against that over 25 to 30 us)"]
    for index in range(8):
        lines.append(f"out{index + 1}  {found['pp_pct'][index]:7.2f}  {found['shift_pct'][index]:+8.3f}  "
                     f"{found['settle_pct'][index]:+8.3f}")
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"ripple_settling: wrote {REPORT.name}")


if __name__ == "__main__":
    main()
