import math
import shutil
from pathlib import Path

import pytest

from iliref import noise_breakdown as nb
from iliref.spice import LogError, SimulationError

CASE = Path(__file__).parent / "cases" / "noise_breakdown"
D1_POWER = 4e-12 * math.log(100)
PAIR_POWER = 1e-12 * math.log(100)
SOURCE_POWER = 1e-14 * 99
RESISTOR_POWER = 2e-15 * 99


# SPECTRA CASE
# Each device's density follows a known law, so each group's power over 1 to 100 Hz is
# known: D1 4e-12 ln 100, the pair 1e-12 ln 100, a flat source unit and the resistor
# (two sources of 1e-15) as their density squared times 99 Hz.
FREQUENCIES = (1.0, 10.0, 100.0)
DEVICES = [
    ("onoise_n.xdut.xcore.x82.nsg13_lv_pmos", lambda f: 2e-6 / math.sqrt(f)),
    ("onoise_n.xdut.xcore.x82.nsg13_lv_pmos_flicker", lambda f: 2e-6 / math.sqrt(f)),
    ("onoise_n.xdut.xcore.x184.nsg13_lv_pmos", lambda f: 1e-6 / math.sqrt(f)),
    ("onoise_n.xdut.xcore.x184.nsg13_lv_pmos_flicker", lambda f: 1e-6 / math.sqrt(f)),
    ("onoise_n.xdut.xmirror.xsa.nsg13_lv_pmos", lambda f: 1e-7),
    ("onoise_n.xdut.xamp.xrsp.nr1", lambda f: math.sqrt(2e-15)),
    ("onoise_n.xdut.xamp.xrsp.nr1_body thermal noise", lambda f: math.sqrt(2e-15)),
    ("onoise_rsup", lambda f: 0.0),
]
TOTALS = ("onoise_n.xdut.xcore.x82.nsg13_lv_pmos", "onoise_n.xdut.xcore.x184.nsg13_lv_pmos",
          "onoise_n.xdut.xmirror.xsa.nsg13_lv_pmos", "onoise_n.xdut.xamp.xrsp.nr1", "onoise_rsup")


def write_spectra(path):
    """An ngspice ASCII rawfile of the noise plot, in the layout ngspice writes."""
    laws = dict(DEVICES)
    names = ["frequency", "inoise_spectrum"] + [name for name, _ in DEVICES] + ["onoise_spectrum"]
    lines = ["Title: * noise breakdown case", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCIES)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t" + ("frequency grid=3" if index == 0 else "voltage-density")
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(FREQUENCIES):
        total = math.sqrt(sum(laws[name](frequency) ** 2 for name in TOTALS))
        values = [frequency, 1.0] + [law(frequency) for _, law in DEVICES] + [total]
        lines.append(f" {point}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


@pytest.fixture
def folder(tmp_path):
    for name in ("cells.spice", "run.log"):
        shutil.copy(CASE / name, tmp_path / name)
    write_spectra(tmp_path / nb.SPECTRA)
    return tmp_path


# INTEGRATION
def test_flicker_band_known_answer():
    assert nb.band_power([1.0, 10.0, 100.0], [2.0, 0.2, 0.02]) == pytest.approx(2 * math.log(100))


def test_flat_and_rising_bands():
    assert nb.band_power([1.0, 3.0], [5.0, 5.0]) == pytest.approx(10.0)
    assert nb.band_power([1.0, 2.0], [1.0, 4.0]) == pytest.approx(7 / 3)


def test_zero_density_is_trapezoid():
    assert nb.band_power([1.0, 2.0, 3.0], [0.0, 0.0, 2.0]) == pytest.approx(1.0)


def test_falling_frequencies_fail():
    with pytest.raises(nb.BreakdownError):
        nb.band_power([10.0, 1.0], [1.0, 1.0])


# WHOLE CASE
def test_case_groups(folder):
    printed_uv, powers = nb.run(folder)
    assert printed_uv == pytest.approx(4.9208)
    assert powers["D1"] == pytest.approx(D1_POWER, rel=1e-9)
    assert powers["input pair, A side"] == pytest.approx(PAIR_POWER, rel=1e-9)
    assert powers["source unit A (XSA)"] == pytest.approx(SOURCE_POWER, rel=1e-9)
    assert powers["op-amp sink resistors"] == pytest.approx(RESISTOR_POWER, rel=1e-9)
    assert powers["bench"] == 0
    assert "input pair, B side" not in powers
    assert sum(powers.values()) == pytest.approx(D1_POWER + PAIR_POWER + SOURCE_POWER + RESISTOR_POWER)


def test_table_orders_and_sums(folder):
    printed_uv, powers = nb.run(folder)
    text = nb.table(printed_uv, powers)
    lines = text.splitlines()
    pair_a = next(line for line in lines if line.startswith("input pair, A side"))
    d1 = next(line for line in lines if line.startswith("D1 "))
    assert lines.index(pair_a) < lines.index(d1)
    assert float(d1.split()[1]) == pytest.approx(1e6 * math.sqrt(D1_POWER), abs=0.01)
    assert d1.split()[2] == f"{100 * D1_POWER / sum(powers.values()):.1f}%"
    assert "sum of groups" in text


def test_main_writes_table(folder, capsys):
    assert nb.main([str(folder)]) == 0
    assert (folder / "breakdown.txt").read_text().startswith("group")


# GROUPS
CORE = {
    "x82": (["A", "VSS", "VSS", "VSS"], "sg13_lv_pmos"),
    "x0": (["B", "K2", "K2", "K2"], "sg13_lv_pmos"),
    "x7": (["C", "VSS", "VSS", "VSS"], "sg13_lv_pmos"),
    "x184": (["TAIL", "A", "DN", "TAIL"], "sg13_lv_pmos"),
    "x200": (["DP", "B", "TAIL", "TAIL"], "sg13_lv_pmos"),
    "x56": (["TAIL", "TAIL", "TAIL", "TAIL"], "sg13_lv_pmos"),
    "x5": (["VSS", "VSS", "VSS", "VSS"], "sg13_lv_pmos"),
    "x25": (["XLADDERS_GATE3", "TRIM3", "VDD", "VDD"], "sg13_lv_pmos"),
    "x3": (["NET_1", "XLADDERS_R1_N4", "VSS"], "rppd"),
    "x9": (["A", "B", "K2", "VSS"], "sg13_lv_pmos"),
}


@pytest.mark.parametrize("device, group", [
    ("n.xdut.xcore.x82.nsg13_lv_pmos", "D1"),
    ("n.xdut.xcore.x0.nsg13_lv_pmos", "D2 array"),
    ("n.xdut.xcore.x7.nsg13_lv_pmos", "D3 fingers"),
    ("n.xdut.xcore.x184.nsg13_lv_pmos", "input pair, A side"),
    ("n.xdut.xcore.x200.nsg13_lv_pmos", "input pair, B side"),
    ("n.xdut.xcore.x56.nsg13_lv_pmos", "dummies"),
    ("n.xdut.xcore.x5.nsg13_lv_pmos", "dummies"),
    ("n.xdut.xcore.x25.nsg13_lv_pmos", "trim ladders"),
    ("n.xdut.xcore.x3.nr1", "trim ladders"),
    ("n.xdut.xcore.xladders.xr1_seg0_1.nr1", "trim ladders"),
    ("r.xdut.xcore.rfloat12", "floating-net ties"),
    ("n.xdut.xamp.xlp.nsg13_lv_pmos", "op-amp loads"),
    ("n.xdut.xamp.xcc.r1", "compensation"),
    ("n.xdut.xmirror.xcc.nsg13_lv_pmos", "source cascodes"),
    ("n.xdut.xmirror.xsb2.nsg13_lv_pmos", "source unit B2 (XSB2)"),
    ("n.xdut.xres.xrout_12a.nr1", "ROUT"),
    ("n.xdut.xres.xr1_fixed_3.nr1", "R1, R2 and RP fixed parts"),
    ("n.xdut.xres.xr3h_2.nr1", "R3 and R3/2"),
    ("n.xdut.xbias.xp2.nsg13_lv_pmos", "bias generator"),
    ("n.xdut.xstart.xcd.nsg13_lv_pmos", "start-up"),
    ("n.xlone.nr1", "bench"),
    ("rt3", "bench"),
])
def test_group_of(device, group):
    assert nb.group_of(device, CORE) == group


@pytest.mark.parametrize("device", [
    "n.xdut.xcore.x9.nsg13_lv_pmos",       # on A and B: no group
    "n.xdut.xcore.x999.nsg13_lv_pmos",     # not in the netlist
    "n.xdut.xamp.xnew.nsg13_lv_pmos",
    "n.xdut.xnew.x1.nsg13_lv_pmos",
    "n.xother.x1.nsg13_lv_pmos",
])
def test_device_without_group_fails(device):
    with pytest.raises(nb.BreakdownError):
        nb.group_of(device, CORE)


def test_device_sources_are_not_totals():
    names = ["frequency", "onoise_n.a.b", "onoise_n.a.b_flicker", "onoise_n.a.b_body thermal noise",
             "onoise_n.a.bc", "onoise_spectrum"]
    assert [names[index] for index in nb.device_totals(names)] == ["onoise_n.a.b", "onoise_n.a.bc"]


# BROKEN INPUTS
def test_missing_spectra_fail(folder):
    (folder / nb.SPECTRA).unlink()
    with pytest.raises(nb.BreakdownError):
        nb.run(folder)


def test_truncated_spectra_fail(folder):
    path = folder / nb.SPECTRA
    path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(nb.BreakdownError):
        nb.run(folder)


# a garbled value, another plot, and a device's source counted as a device of its own,
# which adds power that the total does not have
@pytest.mark.parametrize("old, new", [
    ("e-06", "e-0x"),
    ("Noise Spectral Density Curves", "Integrated Noise"),
    ("x82.nsg13_lv_pmos_flicker", "x83.nsg13_lv_pmos"),
])
def test_altered_spectra_fail(folder, old, new):
    path = folder / nb.SPECTRA
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(nb.BreakdownError):
        nb.run(folder)


def test_printed_total_must_agree(folder):
    path = folder / "run.log"
    path.write_text(path.read_text().replace("noise_low_uv = 4.9208", "noise_low_uv = 9.8416"))
    with pytest.raises(nb.BreakdownError):
        nb.run(folder)


def test_missing_printed_total_fails(folder):
    path = folder / "run.log"
    path.write_text(path.read_text().replace("noise_low_uv = 4.9208\n", ""))
    with pytest.raises(LogError):
        nb.run(folder)


def test_ngspice_error_fails(folder):
    path = folder / "run.log"
    path.write_text("Error: no such vector onoise_total\n" + path.read_text())
    with pytest.raises(SimulationError):
        nb.run(folder)


def test_main_reports_failure(folder, capsys):
    (folder / "cells.spice").unlink()
    assert nb.main([str(folder)]) == 1
    assert "cells.spice" in capsys.readouterr().err
