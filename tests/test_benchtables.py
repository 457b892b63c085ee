"""Tests of the table build bench"""

import pytest

from pacebias import benchtables, tables


@pytest.mark.parametrize("load, count, cores, expected", [
    (8.0, 10, 8, 16.0),
    (8.0, 10, 2, 40.0),
    (8.0, 10, 10, 8.0),
    (8.0, 10, 11, 8.0),
    (8.0, 1, 1, 8.0),
])
def test_bound_counts_one_model_load_per_table_and_core(load, count, cores, expected):
    assert benchtables.bound(load, count, cores) == expected


@pytest.mark.parametrize("load, count, cores", [(8.0, 10, 0), (0.0, 10, 2), (8.0, 0, 2), (float("nan"), 10, 2)])
def test_bound_refuses_a_bad_input(load, count, cores):
    with pytest.raises(tables.TableError, match="a bound needs"):
        benchtables.bound(load, count, cores)


def test_largest_peak_in_either_order():
    small, large = tables.Built("built", 80.0), tables.Built("built", 95.0)
    assert benchtables.largest({"a": small, "b": large}) == 95.0
    assert benchtables.largest({"a": large, "b": small}) == 95.0
    assert benchtables.largest({"a": large, "b": tables.Built("up to date", 0.0)}) == 95.0


def test_largest_without_a_built_table_fails():
    with pytest.raises(tables.TableError, match="no table was built"):
        benchtables.largest({"a": tables.Built("up to date", 0.0)})


def test_model_load_without_simulator_fails(tmp_path):
    with pytest.raises(tables.TableError, match="nongspice is not installed"):
        benchtables.model_load(tmp_path, ngspice="nongspice")


def test_model_load_with_kit_nokit_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no kit nokit"):
        benchtables.model_load(tmp_path, kit="nokit")
