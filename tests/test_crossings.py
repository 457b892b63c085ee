"""Corner crossings study"""

import importlib.util
import shutil
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "bias_ref.limits.toml"

# The cases are the dc run at 3.8 V of the study, cut to two corners
SIM = CASES / "crossings_dc.txt"
VALUES = CASES / "crossings_values.csv"
RUN_LOG = CASES / "crossings_run_log.txt"
NAMES = ["ss_cold_res_low", "fs_cold_res_low"]

# Load the study from its file, because doc/study is no package
spec = importlib.util.spec_from_file_location("crossings", ROOT / "doc" / "study" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

with open(LIMITS, "rb") as file:
    LOCKED = tomllib.load(file)
ROWS = {row["name"]: row for row in LOCKED["spec"]}


def signoff_folder(tmp_path, values=None, logs=None):
    """Lay out a folder as signoff sim leaves it, from the cases or from given texts."""
    spec_folder = tmp_path / "spec"
    spec_folder.mkdir()
    (spec_folder / "values.csv").write_text(values if values is not None else VALUES.read_text())
    for name in NAMES:
        run = spec_folder / "dc" / f"{name}_vdd_3.8"
        run.mkdir(parents=True)
        text = (logs or {}).get(name)
        if text is None:
            shutil.copy(RUN_LOG, run / "run.log")
        else:
            (run / "run.log").write_text(text)
    return tmp_path


def collect(folder, text=None):
    return crossings.collect("dc", SIM.read_text() if text is None else text, folder, NAMES, (3.8,), ROWS)


# Corners of the crossings

def test_each_crossing_takes_the_locked_corner_of_its_settings():
    chosen = crossings.crossings(LOCKED["corner"])
    names = {crossing.name: crossing for crossing in chosen}
    print(f"crossings: {', '.join(names)}")
    assert len(chosen) == 14
    assert names["ss_cold"].res == "high" and names["ss_cold"].locked
    assert names["ff_hot"].res == "low" and names["ff_hot"].locked
    assert not names["sf_cold_res_high"].locked
    assert names["tt_hot"].res is None and names["tt_hot"].temp == 125


def test_a_crossing_named_like_a_locked_corner_of_other_settings_fails():
    corners = LOCKED["corner"] + [{"name": "sf_hot_res_low", "process": "sf", "temp": 27, "res": "low"}]
    with pytest.raises(crossings.CrossingError, match="sf_hot_res_low"):
        crossings.crossings(corners)


def test_the_configuration_adds_each_new_corner_once_and_keeps_the_include(tmp_path):
    chosen = crossings.crossings(LOCKED["corner"])
    path = tmp_path / "bias_ref.toml"
    text = crossings.config_text((ROOT / "signoff" / "bias_ref.toml").read_text(), chosen, path)
    written = tomllib.loads(text)
    rtc = next(bench for bench in written["bench"] if bench["name"] == "temp_rtc")
    assert rtc["command"].endswith(f"--limits {path}")
    added = [corner["name"] for corner in written["corner"]]
    assert written["include"] == "signoff/bias_ref.limits.toml"
    assert added == [crossing.name for crossing in chosen if not crossing.locked]
    assert {"process": "fs", "temp": -40, "res": "high", "cap": "high"}.items() <= written["corner"][3].items()


# Rows at a crossing

@pytest.mark.parametrize("row, least, greatest, expected", [
    ("iout_spread", 139.9, 200.0, "missed"),
    ("iout_spread", 200.0, 260.1, "missed"),
    ("iout_spread", 142.7, 200.0, "near"),
    ("iout_spread", 200.0, 254.9, "near"),
    ("iout_spread", 143.0, 254.7, "met"),
    ("icore", 1000.1, 1000.1, "missed"),
    ("icore", 985.0, 985.0, "near"),
    ("icore", 700.0, 700.0, "met"),
    ("tempco", -15.01, 7.0, "missed"),
    ("tempco", -7.0, 15.01, "missed"),
    ("tempco", -14.8, 7.0, "near"),
    ("tempco", -13.0, 7.7, "met"),
])
def test_a_crossing_is_judged_against_the_row(row, least, greatest, expected):
    assert crossings.mark(least, greatest, ROWS[row]) == expected


def test_icore_holds_at_the_top_of_the_supply_only():
    assert not crossings.held(ROWS["icore"], 2.6)
    assert crossings.held(ROWS["icore"], 3.8)
    assert crossings.held(ROWS["iout_spread"], 2.6)
    assert not crossings.held(ROWS["iout"], 3.8)


# Figures of a run

def test_the_figures_of_a_run_are_read_from_values_and_counted_in_the_log(tmp_path):
    figures, failures = collect(signoff_folder(tmp_path))
    assert failures == {}
    assert figures[("fs_cold_res_low", 3.8, "iout_spread")] == pytest.approx((254.854061, 254.854062))
    assert figures[("ss_cold_res_low", 3.8, "icore")] == pytest.approx((633.80362503, 633.80362503))


@pytest.mark.parametrize("first, second", [(150.0, 250.0), (250.0, 150.0)])
def test_the_least_and_greatest_output_in_either_order(tmp_path, first, second):
    lines = VALUES.read_text().splitlines()
    spread = [index for index, line in enumerate(lines) if line.startswith("iout_spread,fs_cold_res_low ")]
    for index in spread:
        lines[index] = "iout_spread,fs_cold_res_low vdd=3.8,200.0,nA,layout"
    lines[spread[0]] = f"iout_spread,fs_cold_res_low vdd=3.8,{first},nA,layout"
    lines[spread[-1]] = f"iout_spread,fs_cold_res_low vdd=3.8,{second},nA,layout"
    figures, _ = collect(signoff_folder(tmp_path, values="\n".join(lines) + "\n"))
    assert figures[("fs_cold_res_low", 3.8, "iout_spread")] == (150.0, 250.0)


def test_a_voided_run_is_a_failure(tmp_path):
    text = SIM.read_text().replace("rb_v=0.062089, rc_v=0.80252, icore_na=633.78, iout_na=254.85..254.85",
                                   "ngspice: Error: RB holds under 0.04 V; see run.log")
    _, failures = collect(signoff_folder(tmp_path), text)
    assert list(failures) == [("fs_cold_res_low", 3.8)]
    assert "RB holds under" in failures[("fs_cold_res_low", 3.8)]


def test_a_run_without_a_line_is_a_failure(tmp_path):
    text = "\n".join(line for line in SIM.read_text().splitlines() if "ss_cold_res_low" not in line)
    _, failures = collect(signoff_folder(tmp_path), text)
    assert failures == {("ss_cold_res_low", 3.8): "signoff printed no line for the run"}


def test_a_figure_that_is_not_a_number_on_the_run_line_is_a_failure(tmp_path):
    text = SIM.read_text().replace("icore_na=633.8,", "icore_na=nan,")
    _, failures = collect(signoff_folder(tmp_path), text)
    assert list(failures) == [("ss_cold_res_low", 3.8)]


def test_missing_values_fail(tmp_path):
    folder = signoff_folder(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(crossings.CrossingError, match="values.csv is missing"):
        collect(folder)


def test_a_place_without_values_fails(tmp_path):
    kept = [line for line in VALUES.read_text().splitlines() if not line.startswith("icore,fs_cold_res_low ")]
    with pytest.raises(crossings.CrossingError, match="no icore at fs_cold_res_low vdd=3.8"):
        collect(signoff_folder(tmp_path, values="\n".join(kept) + "\n"))


def test_a_garbled_value_fails(tmp_path):
    garbled = VALUES.read_text().replace("633.80362503", "633.8O362503")
    with pytest.raises(crossings.CrossingError, match="is not a number"):
        collect(signoff_folder(tmp_path, values=garbled))


def test_values_without_a_header_fail(tmp_path):
    headless = "\n".join(VALUES.read_text().splitlines()[1:]) + "\n"
    with pytest.raises(crossings.CrossingError, match="no header"):
        collect(signoff_folder(tmp_path, values=headless))


def test_values_of_the_schematic_fail(tmp_path):
    schematic = VALUES.read_text().replace(",layout", ",schematic")
    with pytest.raises(crossings.CrossingError, match="schematic netlist"):
        collect(signoff_folder(tmp_path, values=schematic))


def test_a_log_with_an_output_short_fails(tmp_path):
    lines = RUN_LOG.read_text().splitlines()
    last = max(index for index, line in enumerate(lines) if line.startswith("iout_na"))
    short = "\n".join(lines[:last] + lines[last + 1:]) + "\n"
    with pytest.raises(crossings.CrossingError, match="7 values of iout_na, not 8"):
        collect(signoff_folder(tmp_path, logs={"ss_cold_res_low": short}))


def test_a_garbled_log_fails(tmp_path):
    garbled = RUN_LOG.read_text().replace("icore_na = 6.3378361688e+02", "icore_na = 6.33783e+0x")
    with pytest.raises(crossings.CrossingError, match="is not a number"):
        collect(signoff_folder(tmp_path, logs={"fs_cold_res_low": garbled}))


def test_a_missing_log_fails(tmp_path):
    folder = signoff_folder(tmp_path)
    (folder / "spec" / "dc" / "fs_cold_res_low_vdd_3.8" / "run.log").unlink()
    with pytest.raises(crossings.CrossingError, match="run.log is missing"):
        collect(folder)


def test_a_row_that_signoff_leaves_out_after_a_failed_run_is_read_from_the_log(tmp_path):
    # signoff writes no line of a row to values.csv when one of its runs failed
    text = SIM.read_text().replace("rb_v=0.062089, rc_v=0.80252, icore_na=633.78, iout_na=254.85..254.85",
                                   "the command exited with 2")
    values = "\n".join(line for line in VALUES.read_text().splitlines() if not line.startswith("iout_spread,"))
    figures, failures = collect(signoff_folder(tmp_path, values=values + "\n"), text)
    assert list(failures) == [("fs_cold_res_low", 3.8)]
    logged = crossings.printed_values(RUN_LOG, "iout_na")
    assert figures[("ss_cold_res_low", 3.8, "iout_spread")] == (min(logged), max(logged))


def test_a_row_left_out_of_values_without_a_failed_run_fails(tmp_path):
    values = "\n".join(line for line in VALUES.read_text().splitlines() if not line.startswith("iout_spread,"))
    with pytest.raises(crossings.CrossingError, match="no iout_spread at ss_cold_res_low"):
        collect(signoff_folder(tmp_path, values=values + "\n"))
