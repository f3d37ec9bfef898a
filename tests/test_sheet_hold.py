import math
from pathlib import Path

import pytest

from iliref import sheet_hold, sheet_table

CASES = Path(__file__).parent / "cases" / "sheet_hold"
CELLS = (CASES / "cells.spice").read_text()
SHEET = 260.0 * math.exp(0.05)
HELD = {
    "r1r2": {"X3", "X7", "X12", "X14", "Xr1_fixed_1", "Xr2_fixed_1"},
    "rp": {"X20", "X22", "Xrp_fixed_1"},
    "r3": {"Xr3_1", "Xr3h_1"},
    "rout": {"Xrout_1"},
    "mirror": {"XRA"},
    "opamp": {"XRB"},
    "bias": {"XRS1"},
}


def changed(before, after):
    """Names of the lines that differ, and the lines of after that are new."""
    old = set(before.splitlines())
    new = [line for line in after.splitlines() if line not in old]
    return {line.split()[0] for line in new}, new


def test_ladders_by_their_nets():
    found = {name: hold for _, name, hold in sheet_hold.classify(CELLS)}
    assert found["X7"] == "r1r2" and found["X14"] == "r1r2"
    assert found["X22"] == "rp"
    assert found["X30"] == "dummy"


def lengths(text):
    found = {}
    for line in text.replace("\n+", "").splitlines():
        if " rppd " in line:
            found[line.split()[0]] = sheet_hold.spice_number(line.split(" l=")[1].split()[0])
    return found


@pytest.mark.parametrize("hold", sorted(HELD))
def test_held_block_scaled_and_nothing_else(hold):
    text, count = sheet_hold.hold_lengths(CELLS, hold, SHEET)
    names, _ = changed(CELLS, text)
    assert names == HELD[hold]
    assert count == len(HELD[hold])
    before, after = lengths(CELLS), lengths(text)
    for name in HELD[hold]:
        assert after[name] / before[name] == pytest.approx(math.exp(-0.05), rel=1e-8)


def test_continuation_line_joins_its_element():
    text, _ = sheet_hold.hold_lengths(CELLS, "mirror", SHEET)
    (line,) = [line for line in text.splitlines() if line.startswith("XRA")]
    assert line.endswith("; 44.2 kOhm")
    assert f"l={337.5e-6 * 260 / SHEET:.9g}" in line
    assert not any(line.startswith("+ l=337.5u") for line in text.splitlines())


def test_comments_kept_on_held_lines():
    text, _ = sheet_hold.hold_lengths(CELLS, "opamp", SHEET)
    assert f"XRB SB VSS VSS rppd w=2u l={693e-6 * 260 / SHEET:.9g} b=0 $ 90 kOhm" in text.splitlines()


def test_none_held_leaves_the_netlist():
    text, count = sheet_hold.hold_lengths(CELLS, "none", SHEET)
    assert count == 0
    assert text == CELLS


def test_unknown_or_absent_block_fails():
    with pytest.raises(sheet_hold.HoldError):
        sheet_hold.hold_lengths(CELLS, "ladders", SHEET)
    without_bias = CELLS.replace("XRS1 RS RSM VSS rppd w=2u l=423u b=0\n", "")
    with pytest.raises(sheet_hold.HoldError):
        sheet_hold.hold_lengths(without_bias, "bias", SHEET)


def test_unclassified_element_fails():
    stray = CELLS.replace(".ends iliref_res", "Xnokit_1 A B VSS rppd w=2u l=1u b=0\n.ends iliref_res")
    with pytest.raises(sheet_hold.HoldError):
        sheet_hold.classify(stray)
    floating = CELLS.replace("X40 DN", "X41 net_9 net_8 VSS rppd l=1u w=2u b=0\nX40 DN")
    with pytest.raises(sheet_hold.HoldError):
        sheet_hold.classify(floating)


def test_bent_element_fails():
    bent = CELLS.replace("Xrout_1 VREF VSS VSS rppd w=2u l=19.85u b=0", "Xrout_1 VREF VSS VSS rppd w=2u l=19.85u b=1")
    with pytest.raises(sheet_hold.HoldError):
        sheet_hold.hold_lengths(bent, "rout", SHEET)


def test_hold_from_environment():
    assert sheet_hold.hold_from_environment({}) == "none"
    assert sheet_hold.hold_from_environment({"SIGNOFF_HOLD": "rp"}) == "rp"
    with pytest.raises(sheet_hold.HoldError):
        sheet_hold.hold_from_environment({"SIGNOFF_HOLD": "r1"})


def test_spice_numbers():
    assert sheet_hold.spice_number("19.85u") == pytest.approx(19.85e-6)
    assert sheet_hold.spice_number("1.88819041e-05") == pytest.approx(1.88819041e-05)
    assert sheet_hold.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(sheet_hold.HoldError):
        sheet_hold.spice_number("19.85um2")


def test_ratio_resistors_held_together():
    text, count = sheet_hold.hold_lengths(CELLS, "ratios", SHEET)
    names, _ = changed(CELLS, text)
    assert names == HELD["r1r2"] | HELD["rp"] | HELD["r3"] | HELD["rout"]
    assert count == len(names)


# SENSITIVITY TABLE
def write_run(root, hold, slope, fixed_slope, extra=""):
    folder = root / f"tt_hold_{hold}"
    folder.mkdir(parents=True)
    folder.joinpath("command.log").write_text(
        f"held block: {hold}\ncode_low = 17\ncode_high = 15\nends_low_mv = {-slope * 0.05}\n"
        f"ends_high_mv = {slope * 0.05}\nends_per_ln_r_mv = {slope}\nends_fixed_per_ln_r_mv = {fixed_slope}\n"
        f"vref_fixed_per_ln_r_mv = -20.0\n{extra}"
    )


def test_table_shares(tmp_path):
    slopes = {"none": -28.0, "r1r2": -104.0, "rp": 70.0, "r3": -20.0, "rout": -28.0, "mirror": -27.0,
              "opamp": -28.5, "bias": -26.0, "ratios": -3.0}
    for hold, slope in slopes.items():
        write_run(tmp_path, hold, slope, slope / 2)
    runs = {hold: sheet_table.read_run(tmp_path / f"tt_hold_{hold}") for hold in slopes}
    share = sheet_table.shares(runs)
    assert share["r1r2"] == pytest.approx(76.0)
    assert share["rp"] == pytest.approx(-98.0)
    assert share["ratios"] == pytest.approx(-25.0)
    assert sheet_table.shares(runs, "ends_fixed_per_ln_r_mv")["rp"] == pytest.approx(-49.0)
    assert sheet_table.main([str(tmp_path)]) == 0


@pytest.mark.parametrize("extra,drop", [("bench_sheet: ngspice exited with 1\n", None), ("", "ends_per_ln_r_mv")])
def test_table_refuses_failed_or_short_runs(tmp_path, extra, drop):
    write_run(tmp_path, "none", -28.0, -14.0, extra)
    log = tmp_path / "tt_hold_none" / "command.log"
    if drop:
        log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith(drop)))
    with pytest.raises(sheet_table.TableError):
        sheet_table.read_run(tmp_path / "tt_hold_none")


def test_table_refuses_garbled_figure(tmp_path):
    write_run(tmp_path, "none", -28.0, -14.0)
    log = tmp_path / "tt_hold_none" / "command.log"
    log.write_text(log.read_text().replace("ends_per_ln_r_mv = -28.0", "ends_per_ln_r_mv = -28.O"))
    with pytest.raises(sheet_table.TableError):
        sheet_table.read_run(tmp_path / "tt_hold_none")
