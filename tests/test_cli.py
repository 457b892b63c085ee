"""Command line tests"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from pacebias import __version__
from pacebias.sizes import read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def _run(*arguments) -> subprocess.CompletedProcess:
    result = subprocess.run(
        [sys.executable, "-m", "pacebias", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True,
    )
    print(result.stdout + result.stderr)
    return result


def test_version():
    result = _run("--version")
    assert result.returncode == 0
    assert result.stdout.strip() == f"pacebias {__version__}"


def test_sizes_writes_json(tmp_path):
    out = tmp_path / "new" / "ptat_core.json"
    result = _run("sizes", "tests/cases/ptat_core.toml", "--json", out)
    assert result.returncode == 0
    assert len(result.stdout.splitlines()) == 1
    assert str(out) in result.stdout
    assert json.loads(out.read_text()) == read(CASES / "ptat_core.toml").to_json()


def test_netlist_writes_subcircuit(tmp_path):
    out = tmp_path / "new" / "ptat_core.spice"
    result = _run("netlist", "tests/cases/ptat_core.toml", "--out", out)
    assert result.returncode == 0
    assert len(result.stdout.splitlines()) == 1
    assert out.read_text() == (CASES / "ptat_core_expected.spice").read_text()


# Arguments and the start of the error output
ERRORS = [
    (("sizes", CASES / "sizes_absent.toml", "--json", "{tmp}/out.json"), "pacebias: "),
    (("sizes", CASES / "sizes_garbled.toml", "--json", "{tmp}/out.json"), "pacebias: "),
    (("sizes", CASES / "sizes_l_over.toml", "--json", "{tmp}/out.json"), "pacebias: "),
    (("netlist", CASES / "sizes_w_under.toml", "--out", "{tmp}/out.spice"), "pacebias: "),
    (("netlist", CASES / "netlist_extra_device.toml", "--out", "{tmp}/out.spice"), "pacebias: "),
    (("netlist", "tests/cases/ptat_core.toml", "--out", "{tmp}/blocker/out.spice"), "pacebias: "),
    (("sizes", "tests/cases/ptat_core.toml"), "usage: "),
    (("lint", "tests/cases/ptat_core.toml"), "usage: "),
    ((), "usage: "),
]


@pytest.mark.parametrize("arguments, start", ERRORS)
def test_error_exits_2(tmp_path, arguments, start):
    (tmp_path / "blocker").write_text("a file where a folder should be\n")
    arguments = [str(argument).replace("{tmp}", str(tmp_path)) for argument in arguments]
    result = _run(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith(start)
    assert not (tmp_path / "out.json").exists()
    assert not (tmp_path / "out.spice").exists()
