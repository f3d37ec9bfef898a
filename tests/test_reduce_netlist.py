import pytest

from iliref.reduce_netlist import NetlistError, ground_small_couplings, main, merge, spice_number

FINGERS = """.subckt cell A B G VSS
X1 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X2 B G A VSS sg13_lv_nmos ad=0.5p pd=3u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 A VSS B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 A B VSS rppd l=19.85u w=2u b=0
.ends cell
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def params(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_spice_numbers():
    assert spice_number("0.38p") == pytest.approx(0.38e-12)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("2.5e-15") == pytest.approx(2.5e-15)
    with pytest.raises(NetlistError):
        spice_number("two")


def test_fingers_merge_with_swapped_ends():
    text, count = merge(FINGERS)
    found = devices(text)
    assert count == 2
    assert set(found) == {"X1", "X3", "X4"}
    merged = params(found["X1"])
    assert float(merged["w"]) == pytest.approx(4e-6)
    assert merged["ng"] == "2"
    # X2 runs from B to A, so its source area is X1's drain side
    assert float(merged["ad"]) == pytest.approx(0.76e-12)
    assert float(merged["as"]) == pytest.approx(1.0e-12)
    assert float(merged["pd"]) == pytest.approx(4.76e-6)
    assert merged["pre_layout"] == "0"


def test_other_gate_stays_apart():
    found = devices(merge(FINGERS)[0])
    assert params(found["X3"])["ng"] == "1"
    assert found["X4"] == "X4 A B VSS rppd l=19.85u w=2u b=0"


def test_small_coupling_goes_to_ground():
    text, moved = ground_small_couplings("C1 A B 0.05f\nC2 A B 0.2f\nC3 A VSS 0.01f\n")
    lines = text.splitlines()
    assert moved == 1
    assert "C1a A VSS 0.05f" in lines and "C1b B VSS 0.05f" in lines
    assert "C2 A B 0.2f" in lines
    assert "C3 A VSS 0.01f" in lines


def test_garbled_lines_fail():
    with pytest.raises(NetlistError):
        merge("X1 A G B VSS sg13_lv_nmos w=2u\n")
    with pytest.raises(NetlistError):
        merge("X1 A G B VSS sg13_lv_nmos w l=0.13u\n")
    with pytest.raises(NetlistError):
        ground_small_couplings("C1 A B\n")
    with pytest.raises(NetlistError):
        ground_small_couplings("C1 A B tiny\n")


def test_missing_or_empty_input_fails(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    assert main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_whole_file(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(FINGERS + "C9 A G 0.02f\n")
    target = tmp_path / "reduced.spice"
    assert main([str(source), str(target)]) == 0
    text = target.read_text()
    assert "C9a A VSS 0.02f" in text and "X2" not in text
