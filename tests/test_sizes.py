"""Sizes reader tests"""

import json
from pathlib import Path

import pytest

from pacebias.sizes import SizesError, read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = CASES / "ptat_core.toml"

# Case file and the key that its error must name
FAILING = [
    ("sizes_missing_l.toml", "mos.mn1 has no key 'l'"),
    ("sizes_nokit_device.toml", "mos.mn1.device 'nokit_fet'"),
    ("sizes_l_over.toml", "mos.mn1.l = 20.01 um"),
    ("sizes_l_under.toml", "mos.mn1.l = 0.49 um"),
    ("sizes_w_under.toml", "mos.mn1.w = 0.41 um"),
    ("sizes_l_nan.toml", "mos.mn1.l"),
    ("sizes_w_string.toml", "mos.mn1.w must be a number"),
    ("sizes_units_zero.toml", "mos.mn1.units = 0"),
    ("sizes_units_float.toml", "mos.mn1.units must be an integer"),
    ("sizes_units_boolean.toml", "mos.mn1.units must be an integer"),
    ("sizes_stack_zero.toml", "mos.mn1.stack = 0"),
    ("sizes_unknown_key.toml", "mos.mn1 has unknown key 'width'"),
    ("sizes_device_bad_name.toml", "mos.mn_1"),
    ("sizes_mos_not_table.toml", "mos.mn1 must be a table"),
    ("sizes_res_nokit_device.toml", "res.rb.device 'nokit_res'"),
    ("sizes_res_w_off.toml", "res.rb.w = 0.7 um"),
    ("sizes_res_l_over.toml", "res.rb.l = 20.01 um"),
    ("sizes_res_l_under.toml", "res.rb.l = 0.49 um"),
    ("sizes_segments_zero.toml", "res.rb.segments = 0"),
    ("sizes_dummies_odd.toml", "res.rb.dummies = 3"),
    ("sizes_dummies_negative.toml", "res.rb.dummies = -2"),
    ("sizes_unknown_table.toml", "unknown table [cap]"),
    ("sizes_cell_no_name.toml", "cell has no key 'name'"),
    ("sizes_cell_bad_name.toml", "cell.name 'ptat core'"),
    ("sizes_ip_zero.toml", "cell.ip_na = 0 nA"),
    ("sizes_layout_negative.toml", "layout.pair_dummies = -1"),
    ("sizes_layout_missing.toml", "no table [layout]"),
    ("sizes_not_utf8.toml", "not UTF-8"),
]


def test_design_file():
    sizes = read(DESIGN)
    assert sizes.cell.name == "ptat_core"
    assert sizes.cell.ip_na > 0
    assert sorted(sizes.mos) == sorted([
        "mn1", "mn2", "mp1", "mp2", "mp3", "mnc1", "mnc2", "mpc1", "mpc2",
        "mnb", "mn3", "mpb", "mns", "mpl", "mni",
    ])
    assert list(sizes.resistors) == ["rb"]
    assert sizes.mos["mnc1"].units == 1
    assert sizes.mos["mnc1"].stack == 1
    assert sizes.mos["mnb"].stack == 2
    assert sizes.resistors["rb"].device == "res_xhigh_po"


@pytest.mark.parametrize("name, key", FAILING)
def test_case_fails(name, key):
    path = CASES / name
    with pytest.raises(SizesError) as error:
        read(path)
    message = str(error.value)
    print(message)
    assert message.startswith(f"{path}: ")
    assert key in message


def test_lengths_at_maximum():
    sizes = read(CASES / "sizes_l_at_limit.toml")
    assert sizes.mos["mn1"].l == 20.0
    assert sizes.resistors["rb"].l == 20.0


def test_lower_limits():
    sizes = read(CASES / "sizes_lower_limits.toml")
    mn1 = sizes.mos["mn1"]
    assert (mn1.w, mn1.l, mn1.units, mn1.stack) == (0.42, 0.5, 1, 1)
    rb = sizes.resistors["rb"]
    assert (rb.w, rb.l, rb.segments, rb.dummies) == (0.35, 0.5, 1, 0)
    assert (sizes.layout.pair_dummies, sizes.layout.mirror_dummies) == (0, 0)


def test_resistor_widths_and_integers():
    sizes = read(CASES / "sizes_res_widths.toml")
    widths = [resistor.w for resistor in sizes.resistors.values()]
    assert widths == [0.35, 0.69, 1.41, 2.85, 5.73]
    assert sizes.mos["mn1"].w == 4.0
    assert isinstance(sizes.mos["mn1"].w, float)
    assert isinstance(sizes.cell.ip_na, float)


def test_missing_file():
    path = CASES / "sizes_absent.toml"
    with pytest.raises(SizesError, match="no such file") as error:
        read(path)
    assert str(error.value) == f"{path}: no such file"


def test_garbled_file():
    path = CASES / "sizes_garbled.toml"
    with pytest.raises(SizesError) as error:
        read(path)
    message = str(error.value)
    print(message)
    assert message.startswith(f"{path}: line 9, column 4: ")


def test_json_round_trip():
    exported = read(DESIGN).to_json()
    assert json.loads(json.dumps(exported)) == exported
    assert list(exported) == ["cell", "mos", "res", "layout"]


def test_json_fills_defaults():
    exported = read(CASES / "netlist_expansion.toml").to_json()
    assert exported["cell"] == {"name": "ptat_core", "ip_na": 100.0}
    assert exported["mos"]["mn1"] == {
        "device": "nfet_g5v0d10v5", "w": 4.0, "l": 4.0, "units": 2, "stack": 3,
    }
    assert exported["mos"]["mnc1"] == {
        "device": "nfet_g5v0d10v5", "w": 4.0, "l": 1.0, "units": 1, "stack": 1,
    }
    assert exported["res"] == {
        "rb": {"device": "res_xhigh_po", "w": 1.41, "l": 12.5, "segments": 12, "dummies": 0},
    }
    assert exported["layout"] == {"pair_dummies": 0, "mirror_dummies": 3}
