"""Bench writer tests"""

import re
from dataclasses import replace
from pathlib import Path

import pytest

from pacebias import benches, netlist, schematic, sizing
from pacebias.sizes import Mos

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing" / "bias_ref.json"
SOURCE = "build/sizing/bias_ref.json"
NODESET = re.compile(r"v\((\w+)\)=(\S+)")
QUOTED = re.compile(r"'[^']*'")


@pytest.fixture(scope="module")
def sizing_data():
    data, design = sizing.read(SIZING)
    return data, sizing.to_sizes(data, design, SOURCE)


@pytest.fixture(scope="module")
def written(sizing_data, tmp_path_factory):
    data, sizes = sizing_data
    folder = tmp_path_factory.mktemp("benches")
    schematic.write_cells(sizes, SOURCE, folder / "xschem")
    benches.write(data, sizes, SOURCE, folder / "xschem", folder / "decks")
    netlists = {}
    for name in benches.BENCHES:
        print(f"netlisting {name}_tb with xschem")
        netlists[name] = schematic.xschem_netlist(folder / "xschem" / f"{name}_tb.sch",
                                                  folder / "netlist" / f"{name}_tb.spice", subcircuit=False)
    return folder, netlists


def statements(text: str) -> dict:
    """Read the top level of a netlist: its elements by name, its dot cards and its control block."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {"elements": {}, "cards": [], "control": None}
    control, subcircuit = None, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if control is not None:
            if keyword == ".endc":
                assert found["control"] is None, "two control blocks"
                found["control"], control = control, None
            else:
                control.append(line.rstrip())
        elif keyword == ".control":
            control = []
        elif keyword == ".subckt":
            subcircuit = True
        elif keyword.startswith(".ends"):
            subcircuit = False
        elif subcircuit or not words or keyword.startswith("*") or keyword == ".end":
            continue
        elif keyword.startswith("."):
            found["cards"].append(" ".join(words))
        else:
            assert keyword not in found["elements"], f"{keyword} twice"
            found["elements"][keyword] = element(line)
    assert control is None, "a control block without .endc"
    return found


def element(line: str) -> tuple:
    """Read an element as its kind, nets, model or value, and sizes."""
    words = QUOTED.sub("''", line).split()
    kind = words[0][0].lower()
    if kind in "vi":
        return kind, tuple(words[1:3]), " ".join(words[3:]), {}
    if kind == "s":
        return kind, tuple(words[1:5]), words[5], {}
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        sizes = {}
        if plain[-1].startswith("sky130_fd_pr__"):
            sizes = {key: float(parameters.get(key, 1)) for key in ("w", "l", "m")}
        return kind, tuple(plain[:-1]), plain[-1], sizes
    return kind, tuple(words[1:]), "", {}


def deck(folder: Path, name: str) -> str:
    return (folder / "decks" / f"{name}.spice").read_text()


# Testbenches against the decks

@pytest.mark.parametrize("name", benches.BENCHES)
def test_testbench_netlist_holds_the_deck(sizing_data, written, name):
    data, _ = sizing_data
    folder, netlists = written
    expected = statements(deck(folder, name))
    found = statements(netlists[name].read_text())
    print(f"{name}: {len(expected['elements'])} elements, {len(expected['cards'])} cards, "
          f"{len(expected['control'])} lines of control")
    assert found["elements"] == expected["elements"]
    assert found["control"] == expected["control"]

    # Allow only the kit's corner and the parameters for xschem beside the deck's own cards
    extra = list(found["cards"])
    for card in expected["cards"]:
        extra.remove(card)
    corner = [card for card in extra if card.startswith(".lib ") and card.endswith("/sky130.lib.spice tt")]
    parameters = [card for card in extra if card.startswith(".param vdd=")]
    assert len(corner) == 1 and len(parameters) == 1 and len(extra) == 2, extra
    values = dict(word.split("=") for word in parameters[0].split()[1:])
    assert float(values.pop("vdd")) == data["predictions"]["tt"]["vdd"]
    assert values == ({"ramp_us": "10"} if "{ramp_us" in deck(folder, name) else {})


def test_comparison_sees_a_moved_net(written):
    folder, netlists = written
    text = netlists["core"].read_text()
    moved = re.sub(r"^(Xcopy2 \S+) pc ", r"\1 pg ", text, flags=re.M)
    assert moved != text
    assert statements(moved)["elements"] != statements(deck(folder, "core"))["elements"]


def test_comparison_sees_a_changed_size(written):
    folder, netlists = written
    text = netlists["core_op"].read_text()
    changed = re.sub(r"^(Xleak .*) L=0\.5 ", r"\1 L=0.6 ", text, flags=re.M)
    assert changed != text
    assert statements(changed)["elements"] != statements(deck(folder, "core_op"))["elements"]


def test_comparison_sees_a_changed_control_line(written):
    folder, netlists = written
    text = netlists["core"].read_text().replace("if ip_na lt ip_least_na", "if ip_na gt ip_least_na")
    assert statements(text)["control"] != statements(deck(folder, "core"))["control"]


def test_testbench_escapes_quotes_braces_and_backslashes(tmp_path):
    text = ("* Escapes\n* Written for a test\nvvdd vdd 0 {vdd}\nrload vdd 0 1k\n"
            "vpulse p 0 pulse(0 {vdd} 1u\n+ 1n 1n 1u 2u)\n\n.control\n"
            'echo "a {b} c"\nlet x = 1 \\ 2\nset y = "$&x"\n.endc\n.end\n')
    (tmp_path / "escapes_tb.sch").write_text(benches.testbench("escapes", text, SOURCE, 3.2))
    netlist = schematic.xschem_netlist(tmp_path / "escapes_tb.sch", tmp_path / "escapes_tb.spice", subcircuit=False)
    found = statements(netlist.read_text())
    assert found["control"] == ['echo "a {b} c"', "let x = 1 \\ 2", 'set y = "$&x"']
    assert found["elements"] == statements(text)["elements"]
    assert "vpulse p 0 pulse(0 {vdd} 1u\n+ 1n 1n 1u 2u)" in netlist.read_text()


def test_testbench_notes_the_blocks_for_xschem(written):
    folder, _ = written
    text = (folder / "xschem" / "core_tb.sch").read_text()
    assert "For a simulation in xschem at tt only." in text
    assert "{sky130_fd_pr/corner.sym}" in text and "corner=tt" in text


# Rewriting

def test_rewritten_benches_are_identical(sizing_data, written, tmp_path):
    data, sizes = sizing_data
    folder, _ = written
    benches.write(data, sizes, SOURCE, tmp_path / "xschem", tmp_path / "decks")
    for name in benches.BENCHES:
        print(f"comparing {name}")
        assert (tmp_path / "decks" / f"{name}.spice").read_bytes() == deck(folder, name).encode()
        assert ((tmp_path / "xschem" / f"{name}_tb.sch").read_bytes()
                == (folder / "xschem" / f"{name}_tb.sch").read_bytes())


@pytest.mark.parametrize("name", benches.BENCHES)
def test_deck_says_that_the_tool_wrote_it(written, name):
    folder, _ = written
    lines = deck(folder, name).splitlines()
    assert lines[0].startswith("* ")
    assert lines[1] == (f"* Written by pacebias schematics from {SOURCE}. Change the template "
                        f"pacebias/templates/{name}.spice rather than this file.")
    assert "<<" not in deck(folder, name)


# Values from the sizing

@pytest.mark.parametrize("name", ["core", "core_op", "core_ramp", "core_release"])
def test_nodeset_equals_the_prediction(sizing_data, written, name):
    data, _ = sizing_data
    folder, _ = written
    cards = [line for line in deck(folder, name).splitlines() if line.startswith(".nodeset ")]
    assert len(cards) == 1
    found = {node: float(value) for node, value in NODESET.findall(cards[0])}
    nodes = data["predictions"]["tt"]["nodes"]
    print(f"{name}: {found}, predicted {[nodes[node] for node in ('ng', 'nc', 'pg', 'pc')]}")
    assert found == {node: round(nodes[node], 2) for node in ("ng", "nc", "pg", "pc")}


def test_core_compares_ip_with_the_prediction(sizing_data, written):
    data, _ = sizing_data
    folder, _ = written
    text = deck(folder, "core")
    match = re.search(r"^let ip_error_pct = \(ip_na / (\S+) - 1\) \* 100$", text, re.M)
    assert match and float(match[1]) == data["predictions"]["tt"]["ip_na"]
    assert re.search(r"^print .*\bip_error_pct\b", text, re.M)


@pytest.mark.parametrize("name", ["bias_core_ramp", "bias_core_release"])
def test_load_is_the_sizing_load(written, name):
    folder, _ = written
    line = next(line for line in deck(folder, name).splitlines() if line.startswith("xload "))
    assert line.endswith(" sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=1")


def test_margins_follow_the_stacks(sizing_data):
    data, sizes = sizing_data
    mos = dict(sizes.mos)
    mos["mnb"] = replace(mos["mnb"], stack=1)
    mos["mn1"] = replace(mos["mn1"], stack=2)
    text = benches.render("core_op", data, replace(sizes, mos=mos), SOURCE)
    assert "let mnb_margin_v = abs(@m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[vds])" in text
    assert "let mn12_vsb_v = abs(@m.xdut.xmn12.msky130_fd_pr__nfet_g5v0d10v5[vbs])" in text
    assert "let ip_na = abs(@m.xdut.xmn11.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e9" in text
    assert "mnb1_margin_v" not in text
    assert "mpl_margin_v" not in text


def test_probe_of_a_transistor_out_of_the_topology(sizing_data, monkeypatch):
    data, sizes = sizing_data
    topology = netlist.CELL_TOPOLOGIES["ptat_core"]
    groups = tuple(netlist.Group(group.title, tuple(instance for instance in group.instances
                                                    if getattr(instance, "name", "") != "mni"))
                   for group in topology.groups)
    monkeypatch.setitem(netlist.CELL_TOPOLOGIES, "ptat_core", replace(topology, groups=groups))
    text = benches.render("core_op", data, sizes, SOURCE)
    assert "let mni_leak_pa = abs(@m.xdut.xmni.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e12" in text
    assert "mni_margin_v" not in text


def test_probe_of_an_unknown_transistor_fails(sizing_data, tmp_path):
    data, sizes = sizing_data
    (tmp_path / "core_op.spice").write_text("* Bench\n\n<<dut:ptat_core>>\n.control\nlet x = <<probe:mnx>>[id]\n.endc\n")
    with pytest.raises(benches.BenchError, match=f"core_op.spice:5: ptat_core has no transistor mnx, and {SOURCE} no mos.mnx"):
        benches.render("core_op", data, sizes, SOURCE, templates=tmp_path)


# Refused sizings and templates

@pytest.mark.parametrize("name, device", [("core", "mp1"), ("core", "mpc1"), ("core_op", "mns"),
                                          ("core_op", "mpl")])
def test_missing_replica_device_is_refused(sizing_data, name, device):
    data, sizes = sizing_data
    mos = {key: value for key, value in sizes.mos.items() if key != device}
    with pytest.raises(benches.BenchError, match=f"the bench {name} copies mos.{device}, which {SOURCE} lacks"):
        benches.render(name, data, replace(sizes, mos=mos), SOURCE)


def test_stacked_replica_device_is_refused(sizing_data):
    data, sizes = sizing_data
    mos = dict(sizes.mos, mp1=Mos("mp1", "pfet_g5v0d10v5", 2.0, 8.0, 2, 2))
    with pytest.raises(benches.BenchError, match="copies mos.mp1, a stack of 2"):
        benches.render("core", data, replace(sizes, mos=mos), SOURCE)


def test_missing_prediction_is_refused(sizing_data):
    data, sizes = sizing_data
    nodes = {key: value for key, value in data["predictions"]["tt"]["nodes"].items() if key != "nc"}
    broken = dict(data, predictions={"tt": dict(data["predictions"]["tt"], nodes=nodes)})
    with pytest.raises(benches.BenchError, match="predicts no voltage of the node nc at tt"):
        benches.render("core", broken, sizes, SOURCE)


@pytest.mark.parametrize("line, expected", [
    ("xcopy1 c1 pg copy vdd <<nokit:mp1>>", "unknown placeholder <<nokit:mp1>>"),
    ("xcopy1 c1 pg copy vdd <<mos>>", "unknown placeholder <<mos>>"),
    ("xcopy1 c1 pg copy vdd <<load:mp1>>", "unknown placeholder <<load:mp1>>"),
    ("xcopy1 c1 pg copy vdd <<mos:mp1", "unclosed placeholder"),
])
def test_unknown_placeholder_fails(sizing_data, tmp_path, line, expected):
    data, sizes = sizing_data
    (tmp_path / "core.spice").write_text(f"* Core bench\n\n<<dut:ptat_core>>\n{line}\n.end\n")
    with pytest.raises(benches.BenchError, match=f"core.spice:4: .*{re.escape(expected)}"):
        benches.render("core", data, sizes, SOURCE, templates=tmp_path)


def test_template_without_its_cell_fails(sizing_data, tmp_path):
    data, sizes = sizing_data
    (tmp_path / "core.spice").write_text("* Core bench\n\nxdut vdd 0 pg pc nc ng rb ptat_core\n.end\n")
    with pytest.raises(benches.BenchError, match="holds 0 placeholders <<dut:CELL>>"):
        benches.render("core", data, sizes, SOURCE, templates=tmp_path)


def test_missing_template_fails(sizing_data, tmp_path):
    data, sizes = sizing_data
    with pytest.raises(benches.BenchError, match="core.spice"):
        benches.render("core", data, sizes, SOURCE, templates=tmp_path)


def test_unknown_parameter_fails():
    text = "* Bench\n* Written for a test\nvvdd vdd 0 {nokit_supply}\n.end\n"
    with pytest.raises(benches.BenchError, match="uses the parameter nokit_supply"):
        benches.testbench("nokit", text, SOURCE, 3.2)


def test_pmos_side_nodesets_follow_the_supply(sizing_data):
    data, sizes = sizing_data
    deck = benches.render("dc", data, sizes, SOURCE)
    nodes = data["predictions"]["tt"]["nodes"]
    vdd = data["predictions"]["tt"]["vdd"]
    for net in ("pg", "pc", "cp"):
        below = vdd - float(f"{nodes[net]:.2f}")
        assert f"v(xdut.{net})={{vdd-{below:.2f}}}" in deck, net
    assert f"v(xdut.ng)={nodes['ng']:.2f}" in deck


def test_settled_check_reads_the_last_point_of_a_transient(sizing_data):
    data, sizes = sizing_data
    deck = benches.render("mc", data, sizes, SOURCE)
    assert "let rb_v = v(xdut.rb)[length(time) - 1]" in deck
    assert "if rc_v gt v(vdd)[length(time) - 1]" in deck
