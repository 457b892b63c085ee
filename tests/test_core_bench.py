"""Core bench"""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BENCH = ROOT / "benches" / "core.spice"
SCHEMATIC = ROOT / "schematic" / "ptat_core.spice"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR)\b|error:", re.M)


def run_bench(folder: Path, cell: Path) -> tuple[dict, str]:
    """Run the core bench on a cell file at tt, 27 C and 3.2 V."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    body = BENCH.read_text().split("\n", 1)[1]
    deck = folder / "core.sp"
    deck.write_text(
        f"* core bench at tt\n.lib {library} tt\n.temp 27\n.param vdd=3.2\n.include {cell}\n{body}"
    )
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    print(f"running the core bench on {cell.name}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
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


def ekv_ip(rb_ohm: float, k: int, ispec: float, ut: float) -> float:
    """Solve IP * RB = UT * (F(IP / Ispec) - F(IP / (K * Ispec))) by bisection."""

    def inverse(inversion):
        return 2.0 * math.log(math.expm1(math.sqrt(inversion)))

    def excess(current):
        return current * rb_ohm - ut * (inverse(current / ispec) - inverse(current / (k * ispec)))

    low, high = 1e-10, 1e-5
    for _ in range(100):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    return middle


@pytest.fixture(scope="module")
def running(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("running"), SCHEMATIC)


def test_running_core_meets_hand_calculation(running):
    figures, log = running
    assert not ERROR.search(log), log

    # Hand values of the kit's nfet_g5v0d10v5 bin for W 3 to 5 um and L 4 to 8 um
    cox = 3.9 * 8.854e-12 / 1.16e-8
    mobility = 4.47425e-2
    slope = 1.471
    ut = 1.380649e-23 * 300.15 / 1.602177e-19
    aspect = (4.0 - 2 * 2.1346e-8 * 1e6) / (4.0 - 2 * 7.6507e-8 * 1e6)
    ispec = 2 * slope * mobility * cox * ut**2 * aspect

    # Hand value of RB, eight segments of res_xhigh_po 0.35 x 13.35 um at 2000 ohm per square
    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    segment = 2000 * (13.35 - 0.0592) / width + 2 * 188.2 / (width + 1.41)
    hand = ekv_ip(8 * segment, 8, ispec, ut) * 1e9
    print(f"IP {figures['ip_na']:.1f} nA in ngspice, {hand:.1f} nA in the hand calculation")
    assert 0.75 < figures["ip_na"] / hand < 1.33


def test_running_core_drifts_with_absolute_temperature(running):
    figures, _ = running
    kelvin = 273.15
    for name, temperature in (("drift_cold_pct", -40), ("drift_hot_pct", 125)):
        hand = ((temperature + kelvin) / (27 + kelvin) - 1) * 100
        print(f"{name} {figures[name]:.1f} % in ngspice, {hand:.1f} % for a current proportional to T")
        assert abs(figures[name] - hand) < 5


def test_running_core_slope_is_at_least_the_mean_slope(running):
    figures, _ = running
    mean = (figures["ip_high_na"] - figures["ip_low_na"]) / 1.2 / figures["ip_mid_na"] * 100
    print(f"largest slope {figures['slope_pct_per_v']:.3f} %/V, mean slope {mean:.3f} %/V")
    assert figures["slope_pct_per_v"] * mean > 0
    assert abs(figures["slope_pct_per_v"]) >= abs(mean) * 0.999


def test_running_core_starts_within_the_ramp(running):
    figures, _ = running
    assert figures["t90_us"] < 1.0


# Listed miss: the loop starts without its injection device during every ramp from 1 us to 1 ms,
# so the ramp of this bench cannot show that the start-up works. See doc/ptat_core.md, Open findings.
@pytest.mark.xfail(strict=True, reason="listed miss: the loop starts without its injection device")
def test_core_without_injection_stays_stuck(tmp_path):
    figures, log = run_bench(tmp_path, cell_without(tmp_path, "xmni"))
    assert not ERROR.search(log), log
    assert figures["t90_us"] == pytest.approx(50.0, abs=0.05)


def test_late_start_is_timed_from_the_end_of_the_ramp(tmp_path):
    figures, log = run_bench(tmp_path, CASES / "core_fake_late_start.spice")
    assert not ERROR.search(log), log
    assert 19.95 < figures["t90_us"] < 20.2


def test_start_that_never_comes_reads_the_whole_transient(tmp_path):
    figures, _ = run_bench(tmp_path, CASES / "core_fake_never_starts.spice")
    assert figures["t90_us"] == pytest.approx(50.0, abs=0.05)


def test_steep_fall_wins_over_gentle_rise(tmp_path):
    figures, _ = run_bench(tmp_path, CASES / "core_fake_rise_then_fall.spice")
    assert figures["ip_mid_na"] > figures["ip_low_na"]
    assert figures["slope_pct_per_v"] < 0


def test_steep_rise_wins_over_gentle_fall(tmp_path):
    figures, _ = run_bench(tmp_path, CASES / "core_fake_fall_then_rise.spice")
    assert figures["ip_mid_na"] < figures["ip_low_na"]
    assert figures["slope_pct_per_v"] > 0


def test_loop_resting_at_zero_voids_the_run(tmp_path):
    figures, log = run_bench(tmp_path, CASES / "core_fake_stuck.spice")
    assert ERROR.search(log)


def test_missing_cell_fails(tmp_path):
    figures, log = run_bench(tmp_path, CASES / "core_fake_missing.spice")
    assert ERROR.search(log)
    assert figures == {}
