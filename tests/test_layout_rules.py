import json
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from iliref.layout_rules import LAYERS, WIDE_SPACE_RULES, main

ROOT = Path(__file__).resolve().parent.parent


# LAYOUT BUILDERS
def write_gds(path, shapes, top="iliref_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, boxes in shapes.items():
        index = layout.layer(*LAYERS[name])
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x, y):
    return {"Activ": [(x, y, x + 2, y + 2)], "pSD": [(x - 0.5, y - 0.5, x + 2.5, y + 2.5)],
            "Cont": [(x + 0.9, y + 0.9, x + 1.06, y + 1.06)], "Metal1": [(x + 0.5, y + 0.5, x + 1.5, y + 1.5)]}


def n_plus_at(reach_x, reach_y=0.0):
    # N+ strip whose far corner is (reach_x, reach_y) um from the tie's corner
    shapes = tie(-2, -2)
    shapes["Activ"].append((reach_x - 1, reach_y - 1, reach_x, reach_y))
    return shapes


def lines(layer, wide, neighbour, run, gap, x=0.0):
    return {layer: [(x, 0, x + wide, run), (x + wide + gap, 0, x + wide + gap + neighbour, run)]}


def merge(*parts):
    shapes = {}
    for part in parts:
        for name, boxes in part.items():
            shapes.setdefault(name, []).extend(boxes)
    return shapes


def run_rules(capsys, path, *args):
    status = main([str(path), *args])
    output = capsys.readouterr()
    rules = [line.split()[0] for line in output.out.splitlines() if not line.startswith("layout rules:")]
    return status, rules, output


# PASSING LAYOUT
def test_clean_layout_passes(tmp_path, capsys):
    shapes = merge(
        n_plus_at(10),
        lines("Metal1", 1, 0.2, 2, 0.25, x=100),
        lines("Metal2", 1, 0.2, 2, 0.25, x=100),
        lines("Metal3", 11, 11, 12, 0.65, x=100),
        lines("TopMetal2", 6, 2, 60, 5.5, x=100),
    )
    status, rules, output = run_rules(capsys, write_gds(tmp_path / "clean.gds", shapes))
    assert (status, rules) == (0, [])
    assert "layout rules: pass, 0 violations in iliref_core" in output.out
    assert "LU.b on 1 N+ areas against 1 ties" in output.out


# LU.B
@pytest.mark.parametrize("reach_x, reach_y, rules", [
    (19, 0, []),
    (25, 0, ["LU.b"]),
    (13.5, 13.5, []),  # 19.1 um
    (15, 15, ["LU.b"]),  # 21.2 um, inside a 20 um square reach
    (19.4, 8, ["LU.b"]),  # 21.0 um, inside a 20 um octagon reach
])
def test_tie_reach(tmp_path, capsys, reach_x, reach_y, rules):
    status, found, _ = run_rules(capsys, write_gds(tmp_path / "tie.gds", n_plus_at(reach_x, reach_y)))
    assert (status, found) == (1 if rules else 0, rules)


def test_tie_needs_contact_to_metal1(tmp_path, capsys):
    shapes = n_plus_at(10)
    del shapes["Metal1"]
    status, found, _ = run_rules(capsys, write_gds(tmp_path / "tie.gds", shapes))
    assert (status, found) == (1, ["LU.b"])


def test_n_plus_in_nwell_needs_no_tie(tmp_path, capsys):
    shapes = merge(n_plus_at(30), {"NWell": [(25, -5, 35, 5)]})
    status, found, _ = run_rules(capsys, write_gds(tmp_path / "tie.gds", shapes))
    assert (status, found) == (0, [])


# WIDE-LINE SPACE
@pytest.mark.parametrize("layer, wide, neighbour, run, gap, rules", [
    ("Metal1", 1, 0.2, 2, 0.2, ["M1.e"]),
    ("Metal1", 1, 0.2, 2, 0.25, []),
    ("Metal1", 1, 1, 2, 0.2, ["M1.e"]),
    ("Metal1", 0.3, 0.2, 2, 0.2, []),  # not wider than 0.3 um
    ("Metal1", 1, 0.2, 1, 0.2, []),  # run not above 1 um
    ("Metal2", 1, 0.2, 2, 0.23, ["M2.e"]),
    ("Metal2", 1, 0.2, 2, 0.25, []),
    ("Metal5", 1, 0.2, 2, 0.23, ["M5.e"]),
    ("Metal4", 11, 11, 12, 0.5, ["M4.f"]),
    ("Metal4", 11, 11, 12, 0.65, []),
    ("TopMetal2", 6, 2, 60, 4, ["TM2.bR"]),
    ("TopMetal2", 6, 2, 60, 5.5, []),
    ("TopMetal2", 6, 2, 40, 4, []),
])
def test_wide_line_space(tmp_path, capsys, layer, wide, neighbour, run, gap, rules):
    shapes = merge(tie(-2, -2), lines(layer, wide, neighbour, run, gap, x=10))
    status, found, _ = run_rules(capsys, write_gds(tmp_path / "space.gds", shapes))
    assert (status, found) == (1 if rules else 0, rules)


def test_hook_of_wide_line(tmp_path, capsys):
    shapes = merge(tie(-2, -2), {"Metal1": [(10, 0, 11, 2), (11, 1.8, 11.36, 2), (11.2, 0, 11.36, 1.8)]})
    status, found, _ = run_rules(capsys, write_gds(tmp_path / "hook.gds", shapes))
    assert (status, found) == (1, ["M1.e"])


def test_topmetal2_inside_inductor(tmp_path, capsys):
    shapes = merge(tie(-2, -2), lines("TopMetal2", 6, 2, 60, 4, x=10), {"IND": [(5, -5, 30, 65)]})
    status, found, _ = run_rules(capsys, write_gds(tmp_path / "ind.gds", shapes))
    assert (status, found) == (0, [])


def test_violation_line(tmp_path, capsys):
    shapes = merge(tie(-2, -2), lines("Metal2", 1, 0.2, 2, 0.23, x=10))
    _, _, output = run_rules(capsys, write_gds(tmp_path / "space.gds", shapes))
    assert output.out.splitlines()[0] == (
        "M2.e Metal2 10/0 at (11.115, 1.000) um: space 0.230 um over a 2.000 um run"
        " beside a line wider than 0.39 um, minimum 0.24 um")
    assert output.out.splitlines()[-1].startswith("layout rules: FAIL, 1 violations in iliref_core")


# BAD INPUT
def garbled(path):
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


def two_tops(path):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("make, args, message", [
    (lambda path: path, [], "cannot read GDS"),
    (garbled, [], "is not a GDSII stream"),
    (lambda path: write_gds(path, tie(0, 0), top="other"), ["iliref_core"], "has no cell iliref_core"),
    (two_tops, [], "has 2 top cells"),
    (lambda path: write_gds(path, {}), [], "has no shapes on any checked layer"),
])
def test_bad_input_fails(tmp_path, capsys, make, args, message):
    status, found, output = run_rules(capsys, make(tmp_path / "bad.gds"), *args)
    assert (status, found) == (2, [])
    assert message in output.err


def test_truncated_gds_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "cut.gds", tie(0, 0))
    path.write_bytes(path.read_bytes()[:60])
    status, _, output = run_rules(capsys, path)
    assert status == 2
    assert "garbled GDS" in output.err


def test_module_exit_status(tmp_path):
    result = subprocess.run([sys.executable, "-m", "iliref.layout_rules", str(tmp_path / "none.gds")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "cannot read GDS" in result.stderr


# KIT AGREEMENT
def test_layers_and_values_match_kit():
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    layers_def = (tech / "drc" / "rule_decks" / "layers_def.drc").read_text()
    kit_layers = {match[0]: (int(match[1]), int(match[2]))
                  for match in re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", layers_def, re.M)}
    for name, layer in LAYERS.items():
        kit_name = name.lower().replace(".block", "_block") if ".block" in name else f"{name.lower()}_drw"
        assert kit_layers[kit_name] == layer, name

    values = json.loads((tech / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert values["LU_b"] == 20.0
    for rule in WIDE_SPACE_RULES:
        key = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}.get(rule.name, f"Mn_{rule.name[-1]}")
        assert (values[f"{key}_w"], values[f"{key}_cr"], values[key]) == \
            (rule.width_um, rule.run_um, rule.space_um), rule.name
