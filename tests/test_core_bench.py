"""Core benches"""

import math

import pytest

from decks import BENCHES, CASES, ERROR, cell_without, corners, run_bench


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


def assert_voided(figures: dict, log: str, name: str):
    assert ERROR.search(log), log
    assert name not in figures


@pytest.fixture(scope="module")
def running(ptat_cell, tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("running"), "core", ptat_cell, vdd=3.2)


# Bench core

def test_running_core_meets_hand_calculation(sized, running):
    figures, log = running
    assert not ERROR.search(log), log
    data, _ = sized
    mn1, mn2, rb = data["mos"]["mn1"], data["mos"]["mn2"], data["res"]["rb"]

    # Hand values of the kit's nfet_g5v0d10v5 bin for W 3 to 5 um and L 4 to 8 um, which holds MN1
    assert mn1["device"] == "nfet_g5v0d10v5" and 3 <= mn1["w"] <= 5 and 4 <= mn1["l"] <= 8, mn1
    cox = 3.9 * 8.854e-12 / 1.16e-8
    mobility = 4.47425e-2
    slope = 1.471
    ut = 1.380649e-23 * 300.15 / 1.602177e-19
    aspect = (mn1["w"] - 2 * 2.1346e-8 * 1e6) / (mn1["l"] - 2 * 7.6507e-8 * 1e6)
    ispec = 2 * slope * mobility * cox * ut**2 * aspect * mn1["units"]

    # Hand value of RB, its segments of res_xhigh_po at 2000 ohm per square
    assert rb["device"] == "res_xhigh_po", rb
    width = rb["w"] - 0.056 - 0.0672 * (0.69 - rb["w"])
    segment = 2000 * (rb["l"] - 0.0592) / width + 2 * 188.2 / (width + 1.41)
    k = mn2["units"] / mn1["units"]
    print(f"RB {rb['segments']} segments of {rb['l']:g} um, K = {k:g}")
    hand = ekv_ip(rb["segments"] * segment, k, ispec, ut) * 1e9
    print(f"IP {figures['ip_na']:.1f} nA in ngspice, {hand:.1f} nA in the hand calculation")
    assert 0.75 < figures["ip_na"] / hand < 1.33


def test_running_core_compares_ip_with_the_prediction(sized, running):
    figures, log = running
    assert not ERROR.search(log), log
    data, _ = sized
    predicted = data["predictions"]["tt"]["ip_na"]
    print(f"IP {figures['ip_na']:.2f} nA in ngspice, {predicted:g} nA predicted, "
          f"ip_error_pct {figures['ip_error_pct']:.3f} %")
    assert figures["ip_error_pct"] == pytest.approx((figures["ip_na"] / predicted - 1) * 100, abs=1e-4)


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


def test_supply_transfer_agrees_with_a_transient(ptat_cell, running, tmp_path):
    figures, _ = running

    # Take the cell, copy and node set of the bench core, with a ripple of 10 mV at 100 kHz on the rail,
    # and read the ripple of IP over the last two periods
    core = (BENCHES / "core.spice").read_text()
    circuit = core[:core.index(".control")].splitlines()[2:]
    rippled = [line for line in circuit if line.startswith("vvdd ")]
    assert len(rippled) == 1
    circuit[circuit.index(rippled[0])] = "vvdd vdd 0 dc 3.2 sin(3.2 10m 100k)"
    bench = tmp_path / "ripple.spice"
    bench.write_text("* Supply ripple at 100 kHz\n" + "\n".join(circuit) + """
.control
option method=gear
tran 10n 60u
meas tran ip_top max i(vload) from=40u to=60u
meas tran ip_bottom min i(vload) from=40u to=60u
let ripple_pct_per_v = (ip_top - ip_bottom) / 2 / 0.01 / (ip_top + ip_bottom) * 2 * 100
print ripple_pct_per_v
.endc
.end
""")
    ripple, log = run_bench(tmp_path, bench, ptat_cell, vdd=3.2)
    assert not ERROR.search(log), log
    transient = ripple["ripple_pct_per_v"]
    print(f"{figures['transfer_100khz_pct_per_v']:.3f} %/V in the AC analysis, {transient:.3f} %/V in the transient")
    assert transient == pytest.approx(figures["transfer_100khz_pct_per_v"], rel=0.1)
    assert figures["transfer_10hz_pct_per_v"] < figures["transfer_100khz_pct_per_v"]


def test_running_core_step_follows_the_supply_transfer(running):
    figures, _ = running

    # Take IP's transfer as rising with frequency, as a capacitive path does, so that a rail slewing
    # at 1.2 V/us moves IP by the 100 kHz transfer times 1.2e6 / (2 pi 100e3), up on the rise
    slew = 1.2 / 1e-6
    hand = figures["transfer_100khz_pct_per_v"] * slew / (2 * math.pi * 100e3)
    print(f"step {figures['step_up_pct']:.2f} % and {figures['step_down_pct']:.2f} %, hand value {hand:.2f} %")
    assert figures["step_up_pct"] == pytest.approx(hand, rel=0.25)
    assert figures["step_down_pct"] == pytest.approx(-hand, rel=0.25)
    for name in ("step_up_settle_us", "step_down_settle_us"):
        assert 1.0 <= figures[name] < 5


def test_step_keeps_the_larger_excursion_when_the_dip_wins(tmp_path):
    figures, log = run_bench(tmp_path, "core", CASES / "core_fake_step_dip_wins.spice", vdd=3.2)
    assert not ERROR.search(log), log
    assert -45 < figures["step_up_pct"] < -30
    assert 40 < figures["step_down_pct"] < 55
    assert figures["step_up_settle_us"] == pytest.approx(7.1, abs=0.1)
    assert figures["step_down_settle_us"] == pytest.approx(7.1, abs=0.1)


def test_step_keeps_the_larger_excursion_when_the_rise_wins(tmp_path):
    figures, log = run_bench(tmp_path, "core", CASES / "core_fake_step_rise_wins.spice", vdd=3.2)
    assert not ERROR.search(log), log
    assert 40 < figures["step_up_pct"] < 55
    assert -45 < figures["step_down_pct"] < -30


def test_steep_fall_wins_over_gentle_rise(tmp_path):
    figures, _ = run_bench(tmp_path, "core", CASES / "core_fake_rise_then_fall.spice", vdd=3.2)
    assert figures["ip_mid_na"] > figures["ip_low_na"]
    assert figures["slope_pct_per_v"] < 0


def test_steep_rise_wins_over_gentle_fall(tmp_path):
    figures, _ = run_bench(tmp_path, "core", CASES / "core_fake_fall_then_rise.spice", vdd=3.2)
    assert figures["ip_mid_na"] < figures["ip_low_na"]
    assert figures["slope_pct_per_v"] > 0


def test_temperature_points_stay_on_the_running_state_at_ss_cold(ptat_cell, tmp_path):
    figures, log = run_bench(tmp_path, "core", ptat_cell, corner="ss_cold", vdd=2.6)
    assert not ERROR.search(log), log
    print(f"IP {figures['ip_room_na']:.2f} nA at 27 C, drift {figures['drift_cold_pct']:+.2f} % at -40 C "
          f"and {figures['drift_hot_pct']:+.2f} % at 125 C")
    assert 0.5 < figures["ip_room_na"] / figures["ip_na"] < 2
    assert -40 < figures["drift_cold_pct"] < 0 < figures["drift_hot_pct"] < 60


@pytest.mark.xfail(reason="listed miss: with the sizing of the whole reference, ngspice's default gmin steps "
                          "no longer settle the point at 27 C at ss_cold outside the rails, so the case does not arise",
                   strict=False)
def test_temperature_point_outside_the_rails_voids_the_run(ptat_cell, tmp_path):
    # Step gmin as ngspice does by default, which settled the point at 27 C at ss_cold outside the rails
    text = (BENCHES / "core.spice").read_text()
    assert "option gminsteps=100\n" in text
    bench = tmp_path / "core_default_gmin.spice"
    bench.write_text(text.replace("option gminsteps=100\n", ""))
    figures, log = run_bench(tmp_path, bench, ptat_cell, corner="ss_cold", vdd=2.6)
    assert "Error: the operating point at 27 C leaves the rails" in log


def test_temperature_point_of_a_stand_in_outside_the_rails_voids_the_run(tmp_path):
    figures, log = run_bench(tmp_path, "core", CASES / "core_fake_outside_rails.spice", vdd=3.2)
    assert "Error: the operating point at 27 C leaves the rails" in log


def test_loop_resting_at_zero_voids_the_run(tmp_path):
    figures, log = run_bench(tmp_path, "core", CASES / "core_fake_stuck.spice", vdd=3.2)
    assert ERROR.search(log)


def test_missing_cell_fails(tmp_path):
    figures, log = run_bench(tmp_path, "core", CASES / "core_fake_missing.spice", vdd=3.2)
    assert_voided(figures, log, "ip_na")
    assert figures == {}


# Bench core_ramp

def test_running_core_starts_within_the_ramp(ptat_cell, tmp_path):
    figures, log = run_bench(tmp_path, "core_ramp", ptat_cell, vdd=3.2, ramp_us=1)
    assert not ERROR.search(log), log
    assert figures["t90_us"] < 1.0


def test_running_core_starts_within_the_longest_ramp(ptat_cell, tmp_path):
    figures, log = run_bench(tmp_path, "core_ramp", ptat_cell, vdd=3.2, ramp_us=1000)
    assert not ERROR.search(log), log
    assert figures["t90_us"] < 1.0


def test_core_without_injection_stays_stuck(ptat_cell, tmp_path):
    figures, log = run_bench(tmp_path, "core_ramp", cell_without(ptat_cell, tmp_path, "xmni"), vdd=3.2, ramp_us=1)
    assert not ERROR.search(log), log
    assert figures["t90_us"] == pytest.approx(50.0, abs=0.05)


def test_late_start_is_timed_from_the_end_of_the_ramp(tmp_path):
    figures, log = run_bench(tmp_path, "core_ramp", CASES / "core_fake_late_start.spice", vdd=3.2, ramp_us=1)
    assert not ERROR.search(log), log
    assert 19.95 < figures["t90_us"] < 20.2


def test_start_just_inside_the_row_reads_under_10_us(tmp_path):
    figures, _ = run_bench(tmp_path, "core_ramp", CASES / "core_fake_start_10p5us.spice", vdd=3.2, ramp_us=1)
    assert 9.4 < figures["t90_us"] < 10


def test_start_just_past_the_row_reads_over_10_us(tmp_path):
    figures, _ = run_bench(tmp_path, "core_ramp", CASES / "core_fake_start_12us.spice", vdd=3.2, ramp_us=1)
    assert 10.9 < figures["t90_us"] < 11.2


def test_start_that_never_comes_reads_the_whole_transient(tmp_path):
    figures, _ = run_bench(tmp_path, "core_ramp", CASES / "core_fake_never_starts.spice", vdd=3.2, ramp_us=1)
    assert figures["t90_us"] == pytest.approx(50.0, abs=0.05)


def test_ramp_bench_voids_a_loop_resting_at_zero(tmp_path):
    figures, log = run_bench(tmp_path, "core_ramp", CASES / "core_fake_stuck.spice", vdd=3.2, ramp_us=1)
    assert ERROR.search(log)


def test_ramp_bench_fails_on_a_garbled_cell(tmp_path):
    figures, log = run_bench(tmp_path, "core_ramp", CASES / "core_fake_garbled.spice", vdd=3.2, ramp_us=1)
    assert_voided(figures, log, "t90_us")


# Bench core_release

def test_running_core_leaves_its_zero_state(ptat_cell, tmp_path):
    figures, log = run_bench(tmp_path, "core_release", ptat_cell, vdd=3.2)
    assert not ERROR.search(log), log
    assert figures["ip_held_pa"] < 10
    assert figures["release_us"] < 5


def test_core_without_injection_stays_in_its_zero_state(ptat_cell, tmp_path):
    figures, log = run_bench(tmp_path, "core_release", cell_without(ptat_cell, tmp_path, "xmni"), vdd=3.2)
    assert not ERROR.search(log), log
    assert figures["release_us"] == pytest.approx(100.0, abs=0.05)


def test_stuck_release_reads_the_whole_transient(tmp_path):
    figures, _ = run_bench(tmp_path, "core_release", CASES / "core_fake_never_starts.spice", vdd=3.2)
    assert figures["release_us"] == pytest.approx(100.0, abs=0.05)


def test_release_reads_the_crossing(tmp_path):
    figures, log = run_bench(tmp_path, "core_release", CASES / "core_fake_late_start.spice", vdd=3.2)
    assert not ERROR.search(log), log
    assert 19.95 < figures["release_us"] < 20.2


def test_release_just_inside_the_row_reads_under_50_us(tmp_path):
    figures, _ = run_bench(tmp_path, "core_release", CASES / "core_fake_start_50us.spice", vdd=3.2)
    assert 48.9 < figures["release_us"] < 50


def test_release_just_past_the_row_reads_over_50_us(tmp_path):
    figures, _ = run_bench(tmp_path, "core_release", CASES / "core_fake_start_52us.spice", vdd=3.2)
    assert 50.9 < figures["release_us"] < 51.2


def test_release_bench_voids_ip_just_under_half_the_prediction(sized, tmp_path):
    half = sized[0]["predictions"]["tt"]["ip_na"] / 2
    figures, log = run_bench(tmp_path, "core_release", CASES / "core_fake_ip_under_half.spice", vdd=3.2)
    print(f"IP {figures['ip_na']:.2f} nA against half the prediction, {half:.2f} nA")
    assert 0.99 * half < figures["ip_na"] < half
    assert ERROR.search(log)


def test_release_bench_keeps_ip_just_over_half_the_prediction(sized, tmp_path):
    half = sized[0]["predictions"]["tt"]["ip_na"] / 2
    figures, log = run_bench(tmp_path, "core_release", CASES / "core_fake_ip_over_half.spice", vdd=3.2)
    print(f"IP {figures['ip_na']:.2f} nA against half the prediction, {half:.2f} nA")
    assert half < figures["ip_na"] < 1.03 * half
    assert not ERROR.search(log), log


def test_release_bench_fails_on_a_missing_cell(tmp_path):
    figures, log = run_bench(tmp_path, "core_release", CASES / "core_fake_missing.spice", vdd=3.2)
    assert_voided(figures, log, "release_us")
    assert figures == {}


def test_release_bench_fails_on_a_garbled_cell(tmp_path):
    figures, log = run_bench(tmp_path, "core_release", CASES / "core_fake_garbled.spice", vdd=3.2)
    assert_voided(figures, log, "release_us")


# Bench core_op

REPLICAS = [(bench, replica, device) for bench in ("core", "core_ramp", "core_release")
            for replica, device in (("xcopy1", "mp1"), ("xcopy2", "mpc1"))]
REPLICAS += [("core_op", replica, device) for replica, device in (("xsense", "mns"), ("xsense_off", "mns"),
                                                                  ("xleak", "mpl"))]


@pytest.mark.parametrize("bench, replica, device", REPLICAS)
def test_replicas_have_the_sizes_of_the_cell(sized, bench, replica, device):
    data, _ = sized
    size = data["mos"][device]
    text = (BENCHES / f"{bench}.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith(replica + " "))
    print(f"{bench}: {line}")
    assert line.endswith(f"_{size['device']} w={size['w']:g} l={size['l']:g} m={size['units']}"), line


@pytest.mark.parametrize("corner", sorted(corners()))
def test_startup_static_current_at_3v8(ptat_cell, tmp_path, corner):
    figures, log = run_bench(tmp_path, "core_op", ptat_cell, corner=corner, vdd=3.8)
    assert not ERROR.search(log), log
    print(f"start-up static current {figures['startup_static_na']:.4f} nA at {corner}")
    assert figures["startup_static_na"] <= 20
    assert figures["mni_leak_pa"] < 0.01 * figures["ip_na"] * 1000


def test_startup_static_current_with_rb_at_125_c(ptat_cell, tmp_path):
    # Shorten RB by its documented fall at 125 C against 25 C, with the sheet resistance of
    # the low resistor corner: tc1 = -1.47e-3 - 5e-7 * 1700, tc2 = 2.7e-6
    tc1, tc2, rise = -1.47e-3 - 5e-7 * 1700, 2.7e-6, 100
    factor = 1 + tc1 * rise + tc2 * rise**2
    text = ptat_cell.read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("xrb"):
            words = line.split()
            length = float(words[-1].removeprefix("l="))
            line = " ".join(words[:-1] + [f"l={length * factor:.4f}"])
        lines.append(line)
    cell = tmp_path / "ptat_core_rb_hot.spice"
    cell.write_text("\n".join(lines) + "\n")
    figures, log = run_bench(tmp_path, "core_op", cell, corner="ff_hot", vdd=3.8)
    assert not ERROR.search(log), log
    print(f"RB at {factor:.3f} of its length: IP {figures['ip_na']:.1f} nA, start-up {figures['startup_static_na']:.4f} nA")
    assert figures["startup_static_na"] <= 20


def test_startup_currents_agree_with_ammeters(ptat_cell, tmp_path):
    # Put a zero-volt source in the source lead of MPL and of MNI, and compare with the probes
    text = ptat_cell.read_text()
    text = text.replace("xmpl su vdd vdd vdd ", "vampl vdd mpl_source 0\nxmpl su vdd mpl_source vdd ")
    text = text.replace("xmni pg su vss vss ", "vamni mni_source vss 0\nxmni pg su mni_source vss ")
    assert "vampl" in text and "vamni" in text
    cell = tmp_path / "ptat_core_ammeters.spice"
    cell.write_text(text)
    body = (BENCHES / "core_op.spice").read_text()
    probes = "print mni_leak_pa mpl_leak_pa startup_static_na"
    assert probes in body
    ammeters = "let ammeter_mpl_pa = abs(i(v.xdut.vampl)) * 1e12\nlet ammeter_mni_pa = abs(i(v.xdut.vamni)) * 1e12\nprint ammeter_mpl_pa ammeter_mni_pa"
    bench = tmp_path / "core_op_ammeters.spice"
    bench.write_text(body.replace(probes, probes + "\n" + ammeters))
    figures, log = run_bench(tmp_path, bench, cell, corner="ff_hot", vdd=3.8)
    assert not ERROR.search(log), log
    print({name: figures[name] for name in ("mpl_leak_pa", "ammeter_mpl_pa", "mni_leak_pa", "ammeter_mni_pa")})
    assert figures["mpl_leak_pa"] == pytest.approx(figures["ammeter_mpl_pa"], rel=0.2)
    assert figures["mni_leak_pa"] == pytest.approx(figures["ammeter_mni_pa"], rel=0.2)
