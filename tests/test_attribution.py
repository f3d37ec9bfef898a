import math
from pathlib import Path

import pytest

from iliref import attribution, mismatch_groups, spice

CASES = Path(__file__).parent / "cases"
CELLS = (CASES / "mismatch_cells.spice").read_text()


def switched_off(text):
    return {line.split()[0] for line in text.splitlines() if line.rstrip().endswith("mm_ok=0")}


# DEVICE GROUPS
def test_core_devices_by_their_nets():
    assert mismatch_groups.core_group(["B", "K2", "K2", "K2"], "sg13_lv_pmos") == "dtmost"
    assert mismatch_groups.core_group(["A", "VSS", "VSS", "VSS"], "sg13_lv_pmos") == "dtmost"
    assert mismatch_groups.core_group(["TAIL", "A", "DN", "TAIL"], "sg13_lv_pmos") == "pair"
    assert mismatch_groups.core_group(["xg", "TRIM3", "VDD", "VDD"], "sg13_lv_pmos") == "resistors"
    assert mismatch_groups.core_group(["n4", "gate1", "n3", "VSS"], "sg13_lv_nmos") == "resistors"


def test_keep_pair_only():
    text, counts = mismatch_groups.keep_mismatch(CELLS, ("pair",))
    assert counts == {"mirror": 2, "opamp": 2, "dtmost": 2, "pair": 2, "resistors": 2, "bias": 0}
    assert switched_off(text) == {"X0", "X82", "X1", "X3", "XSA", "XCA", "XT", "XCC"}
    # the continuation line joins its device, and comments are dropped before the flag
    assert "X184 TAIL A DN TAIL sg13_lv_pmos w=4e-05 l=7.5u ng=4 pre_layout=0" in text
    assert "XSA SA VG VDD VDD sg13_lv_pmos w=16u l=8u ng=2 mm_ok=0" in text


def test_keep_two_groups_in_either_order():
    first, _ = mismatch_groups.keep_mismatch(CELLS, ("mirror", "opamp"))
    second, _ = mismatch_groups.keep_mismatch(CELLS, ("opamp", "mirror"))
    assert first == second
    assert switched_off(first) == {"X0", "X82", "X184", "X56", "X1", "X3"}


def test_unknown_or_absent_group_fails():
    with pytest.raises(mismatch_groups.GroupError):
        mismatch_groups.keep_mismatch(CELLS, ("mirrors",))
    with pytest.raises(mismatch_groups.GroupError):
        mismatch_groups.keep_mismatch(CELLS, ("bias",))


def test_device_of_an_unknown_block_fails():
    with pytest.raises(mismatch_groups.GroupError):
        mismatch_groups.keep_mismatch(".subckt nokit_block A B\nX1 A B B B sg13_lv_pmos w=1u l=1u\n.ends\n", ("pair",))


def test_groups_from_environment():
    assert mismatch_groups.groups_from_environment({}) is None
    assert mismatch_groups.groups_from_environment({"MISMATCH_GROUPS": "pair, dtmost"}) == ("pair", "dtmost")
    assert mismatch_groups.groups_from_environment({"MISMATCH_GROUPS": "all"}) == mismatch_groups.GROUPS


def test_bench_netlist_replaced(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    bench = spice.Bench(tmp_path, tmp_path / "header.spice", netlist, "slow", 1.05, -40.0)
    assert mismatch_groups.apply_to_bench(bench, {}) is bench
    kept = mismatch_groups.apply_to_bench(bench, {"MISMATCH_GROUPS": "dtmost"})
    assert kept.netlist == tmp_path / mismatch_groups.GROUPS_FILE
    assert switched_off(kept.netlist.read_text()) == {"X184", "X56", "X1", "X3", "XSA", "XCA", "XT", "XCC"}


# SUMMARY
def test_sample_figures_skip_the_nominal_run():
    records = attribution.sample_figures(CASES / "attribution" / "pair")
    assert list(records) == ["slow"]
    assert [sample["ends_mv"] for sample in records["slow"]] == [-2.1, -2.2, -2.3]


def test_summary_sigma_and_worst():
    rows = attribution.summary({"pair": attribution.sample_figures(CASES / "attribution" / "pair")})
    (row,) = rows
    assert row["ends_sigma_mv"] == pytest.approx(0.1)
    assert row["ppm_max"] == pytest.approx(93.5)
    assert row["ppm_mean"] == pytest.approx(92.5)
    assert row["over_100"] == 0


def test_sum_in_squares():
    rows = [{"group": "a", "corner": "slow", "ends_sigma_mv": 0.3}, {"group": "b", "corner": "slow", "ends_sigma_mv": 0.4}]
    assert attribution.squares_sum(rows, "slow", ("a", "b")) == pytest.approx(0.5)
    assert attribution.squares_sum(list(reversed(rows)), "slow", ("b", "a")) == pytest.approx(0.5)
    with pytest.raises(attribution.AttributionError):
        attribution.squares_sum(rows, "fast", ("a", "b"))


@pytest.mark.parametrize("name", ["garbled", "missing", "absent"])
def test_unreadable_runs_fail(name):
    with pytest.raises(attribution.AttributionError):
        attribution.sample_figures(CASES / "attribution" / name)


def test_sigma_needs_two_samples():
    assert attribution.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    with pytest.raises(attribution.AttributionError):
        attribution.sigma([1.0])


def test_core_device_of_no_known_kind_fails():
    with pytest.raises(mismatch_groups.GroupError):
        mismatch_groups.core_group(["A", "B", "VDD", "VDD"], "sg13_lv_pmos")


# SINGLE DEVICES AND BLOCKS
def test_keep_one_device_of_a_block():
    text, _ = mismatch_groups.keep_mismatch(CELLS, ("iliref_mirror.xsa",))
    assert switched_off(text) == {"X0", "X82", "X184", "X56", "X1", "X3", "XCA", "XT", "XCC"}


def test_keep_a_block_and_a_device_in_either_order():
    first, _ = mismatch_groups.keep_mismatch(CELLS, ("iliref_amp", "iliref_mirror.xca"))
    second, _ = mismatch_groups.keep_mismatch(CELLS, ("iliref_mirror.xca", "iliref_amp"))
    assert first == second
    assert switched_off(first) == {"X0", "X82", "X184", "X56", "X1", "X3", "XSA"}


def test_absent_device_fails():
    with pytest.raises(mismatch_groups.GroupError):
        mismatch_groups.keep_mismatch(CELLS, ("iliref_mirror.xnone",))
    with pytest.raises(mismatch_groups.GroupError):
        mismatch_groups.keep_mismatch(CELLS, ("iliref_bias",))
