"""Trim tests"""

from dataclasses import replace
from pathlib import Path

import pytest

from pacebias import core, sizing, spec, trim

# RB 5 % short, since a longer segment than today's would pass the kit's 20 um
OFF_TARGET = 0.95


@pytest.fixture(scope="module")
def specification(sized):
    return spec.read("design/bias_ref.toml")


def _scaled(design: core.Design, factor: float) -> core.Design:
    resistors = dict(design.resistors)
    resistors["rb"] = replace(resistors["rb"], l=round(resistors["rb"].l * factor, 3))
    return core.Design(design.devices, resistors, design.share, design.bipolars)


def test_trim_of_the_sizing_leaves_its_resistors(sized, specification, tmp_path):
    data, design = sized
    netlist = trim.draw(design, data["layout"], tmp_path)
    found = trim.trim(design, netlist, specification, run_folder=tmp_path / "run")
    for name in ("rb", "rc"):
        before, after = design.resistors[name], found.design.resistors[name]
        change = after.segments * after.l / (before.segments * before.l) - 1
        print(f"{name}: {before.segments} x {before.l} um trims to {after.segments} x {after.l} um ({100 * change:+.3f} %)")
        assert abs(change) < 0.005
    assert found.record["expected_iout_na"] == pytest.approx(specification.iout_na, rel=trim.TRIM_LIMIT)


def test_trim_brings_a_short_rb_back_in_a_second_run(sized, specification, tmp_path):
    data, design = sized
    untrimmed = _scaled(design, OFF_TARGET)
    netlist = trim.draw(untrimmed, data["layout"], tmp_path / "untrimmed")
    found = trim.trim(untrimmed, netlist, specification, run_folder=tmp_path / "run")
    first = found.record["ngspice_na"]["iout"]

    # Run the trimmed schematic as a second simulation
    netlist = trim.draw(found.design, data["layout"], tmp_path / "trimmed")
    second = trim.simulate(netlist, found.design, specification.nominal, tmp_path / "second")
    output = 1e9 * second["iout"]
    print(f"output {first:.2f} nA with RB {OFF_TARGET:g} times its length, {output:.2f} nA after the trim, "
          f"{found.record['expected_iout_na']:.2f} nA expected")
    assert abs(first / specification.iout_na - 1) > trim.TRIM_LIMIT
    assert output == pytest.approx(specification.iout_na, rel=trim.TRIM_LIMIT)
    assert output == pytest.approx(found.record["expected_iout_na"], rel=0.002)


def test_trim_on_a_netlist_that_does_not_converge_fails_with_ngspice_error(sized, specification, tmp_path):
    _, design = sized
    netlist = tmp_path / "bias_core.spice"
    netlist.write_text(".subckt bias_core vdd vss out\n"
                       "rrb rb vss 1meg\nrrc rc vss 1meg\nrout out vss 1meg\n"
                       "vfirst island vss 1\nvsecond island vss 2\n"
                       ".ends bias_core\n")
    with pytest.raises(core.SizingError) as error:
        trim.trim(design, netlist, specification, run_folder=tmp_path / "run")
    message = str(error.value)
    print(message)
    assert message.startswith("the trim run of the schematic failed: ")
    assert "ngspice failed" in message
    assert "Error: Transient op failed, timestep too small" in message


def test_trim_on_a_missing_netlist_fails(sized, specification, tmp_path):
    _, design = sized
    with pytest.raises(Exception, match="bias_core.spice"):
        trim.trim(design, tmp_path / "bias_core.spice", specification, run_folder=tmp_path / "run")


def test_trim_past_the_limit_is_refused(sized, specification, tmp_path, monkeypatch):
    data, design = sized
    netlist = trim.draw(design, data["layout"], tmp_path)

    # Let the resistor grid round RB far off, so that the expected output misses by more than 1 %
    def coarse(name, ohms):
        resistor = core_resistor_for(name, ohms)
        return replace(resistor, l=round(resistor.l * (1.06 if name == "rb" else 1.0), 3))

    core_resistor_for = core.resistor_for
    monkeypatch.setattr(core, "resistor_for", coarse)
    with pytest.raises(core.SizingError, match="the trimmed output is expected at"):
        trim.trim(design, netlist, specification, run_folder=tmp_path / "run")


def test_sizing_records_the_trim(sized):
    data, _ = sized
    record = data["trim"]
    print(record)
    assert record["corner"] == "tt"
    assert abs(record["expected_iout_na"] / data["spec"]["iout_na"] - 1) <= trim.TRIM_LIMIT
    assert set(record["ngspice_na"]) == {"ip", "ic", "iout", "icore"}


def test_trim_runs_in_folders_named_relative_to_the_working_one(sized, specification, tmp_path, monkeypatch):
    data, design = sized
    limits = specification.limits.resolve()
    monkeypatch.chdir(tmp_path)
    netlist = trim.draw(design, data["layout"], Path("drawn"))
    tables = Path(__file__).resolve().parent.parent / "build" / "tables"
    found = trim.trim(design, netlist, replace(specification, limits=limits), tables, run_folder=Path("run"))
    assert found.record["expected_iout_na"] == pytest.approx(specification.iout_na, rel=trim.TRIM_LIMIT)
