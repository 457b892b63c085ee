"""Benches of the whole reference"""

import re

import pytest

from decks import BENCHES, CASES, ERROR, run_bench, values

FAKE = CASES / "bias_ref_fake.spice"
GARBLED = CASES / "bias_ref_fake_garbled.spice"
OUTPUTS = 8

# Settings of the stand-in: a running block of 200 nA outputs with no slope, drift or ripple
RUNNING = dict(core_kohm=6000, rb_v=0.08, rc_v=0.65, pg_v=2.2, start_us=0, first_na=200, last_na=200,
               iout_na=200, slope_pct_per_v=0, knee_v=5, knee_pct_per_v=0, drift_per_c=0, ripple_pp_pct=0,
               rout_gohm=100, false_from_c=1000, false_stays=0, rest_at_op=0)
FIGURES = {"dc": "iout_na", "line": "sens_pct_per_v", "temp": "drift_pct", "startup": "t90_us",
           "mc": "pair_error_pct", "rout": "rout_gohm", "ripple": "pp_pct"}


def run_fake(folder, bench, **settings):
    parameters = dict(RUNNING, **settings)
    if bench == "startup":
        parameters.setdefault("ramp_us", 1)
    figures, log = run_bench(folder, bench, FAKE, vdd=3.2, **parameters)
    return values(log), log


# Bench dc

def test_dc_prints_every_output_and_the_core_current(tmp_path):
    found, log = run_fake(tmp_path, "dc", first_na=190, last_na=210)
    assert not ERROR.search(log), log
    assert len(found["iout_na"]) == OUTPUTS
    assert found["iout_na"][0] == pytest.approx(190, abs=0.1)
    assert found["iout_na"][-1] == pytest.approx(210, abs=0.1)
    assert found["icore_na"] == [pytest.approx(3.2 / 6e6 * 1e9, rel=1e-4)]


# Bench startup (review finding R4)

def test_startup_reads_the_crossing(tmp_path):
    found, log = run_fake(tmp_path, "startup", start_us=21)
    assert not ERROR.search(log), log
    assert found["t90_us"] == [pytest.approx(20.0, abs=0.05)] * OUTPUTS


def test_startup_of_a_stuck_block_reads_the_whole_transient(tmp_path):
    found, log = run_fake(tmp_path, "startup", start_us=1e6)
    assert not ERROR.search(log), log
    assert found["t90_us"] == [pytest.approx(60.0, abs=0.05)] * OUTPUTS


def test_startup_just_inside_the_row_reads_under_50_us(tmp_path):
    found, _ = run_fake(tmp_path, "startup", start_us=50.5)
    assert all(49.4 < value < 50 for value in found["t90_us"]), found


def test_startup_just_past_the_row_reads_over_50_us(tmp_path):
    found, _ = run_fake(tmp_path, "startup", start_us=52)
    assert all(50.9 < value < 51.2 for value in found["t90_us"]), found


def test_startup_of_a_block_that_rests_at_zero_is_timed_against_its_running_state(tmp_path):
    found, log = run_fake(tmp_path, "startup", rest_at_op=1, start_us=21)
    assert not ERROR.search(log), log
    assert "Note: the operating point misses the running state" in log
    assert found["t90_us"] == [pytest.approx(20.0, abs=0.05)] * OUTPUTS


def void_line(net: str) -> float:
    """Read the least voltage of RB or RC that the start-up deck takes as running."""
    found = re.search(rf"^\s*if {net} lt (\S+)$", (BENCHES / "startup.spice").read_text(), re.M)
    assert found, f"the start-up deck has no void line for {net}"
    return float(found[1])


@pytest.mark.parametrize("net", ["rb_v", "rc_v"])
def test_startup_voids_a_resistor_under_half_its_prediction(tmp_path, net):
    found, log = run_fake(tmp_path, "startup", **{net: 0.98 * void_line(net)})
    assert ERROR.search(log)


@pytest.mark.parametrize("net", ["rb_v", "rc_v"])
def test_startup_keeps_a_resistor_just_over_half_its_prediction(tmp_path, net):
    found, log = run_fake(tmp_path, "startup", **{net: 1.02 * void_line(net)})
    assert not ERROR.search(log), log
    assert len(found["t90_us"]) == OUTPUTS


# Bench line

def test_line_steep_fall_wins_over_gentle_rise(tmp_path):
    found, log = run_fake(tmp_path, "line", slope_pct_per_v=1, knee_v=3.5, knee_pct_per_v=-5)
    assert not ERROR.search(log), log
    assert found["sens_pct_per_v"] == [pytest.approx(-5.0, abs=0.1)] * OUTPUTS


def test_line_steep_rise_wins_over_gentle_fall(tmp_path):
    found, log = run_fake(tmp_path, "line", slope_pct_per_v=-1, knee_v=3.5, knee_pct_per_v=5)
    assert not ERROR.search(log), log
    assert found["sens_pct_per_v"] == [pytest.approx(5.0, abs=0.1)] * OUTPUTS


# Bench temp

@pytest.mark.parametrize("coefficient", [1e-3, -1e-3])
def test_temp_prints_both_extremes_of_every_output(tmp_path, coefficient):
    found, log = run_fake(tmp_path, "temp", drift_per_c=coefficient)
    assert not ERROR.search(log), log
    hot, cold = 100 * coefficient * (125 - 27), 100 * coefficient * (-40 - 27)
    expected = [pytest.approx(min(hot, cold), abs=0.01), pytest.approx(max(hot, cold), abs=0.01)]
    assert found["drift_pct"] == expected * OUTPUTS


def test_temp_powers_up_where_an_operating_point_is_false(tmp_path):
    found, log = run_fake(tmp_path, "temp", drift_per_c=1e-3, false_from_c=100)
    assert not ERROR.search(log), log
    assert "misses the running state, so the block powers up" in log
    hot, cold = 100 * 1e-3 * (125 - 27), 100 * 1e-3 * (-40 - 27)
    assert found["drift_pct"] == [pytest.approx(cold, abs=0.01), pytest.approx(hot, abs=0.01)] * OUTPUTS


def test_temp_voids_a_point_that_stays_false_after_the_power_up(tmp_path):
    _, log = run_fake(tmp_path, "temp", false_from_c=100, false_stays=1)
    assert ERROR.search(log)
    assert "settles outside the running state" in log


# Bench mc

@pytest.mark.parametrize("first, last", [(202, 198), (198, 202)])
def test_mc_pair_error_keeps_its_sign(tmp_path, first, last):
    found, log = run_fake(tmp_path, "mc", first_na=first, last_na=last)
    assert not ERROR.search(log), log
    assert found["pair_error_pct"] == [pytest.approx((first - last) / ((first + last) / 2) * 100, abs=0.01)]


# Bench rout

def test_rout_reads_a_known_resistance(tmp_path):
    found, log = run_fake(tmp_path, "rout", rout_gohm=20)
    assert not ERROR.search(log), log
    # The load's 1/gm, under 1 Mohm, is in series
    assert found["rout_gohm"] == [pytest.approx(20.0, abs=0.002)] * OUTPUTS


# Bench ripple

def test_ripple_reads_a_known_peak_to_peak(tmp_path):
    found, log = run_fake(tmp_path, "ripple", ripple_pp_pct=10)
    assert not ERROR.search(log), log
    assert found["pp_pct"] == [pytest.approx(10.0, abs=0.05)] * OUTPUTS
    assert all(abs(value) < 0.05 for value in found["shift_pct"]), found


# Broken cells

@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_bench_fails_on_a_garbled_cell(tmp_path, bench):
    settings = {"ramp_us": 1} if bench == "startup" else {}
    figures, log = run_bench(tmp_path, bench, GARBLED, vdd=3.2, **settings)
    assert ERROR.search(log)
    assert FIGURES[bench] not in figures


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_bench_fails_on_a_missing_cell(tmp_path, bench):
    settings = {"ramp_us": 1} if bench == "startup" else {}
    figures, log = run_bench(tmp_path, bench, tmp_path / "absent.spice", vdd=3.2, **settings)
    assert ERROR.search(log)
    assert FIGURES[bench] not in figures
