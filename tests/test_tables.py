"""Tests of the gm/ID tables"""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pacebias import cli, tables

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "tables"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / tables.LIBRARY
BOLTZMANN_OVER_Q = 8.617333e-5


def built(device, process, temp):
    """Load a table that make tables built, or fail naming it."""
    try:
        return tables.load(device, process, temp, BUILT)
    except tables.TableError as error:
        pytest.fail(f"{error} (run make tables first)")


def direct_op(folder: Path, device, process, temp, l, w, vgs, vds, vsb):
    """Simulate one device alone at a bias point and return terminal figures."""
    sign = 1 if device.startswith("n") else -1
    model = f"@m.xm.msky130_fd_pr__{device}"
    steps = {"center": (0, 0, 0), "gate_up": (0.002, 0, 0), "gate_down": (-0.002, 0, 0),
             "drain_up": (0, 0.02, 0), "drain_down": (0, -0.02, 0),
             "body_up": (0, 0, 0.01), "body_down": (0, 0, -0.01)}

    # Lower gmin, as its default of 1 pS across the drain junction swamps weak-inversion currents
    lines = [
        "* direct operating point",
        f".lib {LIBRARY} {process}",
        f".temp {temp}",
        ".option gmin=1e-18",
        f"vg g 0 dc {sign * vgs} ac 1",
        f"vd d 0 {sign * vds}",
        f"vb b 0 {-sign * vsb}",
        f"xm d g 0 b sky130_fd_pr__{device} w={w} l={l}",
        ".control",
    ]
    for label, (dg, dd, db) in steps.items():
        lines += [
            f"alter vg dc = {sign * (vgs + dg)}",
            f"alter vd dc = {sign * (vds + dd)}",
            f"alter vb dc = {-sign * (vsb + db)}",
            "op",
            f"echo current_{label} = $&i(vd)",
        ]
    lines += [
        f"alter vg dc = {sign * vgs}", f"alter vd dc = {sign * vds}", f"alter vb dc = {-sign * vsb}",
        "op",
    ]
    for name in ("vth", "vdsat", "cgs", "cgd", "cgso", "cgdo"):
        lines.append(f"echo model_{name} = $&{model}[{name}]")
    lines += ["ac lin 1 1k 1k", "let gate = imag(i(vg))", "echo gate_current = $&gate", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(tables.SPICEINIT)
    (folder / "op.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().isidentifier():
            values[parts[0].strip()] = float(parts[1])
    assert "gate_current" in values, f"the direct run printed no figures:\n{done.stdout[-2000:]}{done.stderr[-2000:]}"
    current = {label: abs(values[f"current_{label}"]) for label in steps}
    return {
        "id": current["center"],
        "gm": (current["gate_up"] - current["gate_down"]) / 0.004,
        "gds": (current["drain_up"] - current["drain_down"]) / 0.04,
        "gmb": -(current["body_up"] - current["body_down"]) / 0.02,
        "cgg": abs(values["gate_current"]) / (2 * math.pi * 1e3),
        "vth": values["model_vth"],
        "vdsat": values["model_vdsat"],
        "cgs": values["model_cgso"] - values["model_cgs"],
        "cgd": values["model_cgdo"] - values["model_cgd"],
    }


def synthetic(folder: Path, gm_id=None, name="nfet_g5v0d10v5_tt_27") -> Path:
    """Store a small table of known shape: ID exponential in VGS, VTH linear in VSB."""
    vgs = np.round(np.arange(11) * 0.1, 6)
    sweep = {"lengths": [1.0, 2.0], "widths": [1.0], "vgs_stop": 1.0, "vgs_step": 0.1,
             "vds": [0.1, 0.5], "vsb": [0.0, 0.5]}
    shape = (2, 1, 2, 2, 11)
    vsb = np.array([0.0, 0.5]).reshape(1, 1, 2, 1, 1)
    vds = np.array([0.1, 0.5]).reshape(1, 1, 1, 2, 1)
    curve = np.full(11, 20.0) if gm_id is None else np.asarray(gm_id, dtype=float)
    current = 1e-9 * np.exp(vgs / 0.1) * np.exp(-vsb / 0.2) * np.exp(vds / 2)
    arrays = {
        "id": np.broadcast_to(current, shape),
        "gm": np.broadcast_to(current * curve, shape),
        "gds": np.broadcast_to(current * 0.01, shape),
        "gmb": np.broadcast_to(current * 5.0, shape),
        "cgg": np.full(shape, 1e-14),
        "cgs": np.full(shape, 6e-15),
        "cgd": np.full(shape, 1e-16),
        "vth": np.broadcast_to(0.8 + 0.3 * vsb + 0 * vds + 0 * vgs, shape),
        "vdsat": np.full(shape, 0.05),
    }
    device, process, temp = name.rsplit("_", 2)
    settings = {"format": tables.FORMAT, "device": device, "process": process, "temp": float(temp),
                "sweep": sweep, "library": "synthetic", "kit": "synthetic", "ngspice": "none"}
    path = folder / f"{name}.npz"
    tables.save(path, settings, vgs, arrays)
    return path


# Direct simulation

@pytest.mark.parametrize("device, l, w, vgs", [
    ("nfet_g5v0d10v5", 4.0, 4.0, 0.8),
    ("pfet_g5v0d10v5", 8.0, 2.0, 1.0),
])
def test_stored_point_matches_direct_operating_point(tmp_path, device, l, w, vgs):
    table = built(device, "tt", 27)
    print(f"comparing {table.path.stem} at L {l}, W {w}, VGS {vgs}, VDS 1.2, VSB 0.3 with a direct run")
    stored = table.point(l, w, vgs, 1.2, 0.3)
    direct = direct_op(tmp_path, device, "tt", 27, l, w, vgs, 1.2, 0.3)

    # Check the current and gm within 1 %, the rest within 2 %
    for quantity, bound in (("id", 0.01), ("gm", 0.01), ("gds", 0.02), ("gmb", 0.02),
                            ("cgg", 0.02), ("cgs", 0.02), ("cgd", 0.02), ("vth", 0.01),
                            ("vdsat", 0.01)):
        error = stored[quantity] / direct[quantity] - 1
        print(f"  {quantity}: table {stored[quantity]:.5g}, direct {direct[quantity]:.5g}, {error:+.2%}")
        assert abs(error) < bound, quantity

    # Check fT against the AC run's Cgg
    assert stored["ft"] == pytest.approx(direct["gm"] / (2 * math.pi * direct["cgg"]), rel=0.02)


def test_interpolated_point_matches_direct_operating_point(tmp_path):
    table = built("nfet_g5v0d10v5", "tt", 27)
    point = dict(l=20.0, w=0.42, vgs=0.7125, vds=0.4, vsb=0.85)
    print(f"comparing {table.path.stem} between grid points, at {point}, with a direct run")
    stored = table.point(**point)
    direct = direct_op(tmp_path, "nfet_g5v0d10v5", "tt", 27, **point)
    for quantity in ("id", "gm", "gmb", "cgg", "vth"):
        error = stored[quantity] / direct[quantity] - 1
        print(f"  {quantity}: table {stored[quantity]:.5g}, direct {direct[quantity]:.5g}, {error:+.2%}")
        assert abs(error) < 0.03, quantity

    # Print gds without a bound, as its VDS points lie far apart
    print(f"  gds: table {stored['gds']:.5g}, direct {direct['gds']:.5g}, {stored['gds'] / direct['gds'] - 1:+.2%}")


@pytest.mark.parametrize("device", tables.DEVICES)
def test_weak_inversion_gm_id_matches_subthreshold_slope(device):
    factors = {}
    for temp in tables.TEMPERATURES:
        table = built(device, "tt", temp)
        thermal = BOLTZMANN_OVER_Q * (temp + 273.15)

        # Take a point 0.4 V below threshold and the slope over the grid points either side
        vth = table.lookup("vth", 1.0, 4.0, 0.8, 1.2, 0.0)
        k = int(np.argmin(np.abs(table.vgs - (vth - 0.4))))
        low, mid, high = (table.point(1.0, 4.0, table.vgs[k + d], 1.2, 0.0) for d in (-1, 0, 1))
        slope = (math.log(high["id"]) - math.log(low["id"])) / (table.vgs[k + 1] - table.vgs[k - 1])
        factor = slope**-1 / thermal
        factors[temp] = factor
        print(f"{table.path.stem}: VGS {table.vgs[k]:.3f} V, n = {factor:.3f}, "
              f"gm/ID {mid['gm_id']:.2f} /V against 1/(n UT) = {1 / (factor * thermal):.2f} /V")
        assert 1.0 < factor < 3.0
        assert mid["gm_id"] == pytest.approx(1 / (factor * thermal), rel=0.03)

    # Check that n holds over temperature, which a table at the wrong temperature breaks
    assert max(factors.values()) / min(factors.values()) < 1.1


@pytest.mark.parametrize("device, shift", [("nfet_g5v0d10v5", -1), ("pfet_g5v0d10v5", 1)])
def test_kit_sf_section_gives_fast_nfet_and_slow_pfet(tmp_path, device, shift):
    # The kit labels sf as slow N and fast P, but for the 5 V devices its parameters do the reverse
    typical = built(device, "tt", 27).lookup("vth", 4.0, 4.0, 1.0, 1.2, 0.0)
    crossed = direct_op(tmp_path, device, "sf", 27, 4.0, 4.0, 1.0, 1.2, 0.0)["vth"]
    print(f"{device}: VTH {typical:.3f} V at tt and {crossed:.3f} V in the kit's sf section")
    assert shift * (crossed - typical) > 0.03


# Grid limits

@pytest.mark.parametrize("query, message", [
    (dict(vgs=-0.001), "VGS = -0.001 V is below the table's limit of 0 V"),
    (dict(vgs=1.001), "VGS = 1.001 V is above the table's limit of 1 V"),
    (dict(vds=0.099), "VDS = 0.099 V is below the table's limit of 0.1 V"),
    (dict(vds=0.501), "VDS = 0.501 V is above the table's limit of 0.5 V"),
    (dict(vsb=-0.001), "VSB = -0.001 V is below the table's limit of 0 V"),
    (dict(vsb=0.501), "VSB = 0.501 V is above the table's limit of 0.5 V"),
    (dict(l=1.5), "L = 1.5 um is not stored (stored: 1, 2)"),
    (dict(l=0.5), "L = 0.5 um is not stored"),
    (dict(w=2.0), "W = 2 um is not stored (stored: 1)"),
    (dict(vgs=float("nan")), "VGS = nan is not a number"),
])
def test_query_past_a_limit_fails(tmp_path, query, message):
    table = tables.Table.load(synthetic(tmp_path))
    where = dict(l=1.0, w=1.0, vgs=0.5, vds=0.3, vsb=0.25) | query
    print(f"querying {where}")
    with pytest.raises(tables.TableError, match=message.replace("(", r"\(").replace(")", r"\)")):
        table.point(**where)


def test_queries_at_the_limits_pass(tmp_path):
    table = tables.Table.load(synthetic(tmp_path))
    for where in (dict(vgs=0.0, vds=0.1, vsb=0.0), dict(vgs=1.0, vds=0.5, vsb=0.5)):
        assert table.point(2.0, 1.0, **where)["id"] > 0


def test_real_table_refuses_a_point_past_its_sweep():
    table = built("nfet_g5v0d10v5", "tt", 27)
    with pytest.raises(tables.TableError, match="VSB = 2.401 V is above the table's limit of 2.4 V"):
        table.point(4.0, 4.0, 0.8, 1.2, 2.401)
    with pytest.raises(tables.TableError, match="VGS = 3.301 V is above"):
        table.point(4.0, 4.0, 3.301, 1.2, 0.0)
    with pytest.raises(tables.TableError, match="VDS = 0.049 V is below"):
        table.point(4.0, 4.0, 1.0, 0.049, 0.0)


# Interpolation

def test_interpolation_is_exact_for_exponential_and_linear_data(tmp_path):
    table = tables.Table.load(synthetic(tmp_path))
    current = table.lookup("id", 1.0, 1.0, 0.55, 0.3, 0.25)
    expected = 1e-9 * math.exp(5.5) * math.exp(-1.25) * math.exp(0.15)
    assert current == pytest.approx(expected, rel=1e-5)
    assert table.lookup("vth", 1.0, 1.0, 0.55, 0.3, 0.25) == pytest.approx(0.875, rel=1e-6)
    gm = 20 * 1e-9 * math.exp(5) * math.exp(0.05)
    assert table.point(1.0, 1.0, 0.5, 0.1, 0.0)["ft"] == pytest.approx(gm / (2 * math.pi * 1e-14), rel=1e-5)


# gm/ID search

def test_gm_id_search_takes_the_falling_side_after_a_later_peak(tmp_path):
    rising_then_falling = [10, 20, 30, 25, 20, 15, 10, 8, 6, 4, 2]
    table = tables.Table.load(synthetic(tmp_path, rising_then_falling))
    found = table.at_gm_id(20.0, 1.0, 1.0, 0.3, 0.25)
    print(f"gm/ID 20 found at VGS {found['vgs']:.3f} V")
    assert found["vgs"] == pytest.approx(0.4)
    assert found["gm_id"] == pytest.approx(20.0, rel=1e-6)


def test_gm_id_search_with_the_peak_first(tmp_path):
    falling = [30, 25, 20, 15, 10, 8, 6, 4, 3, 2.5, 2]
    table = tables.Table.load(synthetic(tmp_path, falling))
    found = table.at_gm_id(22.5, 1.0, 1.0, 0.3, 0.25)

    # Expect the point where log(gm/ID) meets its target, as gm and ID interpolate in logarithm
    assert found["vgs"] == pytest.approx(0.1 + 0.1 * math.log(25 / 22.5) / math.log(25 / 20))
    assert found["gm_id"] == pytest.approx(22.5, rel=1e-6)
    assert table.at_gm_id(30.0, 1.0, 1.0, 0.3, 0.25)["vgs"] == pytest.approx(0.0, abs=1e-6)
    assert table.at_gm_id(2.0, 1.0, 1.0, 0.3, 0.25)["vgs"] == pytest.approx(1.0)


@pytest.mark.parametrize("curve, expected", [
    ([30, 20, 15, 18, 12, 10, 8, 6, 4, 3, 2], 0.3 + 0.1 * math.log(18 / 16) / math.log(18 / 12)),
    ([18, 12, 15, 30, 20, 10, 8, 6, 4, 3, 2], 0.4 + 0.1 * math.log(20 / 16) / math.log(20 / 10)),
])
def test_gm_id_search_takes_the_highest_crossing(tmp_path, curve, expected):
    table = tables.Table.load(synthetic(tmp_path, curve))
    found = table.at_gm_id(16.0, 1.0, 1.0, 0.3, 0.25)
    print(f"gm/ID 16 on {curve} found at VGS {found['vgs']:.4f} V")
    assert found["vgs"] == pytest.approx(expected)


@pytest.mark.parametrize("target, message", [
    (30.001, "gm/ID = 30.001 /V is above the largest, 30 /V at VGS = 0.2 V"),
    (float("nan"), "is not a positive number"),
    (1.999, "gm/ID = 1.999 /V is below the smallest, 2 /V at VGS = 1 V"),
    (0.0, "is not a positive number"),
])
def test_gm_id_search_past_its_range_fails(tmp_path, target, message):
    table = tables.Table.load(synthetic(tmp_path, [10, 20, 30, 25, 20, 15, 10, 8, 6, 4, 2]))
    with pytest.raises(tables.TableError, match=message):
        table.at_gm_id(target, 1.0, 1.0, 0.3, 0.25)


def test_gm_id_search_on_a_real_table_lands_on_its_target():
    table = built("nfet_g5v0d10v5", "tt", 27)
    found = table.at_gm_id(10.0, 4.0, 4.0, 1.2, 0.3)
    print(f"{table.path.stem}: gm/ID 10 /V at VGS {found['vgs']:.3f} V, ID/W {found['id_w']:.3g} A/um")
    assert found["gm_id"] == pytest.approx(10.0, rel=1e-6)
    assert found["vgs"] > found["vth"]

    # Take the highest of the three crossings, not those at the lowest currents
    found = table.at_gm_id(18.0, 4.0, 4.0, 1.2, 0.0)
    print(f"{table.path.stem}: gm/ID 18 /V at VGS {found['vgs']:.3f} V, ID/W {found['id_w']:.3g} A/um")
    assert 0.75 < found["vgs"] < 0.85


# Missing and garbled tables

def test_missing_table_names_it(tmp_path):
    synthetic(tmp_path)
    with pytest.raises(tables.TableError, match="no table nfet_g5v0d10v5_ss_27 in .*pacebias tables --device"):
        tables.load("nfet_g5v0d10v5", "ss", 27, tmp_path)
    with pytest.raises(tables.TableError, match="no table nfet_g5v0d10v5_tt_125"):
        tables.load("nfet_g5v0d10v5", "tt", 125, tmp_path)


def test_table_under_another_name_is_refused(tmp_path):
    path = synthetic(tmp_path)
    path.rename(tmp_path / "nfet_g5v0d10v5_ss_27.npz")
    with pytest.raises(tables.TableError, match="holds nfet_g5v0d10v5_tt_27, not nfet_g5v0d10v5_ss_27"):
        tables.load("nfet_g5v0d10v5", "ss", 27, tmp_path)


def test_garbled_table_fails():
    with pytest.raises(tables.TableError, match="table_garbled.npz: not a readable table"):
        tables.Table.load(CASES / "table_garbled.npz")


def test_truncated_table_fails(tmp_path):
    path = synthetic(tmp_path)
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.Table.load(path)


@pytest.mark.parametrize("change, message", [
    (lambda kept: kept.pop("gmb"), "not a readable table"),
    (lambda kept: kept.update(gm=kept["gm"][:, :, :, :, :-1]), "gm has shape"),
    (lambda kept: kept.update(settings=np.array('{"process": "tt", "temp": 27.0}')),
     "the settings do not name the device"),
])
def test_damaged_table_content_fails(tmp_path, change, message):
    path = synthetic(tmp_path)
    with np.load(path) as file:
        kept = {key: file[key] for key in file.files}
    change(kept)
    np.savez(path, **kept)
    with pytest.raises(tables.TableError, match=message):
        tables.Table.load(path)


def test_zero_current_makes_gm_id_an_error(tmp_path):
    table = tables.Table.load(synthetic(tmp_path))
    table.data["id"][0, 0] = 0.0
    with pytest.raises(tables.TableError, match="id is zero at this point"):
        table.point(1.0, 1.0, 0.5, 0.1, 0.0)
    with pytest.raises(tables.TableError, match="gm/ID is not defined along VGS"):
        table.at_gm_id(20.0, 1.0, 1.0, 0.1, 0.0)


def test_value_below_single_precision_is_refused(tmp_path):
    table = tables.Table.load(synthetic(tmp_path))
    data = dict(table.data)
    data["id"] = data["id"].copy()
    data["id"][0, 0, 0, 0, 0] = 1e-40
    with pytest.raises(tables.TableError, match="id holds values outside single precision"):
        tables.save(tmp_path / "small.npz", table.settings, table.vgs, data)
    assert not (tmp_path / "small.npz").exists()


def test_garbled_raw_file_fails():
    with pytest.raises(tables.TableError, match="table_truncated.raw: not a readable raw file"):
        tables.read_raw(CASES / "table_truncated.raw")


# Building

TINY = tables.Sweep(lengths=(4.0,), widths=(4.0,), vgs_stop=0.1, vgs_step=0.025, vds=(1.2,), vsb=(0.0, 0.3))


def test_unchanged_table_is_not_rebuilt(tmp_path):
    print("building a one-device table twice, then with another sweep")
    first = tables.build("nfet_g5v0d10v5", "tt", 27, tmp_path, sweep=TINY).state
    path = tmp_path / "nfet_g5v0d10v5_tt_27.npz"
    stamp = path.stat().st_mtime_ns
    second = tables.build("nfet_g5v0d10v5", "tt", 27, tmp_path, sweep=TINY).state
    assert (first, second) == ("built", "up to date")
    assert path.stat().st_mtime_ns == stamp

    # Rebuild after a change of the sweep
    wider = tables.Sweep(**(tables.asdict(TINY) | {"vsb": (0.0, 0.4)}))
    assert tables.build("nfet_g5v0d10v5", "tt", 27, tmp_path, sweep=wider).state == "built"
    table = tables.Table.load(path)
    assert list(table.vsb) == [0.0, 0.4]
    assert table.settings["ngspice"].startswith("ngspice-")
    assert table.settings["library"].endswith("libs.tech/combined/sky130.lib.spice")
    assert table.settings["kit"].startswith("open_pdks ")


def test_pool_builds_each_table_once_in_worker_folders(tmp_path):
    lines = []
    jobs = [("nfet_g5v0d10v5", "tt", 27), ("pfet_g5v0d10v5", "tt", 27), ("nfet_g5v0d10v5", "tt", 27.0)]
    states = tables.build_many(jobs, tmp_path, workers=2, sweep=TINY, log=lines.append)
    print("\n".join(lines))
    assert sorted(states) == ["nfet_g5v0d10v5_tt_27", "pfet_g5v0d10v5_tt_27"]
    assert lines[0] == f"tables: 2 tables on 2 workers into {tmp_path}"
    assert all(re.match(r"tables: \[\d/2\] \w+_tt_27 built, worker [12], ", line) for line in lines[1:])
    assert sorted(entry.name for entry in tmp_path.iterdir()) == [
        "nfet_g5v0d10v5_tt_27.npz", "pfet_g5v0d10v5_tt_27.npz"]


def test_interrupted_write_leaves_the_old_table(tmp_path, monkeypatch):
    path = synthetic(tmp_path)
    before = path.read_bytes()
    table = tables.Table.load(path)

    def interrupted(file, **arrays):
        file.write(b"PK\x03\x04 partial")
        raise KeyboardInterrupt

    monkeypatch.setattr(tables.np, "savez_compressed", interrupted)
    with pytest.raises(KeyboardInterrupt):
        tables.save(path, table.settings, table.vgs, table.data)
    assert path.read_bytes() == before
    assert [entry.name for entry in tmp_path.iterdir()] == [path.name]


def test_kit_named_nokit_fails(capsys):
    status = cli.main(["tables", "--kit", "nokit", "--process", "tt", "--temp", "27"])
    assert status == 2
    assert "no kit nokit under PDK_ROOT" in capsys.readouterr().err


@pytest.mark.parametrize("temp", [-40.1, 125.1])
def test_temperature_past_the_range_fails(tmp_path, temp):
    with pytest.raises(tables.TableError, match=f"{temp:g} C is outside the tables' range of -40 to 125 C"):
        tables.build("nfet_g5v0d10v5", "tt", temp, tmp_path, sweep=TINY)
    assert not any(tmp_path.iterdir())


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(tables.TableError, match="nongspice is not installed"):
        tables.build("nfet_g5v0d10v5", "tt", 27, tmp_path, sweep=TINY, ngspice="nongspice")


@pytest.mark.parametrize("arguments, message", [
    (["tables", "--jobs", "0"], "--jobs 0: give at least one worker"),
    (["tables", "--all", "--process", "tt"], "--all builds every table"),
])
def test_tables_command_refuses_bad_options(capsys, arguments, message):
    assert cli.main(arguments) == 2
    assert message in capsys.readouterr().err


def test_lookup_command_prints_a_point(capsys):
    built("nfet_g5v0d10v5", "tt", 27)
    status = cli.main(["lookup", "nfet_g5v0d10v5", "tt", "27", "--l", "4", "--w", "4", "--vds", "1.2",
                       "--vsb", "0.3", "--gm-id", "15", "--tables", str(BUILT)])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert "gm_id  = 15 /V" in output
