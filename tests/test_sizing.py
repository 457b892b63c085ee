"""Sizing equations, checks and prediction of the core"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from pacebias import core, kit, netlist, predict, sizing, spec, tables
from pacebias.sizes import Mos

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "build" / "sizing" / "bias_ref.json"
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_res_low", "ff_hot_res_high")
BOLTZMANN_OVER_Q = 8.617333e-5

pytestmark = pytest.mark.usefixtures("in_root")


@pytest.fixture(scope="module")
def design_spec():
    os.chdir(ROOT)
    return spec.read("design/bias_ref.toml")


# Specification file
def test_specification_names_the_locked_corners(design_spec):
    assert [corner.name for corner in design_spec.corners] == list(CORNERS)
    assert design_spec.nominal.name == "tt"
    assert (design_spec.iout_na, design_spec.outputs, design_spec.vdd_min, design_spec.vdd_max) == (200, 8, 2.6, 3.8)
    assert design_spec.corners[1].res == "high" and design_spec.corners[3].res == "low"


SPEC_ERRORS = [
    ("spec_garbled.toml", "line 11, column 16: Cannot overwrite a value"),
    ("spec_truncated.toml", "Unterminated string (at end of document)"),
    ("spec_no_iout.toml", "reference has no key 'iout_na'"),
    ("spec_unknown_key.toml", "unknown key 'ripple_mv'"),
    ("spec_corner_nokit.toml", "corner nokit is not in signoff/bias_ref.limits.toml"),
    ("spec_kit_nokit.toml", "kit 'nokit' is not known"),
    ("spec_outputs_zero.toml", "outputs = 0 must be at least 1"),
    ("spec_outputs_float.toml", "outputs must be an integer, not a float"),
    ("spec_vdd_reversed.toml", "vdd_min and vdd_max must rise"),
    ("spec_temp_over.toml", "within the tables' -40 to 125 C"),
    ("spec_no_typical.toml", "no typical corner"),
    ("spec_corner_twice.toml", "names a corner twice"),
    ("spec_iout_text.toml", "iout_na must be a finite number, not a string"),
    ("spec_limits_absent.toml", "absent.limits.toml: no such file"),
    ("spec_absent.toml", "spec_absent.toml: no such file"),
]


@pytest.mark.parametrize("name, message", SPEC_ERRORS)
def test_bad_specification_is_refused(name, message):
    print(f"reading {name}")
    with pytest.raises(spec.SpecError, match=re.escape(message)):
        spec.read(CASES / name)


def test_size_command_refuses_a_garbled_specification(tmp_path):
    result = subprocess.run([sys.executable, "-m", "pacebias", "size", str(CASES / "spec_garbled.toml"),
                             "--out", str(tmp_path / "out.json")], cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 2
    assert result.stderr.startswith("pacebias: ") and "Cannot overwrite a value" in result.stderr
    assert not (tmp_path / "out.json").exists()


# Corners by name (R6)
def test_corner_nokit_is_refused():
    with pytest.raises(kit.KitError, match="corner nokit is not in"):
        kit.corner("nokit")


def test_predict_bench_refuses_the_corner_nokit(tmp_path, core_netlist):
    environment = dict(os.environ, SIGNOFF_CORNER="nokit", SIGNOFF_VDD="3.2", SIGNOFF_TEMP="27",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(core_netlist),
                       SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "pacebias", "predict", "--bench", "--cell", "bias_core"],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    print(result.stdout + result.stderr)
    assert result.returncode == 2
    assert "corner nokit is not in signoff/bias_ref.limits.toml" in result.stderr
    assert "error_pct" not in result.stdout


def test_prediction_takes_the_resistor_setting_by_name(sized):
    _, design = sized
    high = sizing.predict(design, kit.corner("ss_cold"))
    low = sizing.predict(design, kit.corner("ss_cold_res_low"))
    print(f"IC at ss_cold {high['ic_na']:.2f} nA, at ss_cold_res_low {low['ic_na']:.2f} nA")
    assert (high["vdd"], high["temp"]) == (low["vdd"], low["temp"])
    assert (high["res"], low["res"]) == ("high", "low")
    assert 1.25 < low["ic_na"] / high["ic_na"] < 1.5


# Prediction against ngspice on the tool's netlist and on xschem's netlist of the schematic
@pytest.mark.parametrize("source", ["core_netlist", "schematic_netlist"])
@pytest.mark.parametrize("corner_name", CORNERS)
def test_prediction_matches_ngspice_on_the_netlist(request, source, corner_name, tmp_path):
    core_netlist = request.getfixturevalue(source)
    corner = kit.corner(corner_name)
    header = tmp_path / "header.spice"
    header.write_text(kit.header(corner))
    environment = dict(os.environ, SIGNOFF_CORNER=corner.name, SIGNOFF_PROCESS=corner.process,
                       SIGNOFF_VDD=str(corner.vdd), SIGNOFF_TEMP=str(corner.temp), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(core_netlist), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "pacebias", "predict", "--bench", "--cell", "bias_core"],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    errors = [float(value) for value in re.findall(r"^error_pct = (\S+)$", result.stdout, re.M)]
    assert len(errors) == 4
    assert all(abs(error) < 10 for error in errors)


def test_measure_refuses_missing_values():
    values = {"i(vmrb)": 3e-8, "i(vmrc)": 8e-8, "-i(vdd)": 5e-7}
    with pytest.raises(predict.PredictError, match=re.escape("did not print i(vmout)")):
        predict.measured(values, ["out"])


def test_measure_averages_the_outputs():
    values = {"i(vmrb)": 3e-8, "i(vmrc)": 8e-8, "-i(vdd)": 5e-7, "i(vmout1)": 1.9e-7, "i(vmout2)": 2.1e-7}
    assert predict.measured(values, ["out1", "out2"])["iout"] == pytest.approx(2e-7)


def test_bench_refuses_a_garbled_supply(tmp_path, core_netlist):
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.2V", SIGNOFF_TEMP="27",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(core_netlist))
    result = subprocess.run([sys.executable, "-m", "pacebias", "predict", "--bench", "--cell", "bias_core"],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    assert result.returncode == 2 and "SIGNOFF_VDD = 3.2V is not a number" in result.stderr


def test_operating_point_outside_the_rails_is_refused(tmp_path):
    body = "* node held past the rail\nv1 high 0 5\nr1 high 0 1k\n"
    with pytest.raises(predict.PredictError, match="no operating point within the rails.*high at 5 V"):
        predict.operating_point(tmp_path, body, ["i(v1)"], 3.2)


def test_operating_point_within_the_rails_takes_the_first_setting(tmp_path):
    body = "* divider\nv1 top 0 3.2\nr1 top middle 1k\nr2 middle 0 1k\n"
    values, setting = predict.operating_point(tmp_path, body, ["v(middle)"], 3.2)
    assert setting == "default" and values["v(middle)"] == pytest.approx(1.6)


def test_operating_point_refuses_a_garbled_deck(tmp_path):
    with pytest.raises(predict.PredictError, match="ngspice failed"):
        predict.operating_point(tmp_path, "* garbled\nv1 top 0\nr1 top\n", ["v(top)"], 3.2)


def test_operating_point_refuses_a_value_it_did_not_print(tmp_path):
    body = "* divider\nv1 top 0 3.2\nr1 top 0 1k\n"
    with pytest.raises(predict.PredictError, match=r"did not print v\(nowhere\)"):
        predict.operating_point(tmp_path, body, ["v(nowhere)"], 3.2)


def test_bench_refuses_a_netlist_without_the_cell(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other vdd vss out\n.ends other\n")
    with pytest.raises(predict.PredictError, match="holds no subcircuit bias_core"):
        predict.ports(netlist, "bias_core")


# Headroom at the slow, cold corners with both resistor settings (R1)
def _variant(design_spec, changes: dict, share: float, sized_devices=None):
    devices = dict(sized_devices) if sized_devices else core.base_devices()
    for name, (device, w, l, units) in changes.items():
        devices[name] = Mos(name, device, w, l, units, 1)
    return core.dimension(devices, share, design_spec)


def _headroom(design, corner_name):
    m, solution = core.solve_design(design, core.conditions_at(kit.corner(corner_name)))
    found = core.margins(m, solution)
    least = core.least_margin(found)
    print(f"{corner_name}: least margin {least.upper()} {found[least]['margin']:.4f} V")
    core.check_headroom(m, solution, corner_name)


def test_headroom_refused_at_ss_cold_res_low_for_a_sizing_that_fits_at_ss_cold(design_spec, sized):
    # A weak follower raises its gate above the load's cascode, and more so with low resistors, where IC is higher
    design = _variant(design_spec, {"mnf": ("nfet_g5v0d10v5", 0.42, 12.0, 1)}, sized[1].share)
    _headroom(design, "ss_cold")
    with pytest.raises(core.SizingError, match=r"^MLC2 at ss_cold_res_low .* has no saturation margin"):
        _headroom(design, "ss_cold_res_low")


def test_headroom_refused_at_ss_cold_for_a_sizing_that_fits_at_ss_cold_res_low(design_spec, sized):
    # A long cascode of the CTAT copy lowers the drain of MCO, and more so with high resistors
    design = _variant(design_spec, {"mcoc": ("pfet_g5v0d10v5", 2.0, 2.0, 2)}, sized[1].share, sized[1].devices)
    _headroom(design, "ss_cold_res_low")
    with pytest.raises(core.SizingError, match=r"^MCO at ss_cold .* has no saturation margin"):
        _headroom(design, "ss_cold")


MARGIN = {"vds": 0.3, "vdsat": 0.25, "vsb": 0.0, "outside": False}


@pytest.mark.parametrize("margin, refused", [(core.MARGIN_V - 1e-4, True), (core.MARGIN_V + 1e-4, False)])
def test_margin_just_past_the_limit(margin, refused):
    found = {"mn1": dict(MARGIN, margin=0.2), "mn2": dict(MARGIN, margin=margin)}
    if refused:
        with pytest.raises(core.SizingError, match="^MN2 at here has no saturation margin"):
            core.judge_margins(found, "here")
    else:
        core.judge_margins(found, "here")


def test_device_outside_the_tables_is_refused():
    found = {"mn1": dict(MARGIN, margin=0.2, outside=True)}
    with pytest.raises(core.SizingError, match="outside the tables"):
        core.judge_margins(found, "here")


@pytest.mark.parametrize("order", [("mpo", "mco"), ("mco", "mpo")])
def test_least_margin_in_both_orders(order):
    values = {"mpo": 0.12, "mco": 0.08}
    found = {name: dict(MARGIN, margin=values[name]) for name in order}
    assert core.least_margin(found) == "mco"


# Weak-inversion beta multiplier against the hand value
def test_weak_inversion_beta_multiplier_against_hand_value():
    devices = core.base_devices()
    devices["mn1"] = Mos("mn1", "nfet_g5v0d10v5", 4.0, 4.0, 8, 1)
    devices["mn2"] = Mos("mn2", "nfet_g5v0d10v5", 4.0, 4.0, 64, 1)
    m = core.Models(devices, "tt", 27)
    rb = 2.0e6
    nodes, currents = core.solve_ptat(m, rb, 3.2)
    ip = currents["ip"]

    # Read n from gm/ID and eta from the threshold's shift with VSB, at MN2's operating point
    slice_ = tables.load("nfet_g5v0d10v5", "tt", 27).slice(4.0, 4.0)
    vs = ip * rb
    vgs2 = nodes["ng"] - vs
    vds2 = nodes["d2"] - vs
    gm = slice_.value("id", vgs2 + 1e-3, vds2, vs) - slice_.value("id", vgs2 - 1e-3, vds2, vs)
    thermal = BOLTZMANN_OVER_Q * 300.15
    n = slice_.value("id", vgs2, vds2, vs) / (gm / 2e-3) / thermal
    eta = (slice_.value("vth", vgs2, vds2, 0.3) - slice_.value("vth", vgs2, vds2, 0.0)) / 0.3
    hand = n * thermal * math.log(8) / (rb * (1 + eta))
    print(f"IP {ip * 1e9:.2f} nA, hand {hand * 1e9:.2f} nA with n {n:.3f}, eta {eta:.3f}, "
          f"ratio {ip / hand:.3f}")
    assert 0.8 < ip / hand < 1.25


def test_rb_for_inverts_the_ptat_solution():
    m = core.Models(core.base_devices(), "tt", 27)
    rb = core.rb_for(m, 40e-9, 3.2)
    _, currents = core.solve_ptat(m, rb, 3.2)
    assert currents["ip"] == pytest.approx(40e-9, rel=1e-3)


def test_rc_for_inverts_the_ctat_solution():
    m = core.Models(core.base_devices(), "tt", 27)
    ptat, _ = core.solve_ptat(m, core.rb_for(m, 50e-9, 3.2), 3.2)
    emitter = core.Emitter(kit.emitter_curve("tt", None), 27.0)
    rc = core.rc_for(m, emitter, ptat, 80e-9, 3.2)
    _, currents = core.solve_ctat(m, emitter, ptat, 3.2, rc=rc)
    assert currents["ic"] == pytest.approx(80e-9, rel=1e-3)


# Documented resistor drift (R2)
def test_documented_drift_of_one_resistor_at_125_c(tmp_path):
    rs = kit.sheet_resistance("low")
    assert rs == 1700
    line = kit.resistor_line("ff", "low", 0.35)
    r25 = line.resistance(19.81)
    tc1 = -1.47e-3 - 5e-7 * rs
    hand = r25 * (1 + tc1 * 100 + 2.7e-6 * 100 ** 2)
    tool = r25 * kit.documented_factor(125, rs)
    print(f"R(25) {r25:.1f} ohm, hand R(125) {hand:.1f} ohm, tool {tool:.1f} ohm")
    assert tool == pytest.approx(hand, rel=1e-12)

    # Check with ngspice, which applies tc1 and tc2 to a plain resistor
    deck = tmp_path / "tc.sp"
    deck.write_text(f"* documented drift\n.model rdoc r tc1={tc1} tc2=2.7e-6 tnom=25\n"
                    f"v1 a 0 1\nr1 a 0 rdoc r={r25}\n.control\noption temp=125\nop\nprint 1/(-i(v1))\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    simulated = float(re.search(r"= (\S+)", done.stdout.split("1/(-i(v1))")[-1])[1])
    print(f"ngspice R(125) {simulated:.1f} ohm")
    assert simulated == pytest.approx(hand, rel=1e-6)


def test_documented_model_scales_both_resistors(sized):
    _, design = sized
    corner = kit.corner("ff_hot")
    _, kit_solution = core.solve_design(design, core.conditions_at(corner))
    _, documented = core.solve_design(design, core.conditions_at(corner, documented=True))
    factor = kit.documented_factor(125, 1700)
    assert documented.rb_ohm == pytest.approx(kit_solution.rb_ohm * factor)
    assert documented.rc_ohm == pytest.approx(kit_solution.rc_ohm * factor)
    assert documented.ip > kit_solution.ip * 1.2


def test_resistor_line_matches_the_kit_at_ptat_core():
    # The PTAT core's RB, eight segments of 13.35 um, is 786 kohm in its design note
    assert 8 * kit.resistor_line("tt", None, 0.35).resistance(13.35) == pytest.approx(786e3, rel=2e-3)


# Share of IP
def _curve(corner, ptat, ctat):
    temps = (-40.0, 125.0)
    return core.DriftCurve(corner, 3.2, False, temps, tuple(ptat), tuple(ctat), 1.0, 1.0)


# PTAT copy rising 30 % at 125 C; two CTAT slopes that give different windows
STEEP = _curve("steep", (0.78, 1.30), (1.10, 0.80))
SHALLOW = _curve("shallow", (0.78, 1.30), (1.05, 0.85))


@pytest.mark.parametrize("curves", [[STEEP, SHALLOW], [SHALLOW, STEEP]])
def test_share_chooser_centres_the_common_window_in_both_orders(curves):
    choice = core.choose_share(curves, 0.15)
    steep, shallow = choice.corner_windows["steep"], choice.corner_windows["shallow"]
    print(f"steep {steep}, shallow {shallow}, common {choice.window}, share {choice.share}")
    assert choice.window == (max(steep[0], shallow[0]), min(steep[1], shallow[1]))
    assert choice.share == pytest.approx(sum(choice.window) / 2, abs=1e-3)
    assert choice.worst <= 0.15


WIDE = _curve("wide", (0.70, 1.40), (1.20, 0.60))


@pytest.mark.parametrize("curves", [[STEEP, WIDE], [WIDE, STEEP]])
def test_share_chooser_without_common_window_gives_the_least_worst_drift(curves):
    choice = core.choose_share(curves, 0.03)
    print(f"windows {choice.corner_windows}, share {choice.share}, worst {choice.worst:.4f}")
    assert choice.window is None
    shares = [index / 1000 for index in range(1001)]
    best = min(max(abs(v) for curve in curves for v in curve.drift(s)) for s in shares)
    assert choice.worst == pytest.approx(best)


def test_share_chooser_refuses_no_curves():
    with pytest.raises(core.SizingError, match="no drift curves"):
        core.choose_share([], 0.15)


def test_drift_interpolation_is_exact_for_a_quadratic():
    temps = (-40.0, 27.0, 125.0)
    quadratic = [1 + 2e-3 * t + 3e-6 * t * t for t in temps]
    assert core.interpolate(temps, quadratic, 80.0) == pytest.approx(1 + 2e-3 * 80 + 3e-6 * 6400)


# Start-up, leakage and core current
START = {"threshold_v": 0.05, "operating_v": 0.7, "zero_state_ratio": 5.0, "operating_ratio": 1e5}


@pytest.mark.parametrize("ratio, refused", [(1.0, True), (1.0001, False)])
def test_zero_state_ratio_just_past_the_limit(ratio, refused):
    found = {"ptat": START, "ctat": dict(START, zero_state_ratio=ratio)}
    if refused:
        with pytest.raises(core.SizingError, match="CTAT start-up here leaves the zero state stable"):
            core.judge_startup(found, "here")
    else:
        core.judge_startup(found, "here")


@pytest.mark.parametrize("ratio, refused", [(core.SENSE_RATIO * 0.999, True), (core.SENSE_RATIO, False)])
def test_sense_ratio_just_past_the_limit(ratio, refused):
    found = {"ptat": dict(START, operating_ratio=ratio), "ctat": START}
    if refused:
        with pytest.raises(core.SizingError, match="PTAT start-up here does not let go"):
            core.judge_startup(found, "here")
    else:
        core.judge_startup(found, "here")


def test_weak_leaker_leaves_the_zero_state_stable(sized):
    _, design = sized
    devices = dict(design.devices, mpl=Mos("mpl", "pfet_g5v0d10v5", 0.42, 20.0, 1, 1))
    m, solution = core.solve_design(core.Design(devices, design.resistors, design.share),
                                    core.conditions_at(kit.corner("tt")))
    with pytest.raises(core.SizingError, match="PTAT start-up at tt .* leaves the zero state stable"):
        core.check_startup(m, solution, "tt")


@pytest.mark.parametrize("leak, refused", [(2.0001e-9, True), (1.9999e-9, False)])
def test_leakage_just_past_the_limit(leak, refused):
    if refused:
        with pytest.raises(core.SizingError, match="the injectors leak"):
            sizing.check_leakage(leak, 200e-9, "ff_hot and 3.8 V")
    else:
        sizing.check_leakage(leak, 200e-9, "ff_hot and 3.8 V")


@pytest.mark.parametrize("order", [("kit_na", "documented_na"), ("documented_na", "kit_na")])
def test_core_current_just_past_the_limit_in_both_orders(order):
    values = {"kit_na": 650.0, "documented_na": 700.1}
    icore = {"tt": {key: values[key] for key in order}, "ff_hot": {"kit_na": 900.0, "documented_na": 999.9}}
    with pytest.raises(core.SizingError, match=r"core current at tt and 3.8 V is 700.1 nA \(documented"):
        sizing.check_icore(icore, {"tt": 700.0, "ff_hot": 1000.0}, 3.8)
    icore["tt"]["documented_na"] = 699.9
    sizing.check_icore(icore, {"tt": 700.0, "ff_hot": 1000.0}, 3.8)


# Choices of the cascode bias and the sense devices
@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_best_candidate_in_both_orders(order):
    scored = [(0.081, "four and three"), (0.074, "three and three"), (-math.inf, "outside the tables")]
    assert sizing.best_candidate([scored[index] for index in order]) == (0.081, "four and three")


def test_best_candidate_refuses_no_candidates():
    with pytest.raises(core.SizingError, match="no candidates"):
        sizing.best_candidate([])


def test_sizing_holds_the_chosen_bias_and_sense(sized):
    data, design = sized
    devices = design.devices
    print(f"stacks nc {devices['mnb'].stack}, pc {devices['mpb'].stack}; sense L {devices['mns'].l} um")
    assert devices["mnb"].stack == devices["mn3"].stack
    assert devices["mnb"].stack in sizing.BIAS_STACKS and devices["mpb"].stack in sizing.BIAS_STACKS
    assert devices["mns"].l in sizing.SENSE_LENGTHS
    assert devices["mpe"].units in sizing.EMITTER_UNITS


# Sizing file
def test_sizing_holds_every_device_and_the_operating_point(sized):
    data, design = sized
    assert set(design.devices) == set(core.base_devices())
    assert set(design.resistors) == {"rb", "rc"}
    nominal = data["predictions"]["tt"]
    print(f"share {data['share']}, output at tt {nominal['iout_na']} nA, worst drift {data['worst_drift_pct']} %")
    assert nominal["iout_na"] == pytest.approx(200, rel=0.01)
    assert set(data["predictions"]) == set(CORNERS)
    assert data["icore_vdd_max_na"]["tt"]["kit_na"] < 700


@pytest.mark.parametrize("text, message", [
    ("{", "not a readable sizing file"),
    ('{"format": 2, "mos": {}, "res": {}, "bjt": {}}', "lacks or garbles 'share'"),
    ('{"format": 2, "mos": {}, "res": {}, "share": 0.2}', "lacks or garbles 'bjt'"),
    ('{"format": 9, "mos": {}, "res": {}, "share": 0.2}', "format 9"),
])
def test_garbled_sizing_file_is_refused(tmp_path, text, message):
    path = tmp_path / "bias_ref.json"
    path.write_text(text)
    with pytest.raises(sizing.SizingFileError, match=message):
        sizing.read(path)


def test_absent_sizing_file_names_the_command(tmp_path):
    with pytest.raises(sizing.SizingFileError, match="run pacebias size first"):
        sizing.read(tmp_path / "absent.json")


# Fast table slices
@pytest.mark.parametrize("device, l, w", [("nfet_g5v0d10v5", 4.0, 4.0), ("pfet_g5v0d10v5", 8.0, 2.0)])
def test_slice_agrees_with_table_lookup(device, l, w):
    table = tables.load(device, "tt", 27)
    part = table.slice(l, w)
    for vgs, vds, vsb in ((0.412, 0.733, 0.0), (0.9, 2.2, 0.35), (1.6, 0.07, 1.15), (0.0, 3.8, 0.0)):
        for quantity in ("id", "vdsat", "vth"):
            assert part.value(quantity, vgs, vds, vsb) == pytest.approx(
                table.lookup(quantity, l, w, vgs, vds, vsb), rel=1e-9)
        current = table.lookup("id", l, w, vgs, vds, vsb)
        if vgs > 0:
            assert part.vgs_at(current, vds, vsb) == pytest.approx(vgs, abs=1e-9)


def test_slice_refuses_a_current_past_the_table():
    part = tables.load("nfet_g5v0d10v5", "tt", 27).slice(4.0, 4.0)
    with pytest.raises(tables.TableError, match="lies above the current at the table's highest VGS"):
        part.vgs_at(1.0, 1.0, 0.0)
    with pytest.raises(tables.TableError, match="VDS = 3.81 V is above"):
        part.value("id", 0.8, 3.81, 0.0)


# Drift against ngspice on the tool's netlist
def _output_over_temperature(folder: Path, netlist: Path, corner, vdd, temps) -> list[float]:
    outputs = []
    for temp in temps:
        body = "\n".join([f"* output at {temp:g} C", kit.header(corner, vdd=vdd, temp=temp), f".include {netlist}",
                          f"vdd vdd 0 {vdd:g}", f"vrail rail 0 {vdd:g}", "xdut vdd 0 out bias_core", "vmout lout out 0",
                          "xload lout lout rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1"]) + "\n"
        values, setting = predict.operating_point(folder / f"t{temp:g}", body, ["i(vmout)"], vdd, "drift")
        print(f"{temp:6.1f} C: operating point with the {setting} setting")
        outputs.append(values["i(vmout)"])
    return outputs


def test_kit_drift_matches_ngspice_at_tt(sized, design_spec, core_netlist, tmp_path):
    data, design = sized
    corner = kit.corner("tt")
    temps = list(core.drift_temps(design_spec)) + [27.0]
    values = _output_over_temperature(tmp_path, core_netlist, corner, design_spec.vdd_min, temps)
    simulated = [100 * (value / values[-1] - 1) for value in values[:-1]]
    curve = next(c for c in core.drift_curves(design, design_spec)
                 if c.corner == "tt" and c.vdd == design_spec.vdd_min and not c.documented)
    tool = [100 * value for value in curve.drift(design.share)]
    for temp, expected, got in zip(temps, tool, simulated):
        print(f"{temp:6.1f} C: tool {expected:+6.2f} %, ngspice {got:+6.2f} %")
    assert all(abs(expected - got) < 1.0 for expected, got in zip(tool, simulated))


def test_documented_drift_matches_ngspice_at_125_c(sized, design_spec, core_netlist, tmp_path):
    data, design = sized
    corner = kit.corner("tt")
    rs = kit.sheet_resistance(None)
    line = kit.resistor_line("tt", None, core.RESISTOR_WIDTH)
    outputs = []
    for temp in (27.0, 125.0):
        # Rewrite every segment of RB and RC to its documented resistance at this temperature
        factor = kit.documented_factor(temp, rs)
        text = core_netlist.read_text()
        for name in ("rb", "rc"):
            length = design.resistors[name].l
            rewritten = line.length(line.resistance(length) * factor)
            text = re.sub(rf"^(x{name}\d+ .* l=){length:g}$", rf"\g<1>{rewritten:.6f}", text, flags=re.M)
        netlist = tmp_path / f"bias_core_{temp:g}.spice"
        netlist.write_text(text)
        assert text.count(f"l={rewritten:.6f}") == design.resistors["rc"].segments
        outputs += _output_over_temperature(tmp_path, netlist, corner, design_spec.vdd_min, [temp])
    simulated = 100 * (outputs[1] / outputs[0] - 1)
    curve = next(c for c in core.drift_curves(design, design_spec)
                 if c.corner == "tt" and c.vdd == design_spec.vdd_min and c.documented)
    tool = 100 * curve.drift(design.share)[-1]
    print(f"documented drift at 125 C: tool {tool:+.2f} %, ngspice {simulated:+.2f} %")
    assert abs(tool - simulated) < 1.0


# Commands
def test_predict_prints_the_four_currents():
    result = subprocess.run([sys.executable, "-m", "pacebias", "predict", "--corner", "ff_hot"], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0] == "prediction at ff_hot: ff, 125 C, 3.8 V, res low"
    assert [line.split()[0] for line in lines[1:]] == ["IP", "IC", "output", "core"]
    assert all(line.endswith(" nA") for line in lines[1:])


def test_predict_refuses_a_temperature_without_tables():
    result = subprocess.run([sys.executable, "-m", "pacebias", "predict", "--corner", "tt", "--temp", "85"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and "no table nfet_g5v0d10v5_tt_85" in result.stderr


def test_netlist_of_the_sizing_holds_every_device(sized, tmp_path):
    data, design = sized
    out = tmp_path / "bias_core.spice"
    result = subprocess.run([sys.executable, "-m", "pacebias", "netlist", str(SIZING), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert ".subckt bias_core vdd vss out" in text
    for name, mos in design.devices.items():
        count = len(re.findall(rf"^x{name}\d* ", text, re.M))
        assert count == (mos.stack if mos.stack > 1 else 1), name
    for name, resistor in design.resistors.items():
        lengths = re.findall(rf"^x{name}\d+ \S+ \S+ vss \S+ l=(\S+)$", text, re.M)
        assert lengths == [f"{resistor.l:g}"] * resistor.segments


def test_bench_reads_a_wrapped_port_list(tmp_path):
    netlist = tmp_path / "wrapped.spice"
    netlist.write_text(".subckt bias_ref vdd vss out1 out2\n+ out3 out4\nm1 a b c d nmos\n.ends bias_ref\n")
    assert predict.ports(netlist, "bias_ref") == ["vdd", "vss", "out1", "out2", "out3", "out4"]


def test_limit_of_an_absent_row_is_refused():
    with pytest.raises(kit.KitError, match="row nokit has no max"):
        kit.limit("nokit", "max")
    with pytest.raises(kit.KitError, match="spec_absent.toml: no such file"):
        kit.limit("icore", "max", CASES / "spec_absent.toml")
    with pytest.raises(kit.KitError, match=r"spec_garbled.toml: line 11, column 16"):
        kit.limit("icore", "max", CASES / "spec_garbled.toml")


@pytest.mark.parametrize("order", [("ss_cold", "tt", "ff_hot_res_high"), ("ff_hot_res_high", "tt", "ss_cold")])
def test_closing_corners_in_both_orders(order):
    windows = {"ss_cold": (0.162, 0.177), "tt": (0.166, 0.218), "ff_hot_res_high": (0.190, 0.201)}
    ordered = {name: windows[name] for name in order}
    assert sizing.closing_corners(ordered) == (("ss_cold", 0.177), ("ff_hot_res_high", 0.190))


def test_closing_corners_leaves_a_corner_without_window_to_its_own_line():
    assert sizing.closing_corners({"tt": (0.1, 0.2), "ss_cold": None}) is None


# Stacks and node voltages against ngspice
def test_stack_current_against_ngspice(tmp_path):
    corner = kit.corner("tt")
    lines = [kit.header(corner), "vrail rail 0 3.2"]
    biases = {"n": 1.05, "p": 1.3}
    for kind, device in (("n", "nfet_g5v0d10v5"), ("p", "pfet_g5v0d10v5")):
        for count in (2, 3, 4):
            top = f"{kind}{count}"
            # Hold each diode-connected stack at its bias from its source rail
            lines.append(f"vm{top} {top} {'0' if kind == 'n' else 'rail'} "
                         f"{biases[kind] if kind == 'n' else -biases[kind]:g}")
            for index in range(count):
                upper = top if index == 0 else f"{top}_{index}"
                lower = ("0" if kind == "n" else "rail") if index == count - 1 else f"{top}_{index + 1}"
                body = "0" if kind == "n" else "rail"
                lines.append(f"x{top}{index} {upper} {top} {lower} {body} sky130_fd_pr__{device} w=0.42 l=20")
    names = [f"{kind}{count}" for kind in "np" for count in (2, 3, 4)]
    lines += [".control", "op"] + [f"print abs(i(vm{name}))" for name in names] + [".endc", ".end"]
    (tmp_path / "stack.sp").write_text("* stacks of 20 um devices as diodes\n" + "\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "stack.sp"], cwd=tmp_path, capture_output=True, text=True)
    simulated = [float(value) for value in re.findall(r"^abs\(i\(vm\w+\)\) = (\S+)$", done.stdout, re.M)]
    assert len(simulated) == len(names), done.stdout[-2000:]

    devices = {name: Mos(name, "nfet_g5v0d10v5" if name[0] == "n" else "pfet_g5v0d10v5", 0.42, 20.0, 1,
                         int(name[1])) for name in names}
    m = core.Models(devices, "tt", 27)
    for name, got in zip(names, simulated):
        bias = biases[name[0]]
        expected = m.devices[name].current(bias, bias)
        print(f"stack {name}: tool {expected * 1e9:.3f} nA, ngspice {got * 1e9:.3f} nA, "
              f"{100 * (expected / got - 1):+.2f} %")
        assert abs(expected / got - 1) < 0.06


@pytest.mark.parametrize("corner_name", ["ss_cold_res_low", "ff_hot"])
def test_node_voltages_match_ngspice(sized, core_netlist, corner_name, tmp_path):
    data, design = sized
    corner = kit.corner(corner_name)
    nodes = sizing.predict(design, corner)["nodes"]
    body = "\n".join(["* node voltages of the core", kit.header(corner), f".include {core_netlist}",
                      f"vdd vdd 0 {corner.vdd:g}", f"vrail rail 0 {corner.vdd:g}", "xdut vdd 0 out bias_core",
                      "vmout lout out 0", "xload lout lout rail rail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1"]) + "\n"
    prints = [f"v({'out' if name == 'out' else 'xdut.' + name})" for name in nodes]
    values, _ = predict.operating_point(tmp_path, body, prints, corner.vdd, "nodes")
    simulated = {name: values[probe] for name, probe in zip(nodes, prints)}
    worst = max(nodes, key=lambda name: abs(nodes[name] - simulated[name]))
    for name in nodes:
        print(f"{name:4} tool {nodes[name]:.4f} V, ngspice {simulated[name]:.4f} V")
    print(f"largest difference {1000 * (nodes[worst] - simulated[worst]):+.1f} mV at {worst}")
    assert abs(nodes[worst] - simulated[worst]) < 0.02
