"""Documented resistor drift and the bench temp_rtc"""

import os
import re
import subprocess
import sys

import pytest

from decks import BENCHES, CASES, ROOT
from pacebias import drift, kit

STAND_IN = CASES / "bias_ref_resistor.spice"
SEGMENT = "x1 top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=19.67\n"
OUTPUTS = 8


def documented(rs: float, temp: float) -> float:
    """Give R(temp) / R(25 C) from the kit's documented tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6."""
    tc1 = -1.47e-3 - 5e-7 * rs
    return 1 + tc1 * (temp - 25) + 2.7e-6 * (temp - 25) ** 2


def run_deck(folder, text):
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return [float(value) for value in re.findall(r"^current = (\S+)$", done.stdout, re.M)]


def run_drift(folder, *arguments, env=None):
    command = [sys.executable, "-m", "pacebias", "drift", *arguments]
    print("running " + " ".join(command[2:]))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)


# Rewritten resistance (review finding R2)

def test_rewritten_resistance_at_125_c_matches_the_hand_value(tmp_path):
    corner = kit.corner("ff_hot")
    rewritten, count = drift.rewrite(SEGMENT, corner)
    assert count == 1
    (tmp_path / "segment.spice").write_text(rewritten)
    deck = (kit.header(corner) + "vtest top 0 0.1\n.include segment.spice\n.control\n"
            + "".join(f"alterparam rtc_temp = {temp}\nreset\noption temp={temp}\nop\n"
                      "let current = -i(vtest)\nprint current\n" for temp in (25, 125))
            + ".endc\n.end\n")
    plain = (kit.header(corner) + "vtest top 0 0.1\n" + SEGMENT
             + ".control\noption temp=25\nop\nlet current = -i(vtest)\nprint current\n.endc\n.end\n")
    at_25, at_125 = (0.1 / current for current in run_deck(tmp_path, deck))
    (kit_model,) = (0.1 / current for current in run_deck(tmp_path, plain))

    # Compare with R(25) (1 + tc1 100 + tc2 100^2), where ngspice keeps the heads' own coefficients
    hand = kit_model * documented(1700, 125)
    print(f"kit's model at 25 C {kit_model:.1f} ohm, rewritten at 25 C {at_25:.1f} ohm; "
          f"rewritten at 125 C {at_125:.1f} ohm, hand {hand:.1f} ohm")
    assert at_25 == pytest.approx(kit_model, rel=1e-6)
    assert at_125 == pytest.approx(hand, rel=2e-4)


def test_rewrite_keeps_every_other_line(tmp_path):
    text = ("* block\n.subckt block a b vss\nx1 a m vss sky130_fd_pr__res_xhigh_po_0p35 l=10\n"
            "X2 m b vss sky130_fd_pr__res_xhigh_po w=0.69 l=5 mult=2\n"
            "X3 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends block\n")
    rewritten, count = drift.rewrite(text, kit.corner("tt"))
    print(rewritten)
    assert count == 2
    assert "X3 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1" in rewritten
    assert re.search(r"^X2 m b vss sky130_fd_pr__res_xhigh_po l=\{.*\} w=0.69 mult=2$", rewritten, re.M)
    assert ".param rtc_tc1 = -0.00247 rtc_tc2 = 2.7e-06" in rewritten


def test_rewrite_reads_a_wrapped_resistor_line():
    text = "x1 a b vss sky130_fd_pr__res_xhigh_po_0p35\n+ l=10\n"
    rewritten, count = drift.rewrite(text, kit.corner("tt"))
    assert count == 1 and "+ l=10" not in rewritten


@pytest.mark.parametrize("line, reason", [
    ("x1 a b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1", "holds no res_xhigh_po"),
    ("x1 a b vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35", "without l"),
    ("x1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=long", "l=long is not a number"),
    ("x1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=-3", "is not a length"),
    ("x1 a b vss sky130_fd_pr__res_xhigh_po_0p50 l=10", "does not come in"),
    ("x1 a b sky130_fd_pr__res_xhigh_po_0p35 l=10", "cannot be read"),
])
def test_rewrite_refuses_a_netlist_it_cannot_read(line, reason):
    with pytest.raises(drift.DriftError, match=reason):
        drift.rewrite(line + "\n", kit.corner("tt"))


# Bench temp_rtc on a stand-in

def test_drift_of_the_stand_in_matches_the_hand_value(tmp_path):
    result = run_drift(tmp_path, "--corner", "tt", "--vdd", "3.2", "--netlist", str(STAND_IN),
                       "--out", str(tmp_path))
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    found = dict(drift_pct=[], icore_na=[])
    for name, value in re.findall(r"^(drift_pct|icore_na) = (\S+)$", result.stdout, re.M):
        found[name].append(float(value))

    # Every output follows 1 / R, so it falls at -40 C and rises at 125 C
    # The heads keep their own coefficients in ngspice, which moves the drifts by about 0.02 points.
    lowest = 100 * (documented(2000, 27) / documented(2000, -40) - 1)
    highest = 100 * (documented(2000, 27) / documented(2000, 125) - 1)
    print(f"hand drifts {lowest:+.3f} % and {highest:+.3f} %")
    assert found["drift_pct"] == [pytest.approx(value, abs=0.05) for value in (lowest, highest)] * OUTPUTS

    # Take the core current through two segments of the kit's line at 125 C
    line = kit.resistor_line("tt", None, 0.35)
    hand = 3.2 / (2 * line.resistance(19.67) * documented(2000, 125)) * 1e9
    print(f"core current at 125 C: {found['icore_na'][0]:.2f} nA, hand {hand:.2f} nA")
    assert found["icore_na"] == [pytest.approx(hand, rel=0.01)]


def test_drift_fails_on_a_block_at_rest(tmp_path):
    cell = tmp_path / "bias_ref_at_rest.spice"
    cell.write_text(STAND_IN.read_text().replace("vrb rb vss 0.08", "vrb rb vss 0.01"))
    result = run_drift(tmp_path, "--corner", "tt", "--netlist", str(cell), "--out", str(tmp_path))
    print(result.stderr)
    assert result.returncode == 2
    assert "ngspice failed" in result.stderr


def test_drift_fails_when_the_deck_prints_too_few_figures(tmp_path):
    deck = tmp_path / "short.spice"
    deck.write_text("* deck with one drift\nvvdd vdd 0 {vdd}\nrload vdd 0 1k\n.control\nop\nlet drift_pct = 1\n"
                    "print drift_pct\nlet icore_na = 2\nprint icore_na\n.endc\n.end\n")
    result = run_drift(tmp_path, "--corner", "tt", "--netlist", str(STAND_IN), "--deck", str(deck),
                       "--out", str(tmp_path))
    print(result.stderr)
    assert result.returncode == 2
    assert "printed 1 drifts for 8 outputs" in result.stderr


def test_drift_fails_on_a_missing_netlist(tmp_path):
    result = run_drift(tmp_path, "--corner", "tt", "--netlist", str(tmp_path / "absent.spice"),
                       "--out", str(tmp_path))
    assert result.returncode == 2 and "absent.spice" in result.stderr


def test_drift_fails_on_a_netlist_without_the_cell(tmp_path):
    cell = tmp_path / "other.spice"
    cell.write_text(STAND_IN.read_text().replace("bias_ref", "other_block"))
    result = run_drift(tmp_path, "--corner", "tt", "--netlist", str(cell), "--out", str(tmp_path))
    assert result.returncode == 2 and "holds no subcircuit bias_ref" in result.stderr


def test_bench_refuses_the_corner_nokit(tmp_path):
    env = dict(os.environ, SIGNOFF_CORNER="nokit", SIGNOFF_VDD="2.6", SIGNOFF_HEADER=str(tmp_path / "h.spice"),
               SIGNOFF_NETLIST=str(STAND_IN), SIGNOFF_DIR=str(tmp_path))
    result = run_drift(tmp_path, "--bench", env=env)
    print(result.stderr)
    assert result.returncode == 2 and "corner nokit is not in" in result.stderr


def test_bench_refuses_a_run_outside_signoff(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run_drift(tmp_path, "--bench", env=env)
    assert result.returncode == 2 and "is not set; the bench temp_rtc runs under signoff" in result.stderr


def test_deck_steps_the_documented_temperature_at_every_point():
    text = (BENCHES / "temp_rtc.spice").read_text()
    plain = (BENCHES / "temp.spice").read_text()
    assert text.count("alterparam rtc_temp = $temperature") == 2
    assert "alterparam" not in plain


def test_drift_takes_a_corner_from_another_file(tmp_path):
    limits = CASES / "corner_sf_hot_res_high.toml"
    result = run_drift(tmp_path, "--corner", "sf_hot_res_high", "--limits", str(limits), "--netlist", str(STAND_IN),
                       "--out", str(tmp_path))
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    found = [float(value) for value in re.findall(r"^drift_pct = (\S+)$", result.stdout, re.M)]

    # Take the high resistors' sheet resistance of 2300 ohm per square, not the typical 2000
    highest = 100 * (documented(2300, 27) / documented(2300, 125) - 1)
    print(f"hand drift at 125 C {highest:+.3f} %")
    assert max(found) == pytest.approx(highest, abs=0.05)
    assert abs(max(found) - 100 * (documented(2000, 27) / documented(2000, 125) - 1)) > 1
