import math
from pathlib import Path

import pytest

from iliref import sheet_hold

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
