"""Schematic writer tests"""

import re
from dataclasses import replace
from pathlib import Path

import pytest

from pacebias import netlist, schematic, sizing
from pacebias.sizes import Bipolar

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing" / "bias_ref.json"
SOURCE = "build/sizing/bias_ref.json"
CELLS = list(netlist.CELL_TOPOLOGIES)
PARAMETER = re.compile(r"(\w+)=(\S+)")


@pytest.fixture(scope="module")
def sizes():
    data, design = sizing.read(SIZING)
    return sizing.to_sizes(data, design, SOURCE)


@pytest.fixture(scope="module")
def drawn(sizes, tmp_path_factory):
    folder = tmp_path_factory.mktemp("xschem")
    schematic.write_cells(sizes, SOURCE, folder)
    netlists = {}
    for cell in CELLS:
        print(f"netlisting {cell} with xschem")
        netlists[cell] = schematic.xschem_netlist(folder / f"{cell}.sch", folder / "netlist" / f"{cell}.spice")
    return folder, netlists


def subcircuits(text: str) -> dict:
    """Read each subcircuit as its ports and its devices by name, with nets, model and sizes."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = {"ports": words[2:], "devices": {}}
            cells[words[1]] = current
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None and keyword.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            sizes = {key.lower(): float(value) for key, value in PARAMETER.findall(" ".join(words[1:]))}
            shown = {key: sizes[key] for key in ("w", "l") if key in sizes}
            shown["m"] = sizes.get("m", 1.0)
            if not plain[-1].startswith("sky130_fd_pr__"):
                shown = {}
            assert keyword not in current["devices"], f"{keyword} twice"
            current["devices"][keyword] = (tuple(plain[:-1]), plain[-1], shown)
        elif current is not None:
            raise AssertionError(f"unread line in a subcircuit: {line}")
    return cells


def flat(cells: dict, cell: str) -> dict:
    """Expand the cell instances of a subcircuit into their devices, keeping each cell's own net names."""
    devices = {}
    for name, (nets, model, shown) in cells[cell]["devices"].items():
        if model in cells:
            assert list(nets) == cells[model]["ports"], f"{name} connects {model} to other nets"
            devices.update(flat(cells, model))
        else:
            devices[name] = (nets, model, shown)
    return devices


# Netlists

@pytest.mark.parametrize("cell", CELLS)
def test_xschem_netlist_matches_the_tool_device_for_device(sizes, drawn, cell):
    _, netlists = drawn
    found = subcircuits(netlists[cell].read_text())
    expected = subcircuits(netlist.render(sizes, topology=netlist.CELL_TOPOLOGIES[cell], cell=cell))
    assert sorted(found) == sorted(expected)
    for name in expected:
        print(f"{cell}: {name} has {len(expected[name]['devices'])} devices")
        assert found[name]["ports"] == expected[name]["ports"]
        assert found[name]["devices"] == expected[name]["devices"]


def test_flattened_core_equals_the_flat_netlist(sizes, drawn):
    _, netlists = drawn
    found = flat(subcircuits(netlists["bias_core"].read_text()), "bias_core")
    expected = subcircuits(netlist.render(sizes))["bias_core"]["devices"]
    print(f"bias_core: {len(found)} devices after flattening")
    assert found == expected


def test_comparison_sees_a_moved_net(sizes, drawn):
    _, netlists = drawn
    text = netlists["ctat_loop"].read_text()
    moved = re.sub(r"^(Xmnf \S+) fg ", r"\1 fgx ", text, flags=re.M)
    assert moved != text
    found = subcircuits(moved)["ctat_loop"]["devices"]
    expected = subcircuits(netlist.render(sizes, cell="ctat_loop"))["ctat_loop"]["devices"]
    assert found != expected


def test_comparison_sees_a_changed_size(sizes, drawn):
    _, netlists = drawn
    text = netlists["cascode_bias"].read_text().replace("L=20 W=0.42", "L=10 W=0.42", 1)
    found = subcircuits(text)["cascode_bias"]["devices"]
    expected = subcircuits(netlist.render(sizes, cell="cascode_bias"))["cascode_bias"]["devices"]
    assert found != expected


# Rewriting

def test_rewritten_schematics_are_identical(sizes, drawn, tmp_path):
    folder, _ = drawn
    schematic.write_cells(sizes, SOURCE, tmp_path)
    for path in sorted(folder.glob("*.s[cy][hm]")):
        print(f"comparing {path.name}")
        assert (tmp_path / path.name).read_bytes() == path.read_bytes()


def test_schematic_says_that_the_tool_wrote_it(drawn):
    folder, _ = drawn
    assert f"Written by pacebias schematics from {SOURCE}." in (folder / "ptat_core.sch").read_text()


def test_missing_symbol_fails(tmp_path):
    (tmp_path / "top.sch").write_text(
        f"{schematic.VERSION}\nG {{}}\nK {{}}\nV {{}}\nS {{}}\nE {{}}\nC {{nokit_cell.sym}} 0 0 0 0 {{name=x1}}\n")
    with pytest.raises(schematic.SchematicError, match="no symbol or schematic"):
        schematic.xschem_netlist(tmp_path / "top.sch", tmp_path / "top.spice")


# Refused sizings

def test_missing_device_is_refused(sizes):
    mos = dict(sizes.mos)
    del mos["mnf"]
    with pytest.raises(schematic.SchematicError, match="ctat_loop uses mos.mnf, which the file lacks"):
        schematic.cell_schematic(replace(sizes, mos=mos), "ctat_loop", SOURCE)


def test_missing_device_of_a_subcell_is_refused(sizes):
    mos = dict(sizes.mos)
    del mos["mpb"]
    with pytest.raises(schematic.SchematicError, match="mos.mpb"):
        schematic.cell_schematic(replace(sizes, mos=mos), "ptat_core", SOURCE)


@pytest.mark.parametrize("device, key, value, expected", [
    ("mnf", "l", 20.01, "mos.mnf.l = 20.01 um is outside the kit's range (0.5 to 20 um)"),
    ("mnf", "l", 0.49, "mos.mnf.l = 0.49 um is outside the kit's range"),
    ("mat", "w", 0.41, "mos.mat.w = 0.41 um is outside the kit's range (at least 0.42 um)"),
])
def test_mos_size_just_past_the_kit_is_refused(sizes, device, key, value, expected):
    mos = dict(sizes.mos)
    mos[device] = replace(mos[device], **{key: value})
    with pytest.raises(schematic.SchematicError, match=re.escape(expected)):
        schematic.cell_schematic(replace(sizes, mos=mos), "ctat_loop", SOURCE)


def test_mos_size_at_the_kit_limits_is_drawn(sizes):
    mos = dict(sizes.mos)
    mos["mnf"] = replace(mos["mnf"], l=20.0, w=0.42)
    text = schematic.cell_schematic(replace(sizes, mos=mos), "ctat_loop", SOURCE)
    assert "name=mnf L=20 W=0.42 " in text


def test_resistor_length_just_past_the_kit_is_refused(sizes):
    resistors = dict(sizes.resistors)
    resistors["rc"] = replace(resistors["rc"], l=20.01)
    with pytest.raises(schematic.SchematicError, match=re.escape("res.rc.l = 20.01 um")):
        schematic.cell_schematic(replace(sizes, resistors=resistors), "ctat_loop", SOURCE)


def test_resistor_width_that_the_kit_lacks_is_refused(sizes):
    resistors = dict(sizes.resistors)
    resistors["rb"] = replace(resistors["rb"], w=0.5)
    with pytest.raises(schematic.SchematicError, match="res.rb is a res_xhigh_po 0.5 um wide"):
        schematic.cell_schematic(replace(sizes, resistors=resistors), "ptat_core", SOURCE)


def test_unknown_pnp_is_refused(sizes):
    bipolars = {"q1": Bipolar("q1", "pnp_nokit", 1)}
    with pytest.raises(schematic.SchematicError, match="bjt.q1 is a pnp_nokit"):
        schematic.cell_schematic(replace(sizes, bipolars=bipolars), "ctat_loop", SOURCE)


def test_unknown_cell_is_refused(sizes):
    with pytest.raises(schematic.SchematicError, match="no schematic for cell 'nokit_cell'"):
        schematic.cell_schematic(sizes, "nokit_cell", SOURCE)


def test_makefile_netlists_with_the_same_settings():
    text = (ROOT / "Makefile").read_text()
    found = re.search(r"^XSCHEM_SETTINGS := (.*)$", text, re.M)
    assert found is not None, "the Makefile names no XSCHEM_SETTINGS"
    assert found[1] == schematic.XSCHEM_SETTINGS
