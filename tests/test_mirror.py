"""Distribution mirror sizing tests"""

import math

import pytest

from pacebias import core, kit, mirror, sizing, tables
from pacebias.sizes import Mos

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
SIZING = ROOT / "build" / "sizing" / "bias_ref.json"
CURRENT = 200e-9
OUTPUTS = 8


@pytest.fixture(scope="module")
def typical():
    return tables.load(mirror.DEVICE, "tt", 27, TABLES)


@pytest.fixture(scope="module")
def cold():
    return tables.load(mirror.DEVICE, "ss", -40, TABLES)


@pytest.fixture(scope="module")
def chosen(typical, cold):
    return mirror.size(CURRENT, OUTPUTS, typical, cold)


# Budgets against hand values

def test_pair_error_meets_hand_value():
    # 3 * 7 /V * 11.6 mV um / sqrt(3 um * 40 um)
    assert mirror.pair_error(7.0, 3.0, 40.0) == pytest.approx(0.02224, rel=1e-3)


def test_pair_error_falls_with_the_square_root_of_area():
    assert mirror.pair_error(7.0, 3.0, 160.0) == pytest.approx(mirror.pair_error(7.0, 3.0, 40.0) / 2)


def test_pair_error_refuses_a_device_without_area():
    with pytest.raises(core.SizingError, match="no area"):
        mirror.pair_error(7.0, 0.0, 40.0)


def test_startup_time_meets_hand_value():
    # 2.76 pF charged to 1.13 V by 186 nA
    assert mirror.startup_time(2.76e-12, 1.13, 186e-9) == pytest.approx(16.77e-6, rel=1e-3)


def test_startup_time_refuses_no_current():
    with pytest.raises(core.SizingError, match="never charges"):
        mirror.startup_time(2.76e-12, 1.13, 0.0)


def test_gate_line_meets_hand_value(chosen, cold):
    # Gate area of MD and eight sinks at about 2.6 fF/um2 of 5 V gate oxide, inversion charge included
    sink = chosen.sink
    area = (OUTPUTS + 1) * sink.stack * sink.units * sink.w * sink.l
    line, vgs = mirror.cgg_line(core.Transistor(sink, cold.slice(sink.l, sink.w)), CURRENT, OUTPUTS)
    print(f"gate line {1e12 * line:.3f} pF over {area:g} um2, {1e15 * line / area:.2f} fF/um2, VGS {vgs:.3f} V")
    assert 2.0e-15 < line / area < 3.2e-15
    assert 0.9 < vgs < 1.4


# Choice of the sink

def test_sink_meets_both_budgets(chosen):
    print(f"sink {chosen.sink}, gm/ID {chosen.gm_id:.2f} /V, pair error {100 * chosen.pair_error:.2f} %, "
          f"gate line {1e6 * chosen.startup_s:.1f} us")
    assert chosen.pair_error <= mirror.PAIR_BUDGET
    assert chosen.startup_s <= mirror.STARTUP_BUDGET_S
    assert chosen.sink.l == mirror.DEVICE_LENGTH


def test_sink_gm_id_is_near_the_target(chosen):
    assert abs(chosen.gm_id - mirror.GM_ID_TARGET) < 1.5


# Budgets by their constant, the chosen sink's figure and the refusal that names it. Every longer
# stack loads the gate line past the start-up budget, so the tool may refuse.
BUDGETS = [("PAIR_BUDGET", "pair_error", lambda value: f"pair error {100 * value:.2f} %"),
           ("STARTUP_BUDGET_S", "startup_s", lambda value: "start-up budget")]


@pytest.mark.parametrize("budget, figure, refusal", BUDGETS)
def test_budget_just_under_the_choice_passes_it_over(typical, cold, chosen, monkeypatch, budget, figure, refusal):
    limit = 0.99 * getattr(chosen, figure)
    monkeypatch.setattr(mirror, budget, limit)
    try:
        other = mirror.size(CURRENT, OUTPUTS, typical, cold)
    except core.SizingError as error:
        assert refusal(getattr(chosen, figure)) in str(error)
    else:
        assert other.sink != chosen.sink
        assert getattr(other, figure) <= limit


@pytest.mark.parametrize("budget, figure, refusal", BUDGETS)
def test_budget_just_over_the_choice_keeps_it(typical, cold, chosen, monkeypatch, budget, figure, refusal):
    monkeypatch.setattr(mirror, budget, 1.01 * getattr(chosen, figure))
    assert mirror.size(CURRENT, OUTPUTS, typical, cold).sink == chosen.sink


def test_no_sink_within_the_budgets_is_refused(typical, cold, monkeypatch):
    monkeypatch.setattr(mirror, "PAIR_BUDGET", 1e-4)
    with pytest.raises(core.SizingError, match="no mirror sink meets"):
        mirror.size(CURRENT, OUTPUTS, typical, cold)


# Sized reference

def test_sizing_file_holds_the_mirror():
    data, design = sizing.read(SIZING)
    assert design.devices["md"].w == design.devices["mo"].w
    assert design.devices["md"].units == design.devices["mo"].units
    assert design.devices["md"].stack == design.devices["mo"].stack
    assert data["mirror"]["pair_error_pct"] <= data["mirror"]["pair_budget_pct"]
    for name, entry in data["mirror"]["corners"].items():
        assert entry["startup_us"] <= data["mirror"]["startup_budget_us"], name
        assert len(entry["rout_gohm"]) == 2, name


def test_check_startup_refuses_a_slow_line(monkeypatch):
    _, design = sizing.read(SIZING)
    corner = kit.corner("ss_cold")
    m, solution = core.solve_design(design, core.conditions_at(corner, vdd=corner.vdd), TABLES)
    time = mirror.check_startup(m, solution, OUTPUTS, "ss_cold")
    monkeypatch.setattr(mirror, "STARTUP_BUDGET_S", 0.99 * time)
    with pytest.raises(core.SizingError, match="over the budget"):
        mirror.check_startup(m, solution, OUTPUTS, "ss_cold")


def test_output_resistance_meets_the_cascode_formula():
    _, design = sizing.read(SIZING)
    corner = kit.corner("tt")
    m, solution = core.solve_design(design, core.conditions_at(corner), TABLES)
    nodes = solution.nodes
    cascode = m.moc
    vgs, vds, vsb = nodes["pc"] - nodes["do"], nodes["out"] - nodes["do"], nodes["do"]
    gm, gmb, gds = (cascode.scale * cascode.data.value(name, vgs, vds, vsb) for name in ("gm", "gmb", "gds"))
    sink = m.mo
    ro_sink = sink.mos.stack / (sink.scale * sink.data.value("gds", nodes["sum"], nodes["do"], 0.0))
    # The cascode's gain multiplies the sink's resistance
    hand = ro_sink * (gm + gmb) / gds
    found = mirror.output_resistance(m, solution)
    print(f"output resistance {found / 1e9:.1f} Gohm, cascode gain {(gm + gmb) / gds:.0f}, "
          f"sink {ro_sink / 1e6:.1f} Mohm")
    assert found == pytest.approx(hand, rel=0.02)
    assert math.isfinite(found) and found > 0


def test_candidates_come_shortest_stack_first(typical):
    found = mirror.candidates(typical, CURRENT)
    stacks = [mos.stack for mos in found]
    assert stacks == sorted(stacks)
    assert all(isinstance(mos, Mos) for mos in found)


def test_output_resistance_just_over_the_margin_is_no_shortfall():
    least = 10e9
    assert mirror.output_resistance_shortfall(1.01 * mirror.ROUT_MARGIN * least, least, "tt") is None


def test_output_resistance_just_under_the_margin_is_named():
    least = 10e9
    found = mirror.output_resistance_shortfall(0.99 * mirror.ROUT_MARGIN * least, least, "ss_cold and 2.6 V")
    assert "ss_cold and 2.6 V" in found and "Gohm" in found
