"""CTAT branch of the core"""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from pacebias import core, cores, kit, loop, netlist, predict, sizing

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing" / "bias_ref.json"
BENCHES = ROOT / "benches"
BOLTZMANN_OVER_Q = 8.617333e-5
WORKERS = cores()

pytestmark = pytest.mark.usefixtures("in_root")


# VEB of the PNP

def _direct_veb(folder: Path, current: float, temp: float) -> float:
    combined = kit.kit_folder("sky130") / "libs.tech/combined"
    deck = "\n".join([
        "* direct VEB",
        ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_tt.spice",
        f".include {combined}/continuous/parameters_res_nom.spice",
        f".include {combined}/continuous/models_global.spice",
        f".include {combined}/continuous/models_bjt.spice",
        f"ie 0 e {current:.6e}",
        f"xq 0 0 e sky130_fd_pr__{kit.PNP_DEVICES[0]}",
        f".control\noption temp={temp:g}\nop\nprint v(e)\n.endc\n.end\n",
    ])
    (folder / "direct.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, capture_output=True, text=True)
    match = re.search(r"^v\(e\) = (\S+)$", done.stdout, re.M)
    assert match, done.stdout + done.stderr
    return float(match[1])


def test_interpolated_veb_matches_a_direct_run(tmp_path):
    curve = kit.emitter_curve("tt", None)
    current, temp = 47e-9, 27.0
    direct = _direct_veb(tmp_path, current, temp)
    interpolated = curve.voltage(current, temp)
    print(f"VEB at {current * 1e9:g} nA and {temp:g} C: {interpolated:.5f} V interpolated, {direct:.5f} V direct")
    assert abs(interpolated - direct) < 1e-3


def test_veb_slope_matches_n_ut():
    curve = kit.emitter_curve("tt", None)
    # Hand value: the emission coefficient nf of the kit's model card times kT/q
    hand = 1.028 * BOLTZMANN_OVER_Q * (27.0 + 273.15)
    slope = curve.slope(50e-9, 27.0)
    print(f"dVEB/d(ln IE) at 50 nA and 27 C: {1e3 * slope:.3f} mV, n UT {1e3 * hand:.3f} mV")
    assert slope == pytest.approx(hand, rel=0.03)


def test_pnp_model_is_the_same_at_tt_ss_and_ff():
    spread = kit.process_spread()
    print(f"largest VEB difference over tt, ss and ff: {1e3 * spread:.3f} mV")
    assert spread <= sizing.PNP_SAME_V


def test_pnp_saturation_current_follows_the_resistor_setting():
    low, high = kit.emitter_curve("tt", "low"), kit.emitter_curve("tt", "high")
    difference = high.voltage(50e-9, 27.0) - low.voltage(50e-9, 27.0)
    print(f"VEB with high resistors over low at 50 nA: {1e3 * difference:+.2f} mV")
    assert difference > 2e-3


@pytest.mark.parametrize("current", [0.99e-9, 1.01e-6])
def test_veb_outside_the_measured_currents_is_refused(current):
    with pytest.raises(kit.KitError, match="outside the measured"):
        kit.emitter_curve("tt", None).voltage(current, 27.0)


def test_veb_at_an_unmeasured_temperature_is_refused():
    with pytest.raises(kit.KitError, match="not at 85 C"):
        kit.emitter_curve("tt", None).voltage(1e-7, 85.0)


def test_unknown_pnp_is_refused():
    with pytest.raises(kit.KitError, match="not a PNP of the kit"):
        kit.emitter_curve("tt", None, "pnp_nokit")


def test_garbled_pnp_measurement_is_refused(monkeypatch):
    garbled = subprocess.CompletedProcess(["ngspice"], 0, "v(e0) = 6.1e-01\nv(e1) = nan\n", "")
    monkeypatch.setattr(kit, "_ngspice", lambda name, lines: garbled)
    monkeypatch.setattr(kit, "_EMITTERS", {})
    with pytest.raises(kit.KitError, match="PNP measurement at tt, res nominal failed"):
        kit.emitter_curve("tt", None)


def _flat_curve(process, offsets):
    currents = kit.emitter_currents()
    veb = {temp: tuple(0.6 + offsets.get((temp, index), 0.0) for index in range(len(currents)))
           for temp in kit.PNP_TEMPS}
    return kit.EmitterCurve(kit.PNP_DEVICES[0], process, None, currents, veb)


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_process_spread_takes_the_largest_difference_in_both_orders(monkeypatch, order):
    curves = {"tt": _flat_curve("tt", {}), "ss": _flat_curve("ss", {(125.0, 3): 0.002}),
              "ff": _flat_curve("ff", {(-40.0, 7): -0.001})}
    monkeypatch.setattr(kit, "emitter_curve", lambda process, res, device: curves[process])
    assert kit.process_spread(order) == pytest.approx(0.002)


def test_pnp_of_an_absent_kit_is_refused():
    with pytest.raises(kit.KitError, match="kit nokit is not known"):
        kit.emitter_curve("tt", None, kit.PNP_DEVICES[0], kit="nokit")


# Branch checks

def _branch(spare=0.5, error=0.0):
    return {"veb_v": 0.79, "follower_vgs_v": 1.0, "output_stage_v": 0.1, "spare_v": spare, "error_pct": error}


@pytest.mark.parametrize("spare, refused", [(core.BRANCH_SPARE_V - 1e-4, True), (core.BRANCH_SPARE_V, False)])
def test_branch_spare_just_past_the_limit(spare, refused):
    if refused:
        with pytest.raises(core.SizingError, match="spare"):
            core.judge_branch(_branch(spare=spare), "at test")
    else:
        core.judge_branch(_branch(spare=spare), "at test")


@pytest.mark.parametrize("error, refused", [(1.0001, True), (-1.0001, True), (0.9999, False), (-0.9999, False)])
def test_amplifier_error_just_past_the_limit(error, refused):
    if refused:
        with pytest.raises(core.SizingError, match="amplifier's error"):
            core.judge_branch(_branch(error=error), "at test")
    else:
        core.judge_branch(_branch(error=error), "at test")


def test_sizing_holds_the_branch_at_every_corner(sized):
    data, _ = sized
    for name, entry in data["ctat_branch"].items():
        print(f"{name}: spare {entry['spare_v']:.3f} V, amplifier error {entry['error_pct']:+.4f} %")
        assert entry["spare_v"] >= core.BRANCH_SPARE_V
        assert abs(entry["error_pct"]) < 100 * core.AMPLIFIER_ERROR


def test_amplifier_without_sink_margin_is_refused(sized):
    _, design = sized
    devices = dict(design.devices, mf1=replace(design.devices["mf1"], w=0.42, l=20.0),
                   mf2=replace(design.devices["mf2"], w=0.42, l=20.0))
    weak = core.Design(devices, design.resistors, design.share, design.bipolars)
    with pytest.raises(core.SizingError, match="amplifier"):
        core.solve_design(weak, core.conditions_at(kit.corner("tt")))


# Share with the PNP's saturation current

def _curve(corner, ptat, ctat):
    return core.DriftCurve(corner, 3.2, False, (-40.0, 125.0), tuple(ptat), tuple(ctat), 1.0, 1.0)


NOMINAL = [_curve("a", (0.78, 1.30), (1.10, 0.80)), _curve("b", (0.78, 1.30), (1.05, 0.85))]
SATURATION_HIGH = [_curve("a", (0.78, 1.30), (1.25, 0.70))]
SATURATION_LOW = [_curve("a", (0.78, 1.30), (1.02, 0.90))]


@pytest.mark.parametrize("variants", [[SATURATION_HIGH, SATURATION_LOW], [SATURATION_LOW, SATURATION_HIGH]])
def test_share_chooser_takes_the_least_worst_drift_over_the_saturation_currents(variants):
    choice = core.choose_share(NOMINAL, 0.15, variants=variants)
    every = NOMINAL + SATURATION_HIGH + SATURATION_LOW
    inside = [index / 1000 for index in range(1001) if choice.window[0] <= index / 1000 <= choice.window[1]]
    best = min(inside, key=lambda s: (max(abs(v) for c in every for v in c.drift(s)), s))
    print(f"window {choice.window}, share {choice.share}, nominal worst {choice.worst:.4f}, "
          f"over the saturation currents {choice.spread_worst:.4f}")
    assert choice.share == pytest.approx(best)
    assert choice.spread_worst == pytest.approx(max(abs(v) for c in every for v in c.drift(best)))
    assert choice.spread_worst > choice.worst


def test_share_chooser_keeps_the_share_inside_the_nominal_window():
    far = [_curve("a", (0.78, 1.30), (1.30, 0.60))]
    choice = core.choose_share(NOMINAL, 0.15, variants=[far])
    assert choice.window[0] <= choice.share <= choice.window[1]


def test_sizing_reports_the_worst_drift_over_the_saturation_currents(sized):
    data, _ = sized
    print(f"share {data['share']}, window {data['share_window']}, worst {data['worst_drift_pct']} %, "
          f"over the saturation currents {data['worst_drift_pnp_pct']} %")
    assert data["share_window"] is not None
    assert data["share_window"][0] <= data["share"] <= data["share_window"][1]
    assert data["worst_drift_pnp_pct"] >= data["worst_drift_pct"]


# Core current

@pytest.mark.parametrize("order", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
def test_binding_core_current_in_both_orders(order):
    values = {"ss_cold": {"kit_na": 400.0, "documented_na": 380.0},
              "ff_hot": {"kit_na": 700.0, "documented_na": 830.0}}
    icore = {name: values[name] for name in order}
    assert sizing.binding_icore(icore, {"ss_cold": 1000, "ff_hot": 1000}) == ("ff_hot", "documented", 830.0)


def test_binding_core_current_weighs_a_tighter_bound():
    icore = {"tt": {"kit_na": 600.0}, "ff_hot": {"kit_na": 800.0}}
    assert sizing.binding_icore(icore, {"tt": 700, "ff_hot": 1000})[0] == "tt"


def test_binding_core_current_refuses_no_values():
    with pytest.raises(core.SizingError, match="no core currents"):
        sizing.binding_icore({}, {})


def test_sizing_holds_the_core_current_at_every_corner(sized):
    data, _ = sized
    for name, entry in data["icore_vdd_max_na"].items():
        print(f"{name}: {entry['kit_na']:.1f} nA with the kit's resistor, {entry['documented_na']:.1f} nA documented")
        assert max(entry.values()) <= kit.limit("icore", "max")


# Netlist

def test_netlist_writes_the_pnp(sized):
    data, design = sized
    text = netlist.render(sizing.to_sizes(data, design, str(SIZING)))
    assert re.search(rf"^xq1 vss vss e sky130_fd_pr__{kit.PNP_DEVICES[0]} m=1$", text, re.M)


def test_netlist_refuses_a_sizing_without_the_pnp(sized):
    data, design = sized
    sizes = replace(sizing.to_sizes(data, design, str(SIZING)), bipolars={})
    with pytest.raises(netlist.NetlistError, match="bjt.q1"):
        netlist.render(sizes)


# Loop bench

LOOP_POINTS = [(corner, vdd) for corner in ("tt", "ss_cold", "ff_hot_res_high") for vdd in (2.6, 3.8)]


@pytest.fixture(scope="module")
def loop_runs(core_netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")

    def run(point):
        corner, vdd = point
        print(f"running the loop bench at {corner} and {vdd} V")
        return loop.run(core_netlist, "bias_core", SIZING, corner, vdd, folder / f"{corner}_{vdd:g}")

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(LOOP_POINTS, pool.map(run, LOOP_POINTS)))


def test_loop_phase_margin_at_six_points(loop_runs):
    for (corner, vdd), found in loop_runs.items():
        print(f"{corner} at {vdd} V: phase margin {found['pm_deg']:.1f} degrees at {found['ugf_khz']:.0f} kHz, "
              f"DC loop gain {found['gain_dc']:.0f}")
    assert all(found["pm_deg"] >= 45 for found in loop_runs.values())


def _hand_loop_gain(design, corner, vdd):
    """DC loop gain from the tables: gm of the pair times the cascoded output resistance times the follower's gain."""
    m, solution = core.solve_design(design, core.conditions_at(corner, vdd=vdd))
    nodes = solution.nodes

    def small(name, drain, gate, source, body, sign=1):
        device = m.devices[name]
        vgs, vds, vsb = sign * (gate - source), sign * (drain - source), sign * (source - body)
        return {quantity: device.scale * device.data.value(quantity, vgs, vds, vsb) for quantity in ("gm", "gds", "gmb")}

    pair = small("ma2", nodes["f2"], nodes["rc"], nodes["t"], nodes["t"], -1)
    pair_diode_side = small("ma1", nodes["f1"], nodes["e"], nodes["t"], nodes["t"], -1)
    load = small("ml2", nodes["ld2"], nodes["o1"], vdd, vdd, -1)
    load_cascode = small("mlc2", nodes["fg"], nodes["pc"], nodes["ld2"], vdd, -1)
    sink = small("mf2", nodes["f2"], nodes["ng"], 0.0, 0.0)
    sink_cascode = small("mfc2", nodes["fg"], nodes["nc"], nodes["f2"], 0.0)
    follower = small("mnf", nodes["cp"], nodes["fg"], nodes["rc"], 0.0)

    # Cascoded resistances up and down from the follower's gate
    up = (load_cascode["gm"] + load_cascode["gmb"]) / (load_cascode["gds"] * load["gds"])
    below = sink["gds"] + pair["gds"]
    down = (sink_cascode["gm"] + sink_cascode["gmb"]) / (sink_cascode["gds"] * below)
    output = 1 / (1 / up + 1 / down)

    # Both halves of the pair reach the output, one through the mirror, at the mean of their gm
    transconductance = 0.5 * (pair["gm"] + pair_diode_side["gm"])
    rc = solution.rc_ohm
    gain = follower["gm"] / (follower["gm"] + follower["gmb"] + follower["gds"] + 1 / rc)
    return transconductance * output * gain


def test_dc_loop_gain_at_tt_matches_the_hand_value(sized, loop_runs):
    _, design = sized
    corner = kit.corner("tt")
    for vdd in (2.6, 3.8):
        hand = _hand_loop_gain(design, corner, vdd)
        simulated = loop_runs[("tt", vdd)]["gain_dc"]
        print(f"DC loop gain at tt and {vdd} V: {simulated:.0f} in ngspice, {hand:.0f} as the hand value from the tables")
    assert loop_runs[("tt", 2.6)]["gain_dc"] == pytest.approx(_hand_loop_gain(design, corner, 2.6), rel=0.2)


def test_loop_copy_refuses_a_netlist_without_the_follower(core_netlist):
    text = core_netlist.read_text().replace("xmnf cp fg rc", "xmnf cp fgx rc")
    with pytest.raises(loop.LoopError, match="no nfet_g5v0d10v5 with its gate on fg"):
        loop.broken_copy(text, "bias_core")


def test_loop_copy_refuses_an_absent_cell(core_netlist):
    with pytest.raises(loop.LoopError, match="no subcircuit nokit_cell"):
        loop.broken_copy(core_netlist.read_text(), "nokit_cell")


def test_loop_copy_moves_only_the_follower_gate(core_netlist):
    text, ports = loop.broken_copy(core_netlist.read_text(), "bias_core")
    assert ports == ["vdd", "vss", "out"]
    assert re.search(r"^xmnf cp fgb rc vss ", text, re.M)
    assert re.search(r"^xmfc2 fg nc f2 vss ", text, re.M)
    assert f".subckt {loop.DUT} vdd vss out fg fgb" in text


def test_loop_copy_finds_a_renumbered_follower(core_netlist):
    text = core_netlist.read_text().replace("xmnf cp fg rc", "X17 cp fg rc")
    broken, _ = loop.broken_copy(text, "bias_core")
    assert re.search(r"^X17 cp fgb rc vss ", broken, re.M)


def test_loop_copy_finds_the_follower_of_a_flattened_cell(core_netlist):
    # An extraction of the whole reference names the gate xctat_fg and may write the source first
    text = core_netlist.read_text().replace("xmnf cp fg rc", "X17 rc xctat_fg cp")
    text = re.sub(r"\bfg\b", "xctat_fg", text)
    broken, _ = loop.broken_copy(text, "bias_core")
    assert re.search(r"^X17 rc fgb cp vss ", broken, re.M)
    assert re.search(r"^xmfc2 xctat_fg nc f2 vss ", broken, re.M)
    assert f".subckt {loop.DUT} vdd vss out xctat_fg fgb" in broken


def test_loop_copy_refuses_two_follower_gates(core_netlist):
    text = core_netlist.read_text().replace("xmnf cp fg rc", "X17 cp xctat_fg rc", 1)
    text = text.replace("xmnf1 cp fg rc", "X18 cp xsum_fg rc", 1) if "xmnf1 cp fg rc" in text else text + \
        "\n.subckt spare a b\nX19 cp xsum_fg rc vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1\n.ends spare\n"
    with pytest.raises(loop.LoopError, match="not one net"):
        loop.broken_copy(text, "bias_core")


def test_local_names_take_the_net_of_a_flattened_cell():
    text = "X1 xptat_a1 pg vdd vdd model w=2 l=8\nX2 ng ng vss vss model w=4 l=4\nX3 xmirror_mo1_1 sum vss vss model\n"
    names = loop.local_names(text)
    assert names["a1"] == "xptat_a1"
    assert names["ng"] == "ng"
    assert "1" not in names or names["1"] == "xmirror_mo1_1"


def test_loop_run_refuses_a_missing_figure():
    values = {"v(xdut.e)": 0.66, "v(xdut.rc)": 0.66, "i(vmout)": 2e-7}
    with pytest.raises(loop.LoopError, match="did not print gain_dc"):
        loop.judge({"pm_deg": 80.0, "ugf_khz": 300.0}, values, ["out"], {"iout_na": 200.0}, "default")


def test_loop_run_refuses_a_garbled_figure():
    values = {"v(xdut.e)": 0.66, "v(xdut.rc)": 0.66, "i(vmout)": 2e-7}
    with pytest.raises(loop.LoopError, match="not numbers"):
        loop.judge({"pm_deg": float("nan"), "ugf_khz": 300.0, "gain_dc": 8000.0}, values, ["out"],
                   {"iout_na": 200.0}, "default")


@pytest.mark.parametrize("gap, refused", [(0.0101, True), (-0.0101, True), (0.0099, False)])
def test_loop_run_refuses_an_open_loop_just_past_the_limit(gap, refused):
    values = {"v(xdut.e)": 0.66, "v(xdut.rc)": 0.66 + gap, "i(vmout)": 2e-7}
    figures = {"pm_deg": 80.0, "ugf_khz": 300.0, "gain_dc": 8000.0}
    if refused:
        with pytest.raises(loop.LoopError, match="not closed"):
            loop.judge(figures, values, ["out"], {"iout_na": 200.0}, "default")
    else:
        loop.judge(figures, values, ["out"], {"iout_na": 200.0}, "default")


@pytest.mark.parametrize("order", [("out1", "out2"), ("out2", "out1")])
def test_loop_run_voids_the_least_output_under_half_in_both_orders(order):
    currents = {"out1": 2e-7, "out2": 0.99e-7}
    values = {"v(xdut.e)": 0.66, "v(xdut.rc)": 0.66, **{f"i(vm{port})": currents[port] for port in order}}
    figures = {"pm_deg": 80.0, "ugf_khz": 300.0, "gain_dc": 8000.0}
    with pytest.raises(loop.LoopError, match="99 nA at the operating point"):
        loop.judge(figures, values, list(order), {"iout_na": 200.0}, "default")


def test_loop_bench_outside_signoff_is_refused(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(loop.LoopError, match="SIGNOFF_CORNER"):
        loop.bench(SIZING, "bias_core")


# Start-up of the whole core

STARTUP_CORNERS = ("tt", "ss_cold", "ff_hot")
STARTUP_LIMIT_US = 50.0
WHOLE_US = 100.0
FIGURES = ("iout_na", "t90_us", "release_us", "iout_held_pa")


def _run_startup(folder: Path, bench: str, cell: Path, corner_name: str, vdd: float, design, ramp_us=None):
    """Run a start-up bench with the rail guard of the prediction; give its figures and the operating point."""
    corner = kit.corner(corner_name)
    predicted = sizing.predict(design, corner, vdd)
    params = f".param ramp_us={ramp_us}\n" if ramp_us is not None else ""
    nodes = "".join(f".nodeset v(xdut.{name})={value:.4f}\n" for name, value in predicted["nodes"].items()
                    if name != "out")
    body = (BENCHES / f"{bench}.spice").read_text().split("\n", 1)[1]
    values, _, figures, _ = predict.within_rails(
        folder, f"{bench}.sp", lambda line: kit.header(corner, vdd=vdd) + params + f".include {cell}\n" + line
        + "\n" + nodes + body, vdd, FIGURES)
    return figures, values, predicted


def _void_unless_running(values, predicted):
    # Take RB and RC at half their predicted voltage, that is half their current, as the least of a running block
    for name in ("rb", "rc"):
        assert values[f"v(xdut.{name})"] >= 0.5 * predicted["nodes"][name], f"{name} is not carrying its current"


# Run the fastest ramp and the release, which start slowest, and leave the longer ramps to the row startup
# of the extracted reference, whose 40 runs CI carries already
STARTUP_POINTS = [(corner, vdd, ramp) for corner in STARTUP_CORNERS for vdd in (2.6, 3.8) for ramp in (1, None)]


@pytest.fixture(scope="module")
def startup_runs(sized, core_netlist, tmp_path_factory):
    _, design = sized
    folder = tmp_path_factory.mktemp("startup")

    def run(point):
        corner, vdd, ramp = point
        bench = "bias_core_release" if ramp is None else "bias_core_ramp"
        where = folder / f"{corner}_{vdd:g}_{ramp or 'release'}"
        print(f"running {bench} at {corner} and {vdd} V" + ("" if ramp is None else f", ramp {ramp} us"))
        return _run_startup(where, bench, core_netlist, corner, vdd, design, ramp)

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(STARTUP_POINTS, pool.map(run, STARTUP_POINTS)))


def test_core_starts_after_the_fastest_ramp_and_release(startup_runs):
    late = []
    for (corner, vdd, ramp), (figures, values, predicted) in startup_runs.items():
        _void_unless_running(values, predicted)
        time = figures["release_us"] if ramp is None else figures["t90_us"]
        what = "release" if ramp is None else f"ramp of {ramp} us"
        print(f"{corner} at {vdd} V, {what}: {time:.2f} us to 90 % of {figures['iout_na']:.1f} nA")
        if not time <= STARTUP_LIMIT_US:
            late.append((corner, vdd, ramp, time))
    assert not late


def test_core_without_the_injector_stays_stuck(sized, core_netlist, tmp_path):
    _, design = sized
    lines = core_netlist.read_text().splitlines()
    kept = [line for line in lines if not line.startswith("xmni ")]
    assert len(kept) == len(lines) - 1
    cell = tmp_path / "bias_core_without_mni.spice"
    cell.write_text("\n".join(kept) + "\n")
    for vdd in (2.6, 3.8):
        figures, values, predicted = _run_startup(tmp_path / f"release_{vdd:g}", "bias_core_release", cell, "tt",
                                                  vdd, design)
        print(f"tt at {vdd} V without MNI: {figures['release_us']:.2f} us, held output "
              f"{figures['iout_held_pa']:.3g} pA")
        assert figures["release_us"] == pytest.approx(WHOLE_US, abs=0.1)
