import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# SG13G2 LAYERS
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

GDS_HEADER = b"\x00\x06\x00\x02"  # first record of every GDSII stream

# LATCH-UP LIMITS
TIE_REACH_UM = 20.0
DISK_SIDES = 128  # inscribed polygon that stands in for the 20 um circle


# WIDE-LINE SPACE LIMITS
@dataclass(frozen=True)
class WideSpaceRule:
    name: str
    layer: str
    width_um: float  # a line wider than this is wide
    run_um: float  # parallel run must exceed this
    space_um: float


WIDE_SPACE_RULES = (
    WideSpaceRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    WideSpaceRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *(WideSpaceRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)),
    *(WideSpaceRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)),
    WideSpaceRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
)


class LayoutRulesError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    location: str  # in um
    detail: str

    def __str__(self):
        number, datatype = LAYERS[self.layer]
        return f"{self.rule} {self.layer} {number}/{datatype} at {self.location}: {self.detail}"


# GDS INPUT
def read_top_cell(path, top_name=None):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutRulesError(f"cannot read GDS {path}: {error}") from error
    if head != GDS_HEADER:
        raise LayoutRulesError(f"{path} is not a GDSII stream (no HEADER record at the start)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutRulesError(f"garbled GDS {path}: {error}") from error
    if layout.dbu <= 0:
        raise LayoutRulesError(f"{path} has a database unit of {layout.dbu} um")

    tops = [cell.name for cell in layout.top_cells()]
    if top_name is None:
        if len(tops) != 1:
            raise LayoutRulesError(
                f"{path} has {len(tops)} top cells ({', '.join(tops) or 'none'}), name the one to check")
        top_name = tops[0]
    cell = layout.cell(top_name)
    if cell is None:
        raise LayoutRulesError(f"{path} has no cell {top_name} (top cells: {', '.join(tops) or 'none'})")
    return layout, cell


def layer_region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# FORMATTING
def um(layout, value):
    return f"{value * layout.dbu:.3f}"


def box_location(layout, box):
    return (f"({um(layout, box.left)}, {um(layout, box.bottom)})"
            f"-({um(layout, box.right)}, {um(layout, box.top)}) um")


def point_location(layout, point):
    return f"({um(layout, point.x)}, {um(layout, point.y)}) um"


# LATCH-UP CHECK
def disk(radius):
    # Vertices are truncated toward the centre, so the polygon stays inside the circle.
    points = []
    for step in range(DISK_SIDES):
        angle = 2 * math.pi * step / DISK_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def check_latchup(layout, regions):
    activ = regions["Activ"]
    psd = regions["pSD"]
    no_pwell = regions["NWell"] + regions["PWell.block"]
    contacts = regions["Cont"] & regions["Metal1"]

    n_plus = activ - psd - regions["nSD.block"] - no_pwell
    taps = (activ & psd) - no_pwell
    ties = taps.interacting(contacts & taps)

    # The reach is each tie's Minkowski sum with an inscribed polygon rather than a sized
    # tie. Sizing keeps square corners by default and cuts an octagon around the circle in
    # mode 1, and these would pass N+ as far as 28.3 or 21.6 um from a tie. The inscribed
    # polygon errs the other way, by under 10 nm.
    reach = ties.minkowski_sum(disk(round(TIE_REACH_UM / layout.dbu)))
    beyond = n_plus - reach

    violations = [
        Violation("LU.b", "Activ", box_location(layout, polygon.bbox()),
                  f"N+ active outside the n-well is more than {TIE_REACH_UM:g} um from a substrate tie")
        for polygon in beyond.each_merged()
    ]
    note = f"LU.b on {n_plus.count()} N+ areas against {ties.count()} ties"
    return violations, note


# WIDE-LINE SPACE CHECK
def check_wide_space(layout, rule, regions):
    dbu = layout.dbu
    metal = regions[rule.layer]
    source = metal - regions["IND"] if rule.layer == "TopMetal2" else metal  # TM2.bR stops at inductors
    half_width = round(rule.width_um / 2 / dbu)
    wide = source.sized(-half_width).sized(half_width)

    # Wide parts are checked among themselves apart from the rest. Checked against the
    # whole layer, the edges that the layer shares with its wide parts shield every gap
    # between two wide lines, so those gaps would go unmeasured.
    space = round(rule.space_um / dbu)
    run = round(rule.run_um / dbu) + 1
    pairs = (metal - wide).separation_check(wide, space, False, db.Metrics.Projection, None, run, None)
    pairs += wide.space_check(space, False, db.Metrics.Projection, None, run, None)

    violations = []
    for pair in pairs.each():
        overlap = min(pair.first.length(), pair.second.length())
        violations.append(Violation(
            rule.name, rule.layer, point_location(layout, pair.bbox().center()),
            f"space {um(layout, pair.distance())} um over a {um(layout, overlap)} um run beside a line "
            f"wider than {rule.width_um:g} um, minimum {rule.space_um:g} um"))
    return violations


# RUN
def check(path, top_name=None):
    layout, cell = read_top_cell(path, top_name)
    regions = {name: layer_region(layout, cell, name) for name in LAYERS}
    if all(region.is_empty() for region in regions.values()):
        raise LayoutRulesError(f"cell {cell.name} of {path} has no shapes on any checked layer")

    violations, note = check_latchup(layout, regions)
    for rule in WIDE_SPACE_RULES:
        violations += check_wide_space(layout, rule, regions)

    empty = [name for name, region in regions.items() if region.is_empty()]
    notes = [note, f"{len(WIDE_SPACE_RULES)} wide-line space rules"]
    if empty:
        notes.append(f"no shapes on {', '.join(empty)}")
    return cell.name, violations, notes


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m iliref.layout_rules",
        description="Check LU.b and the wide-line space rules of SG13G2 on a GDS.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("top", nargs="?", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        top, violations, notes = check(args.gds, args.top)
    except LayoutRulesError as error:
        print(f"layout rules: error: {error}", file=sys.stderr)
        return 2

    for violation in violations:
        print(violation)
    verdict = "FAIL" if violations else "pass"
    print(f"layout rules: {verdict}, {len(violations)} violations in {top} of {args.gds} "
          f"({'; '.join(notes)})")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
