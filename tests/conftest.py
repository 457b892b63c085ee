"""Fixtures of the sized core"""

import os
from pathlib import Path

import pytest

from pacebias import netlist, schematic, sizing

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing" / "bias_ref.json"


@pytest.fixture
def in_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="module")
def sized():
    os.chdir(ROOT)
    assert SIZING.is_file(), "run make size first"
    return sizing.read(SIZING)


@pytest.fixture(scope="module")
def core_netlist(sized, tmp_path_factory):
    data, design = sized
    path = tmp_path_factory.mktemp("netlist") / "bias_core.spice"
    path.write_text(netlist.render(sizing.to_sizes(data, design, str(SIZING))))
    print(f"wrote {path} from {SIZING}")
    return path


@pytest.fixture(scope="module")
def schematic_netlist(sized, tmp_path_factory):
    data, design = sized
    folder = tmp_path_factory.mktemp("xschem")
    schematic.write_cells(sizing.to_sizes(data, design, str(SIZING)), str(SIZING), folder)
    path = schematic.xschem_netlist(folder / "bias_core.sch", folder / "bias_core.spice")
    print(f"netlisted {path} with xschem from {SIZING}")
    return path


@pytest.fixture(scope="module")
def ptat_cell(sized, tmp_path_factory):
    data, design = sized
    path = tmp_path_factory.mktemp("netlist") / "ptat_core.spice"
    path.write_text(netlist.render(sizing.to_sizes(data, design, str(SIZING)), cell="ptat_core"))
    print(f"wrote {path} from {SIZING}")
    return path
