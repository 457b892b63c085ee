"""Netlist writer tests"""

from dataclasses import replace
from pathlib import Path

import pytest

from pacebias import sizing
from pacebias.netlist import Group, MosInstance, NetlistError, Topology, render
from pacebias.sizes import Cell, Layout, Mos, Sizes, read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def _lines(text: str, prefix: str) -> list[str]:
    return [line for line in text.splitlines() if line.startswith(prefix)]


def test_ptat_core_matches_expected(monkeypatch):
    monkeypatch.chdir(ROOT)
    text = render(read("tests/cases/ptat_core.toml"))
    assert text == (CASES / "ptat_core_expected.spice").read_text()


def test_header_names_relative_path(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    text = render(read(CASES / "ptat_core.toml"))
    assert "from tests/cases/ptat_core.toml." in text.splitlines()[1]

    # Name only the file when it lies outside the working folder
    monkeypatch.chdir(tmp_path)
    text = render(read(CASES / "ptat_core.toml"))
    assert "from ptat_core.toml." in text.splitlines()[1]


def test_stack_expansion():
    text = render(read(CASES / "netlist_expansion.toml"))
    assert _lines(text, "xmn1") == [
        "xmn11 d1 ng mn1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 m=2",
        "xmn12 mn1_1 ng mn1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 m=2",
        "xmn13 mn1_2 ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 m=2",
    ]
    assert _lines(text, "xmnb") == [
        "xmnb nc nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 m=1",
    ]


def test_segment_expansion():
    text = render(read(CASES / "netlist_expansion.toml"))
    segments = _lines(text, "xrb")
    assert len(segments) == 12
    assert segments[0] == "xrb1 rb rb_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.5"
    assert segments[9] == "xrb10 rb_9 rb_10 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.5"
    assert segments[11] == "xrb12 rb_11 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=12.5"


def test_zero_dummies_left_out():
    text = render(read(CASES / "netlist_expansion.toml"))
    assert _lines(text, "xd") == [
        "xdmp vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=6",
    ]

    # Drop the group title when no dummy is left
    sizes = read(CASES / "netlist_expansion.toml")
    text = render(replace(sizes, layout=Layout(pair_dummies=0, mirror_dummies=0)))
    assert "* Dummies" not in text
    assert _lines(text, "xd") == []


def test_summing_stage_holds_the_dummies_of_its_copy_row(sized):
    data, design = sized
    sizes = sizing.to_sizes(data, design, "build/sizing/bias_ref.json")
    text = render(sizes, cell="summing_stage")
    mpf = sizes.mos["mpf"]
    count = 2 * sizes.layout.mirror_dummies
    print(f"summing_stage: {count} dummies like MPF")
    assert _lines(text, "xdms") == [
        f"xdms vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={mpf.w:g} l={mpf.l:g} m={count}",
    ]


@pytest.mark.parametrize("name, expected", [
    ("netlist_missing_device.toml", "ptat_core uses mos.mni, which the file lacks"),
    ("netlist_extra_device.toml", "ptat_core does not use mos.mnx"),
    ("netlist_wrong_channel.toml", "mos.mp3 is a nfet_g5v0d10v5"),
    ("netlist_unknown_cell.toml", "no topology for cell 'other_core'"),
])
def test_topology_mismatch_fails(name, expected):
    path = CASES / name
    with pytest.raises(NetlistError) as error:
        render(read(path))
    message = str(error.value)
    print(message)
    assert message.startswith(f"{path}: ")
    assert expected in message


def test_instance_name_clash_fails():
    topology = Topology(
        title="Clash",
        ports=("a", "vss"),
        groups=(Group("Pair", (
            MosInstance("mn3", "a", "a", "vss", "vss", "n"),
            MosInstance("mn31", "a", "a", "vss", "vss", "n"),
        )),),
    )
    device = Mos("mn3", "nfet_g5v0d10v5", 1.0, 1.0, 1, 2)
    sizes = Sizes(
        source="clash.toml",
        cell=Cell("clash", 1.0),
        mos={"mn3": device, "mn31": replace(device, name="mn31", stack=1)},
        resistors={},
        layout=Layout(0, 0),
    )
    with pytest.raises(NetlistError, match="xmn31"):
        render(sizes, topology)
