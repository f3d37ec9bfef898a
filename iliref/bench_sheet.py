import math
import sys
from dataclasses import replace

from iliref import kit_header, sheet_hold, spice
from iliref.bench_drift import DRIFT_TEMPS_C, REFERENCE_TEMP_C, ends_mv
from iliref.bench_trim import production_trim
from iliref.trim import TargetFileError, TrimError, read_target_mv

LN_STEP = 0.05  # each sheet lies this far from 260 Ohm/sq in ln R
SHEETS = (("low", -LN_STEP), ("high", LN_STEP))
# The ends at one code for both sheets separate the circuit's own move from the move the
# trim makes when it restores the level.
FIXED_CODE = 16


def part_at_sheet(bench, label, sheet_ohm_sq, hold):
    """The bench at one rppd sheet with the held block's elements at the nominal sheet,
    in a folder of its own."""
    work_dir = bench.work_dir / f"sheet_{label}"
    work_dir.mkdir(parents=True, exist_ok=True)
    # --at hold=NAME also puts a .param line with a word for its value in the header
    lines = [line for line in bench.header.read_text().splitlines() if not sheet_hold.HOLD_PARAM.match(line)]
    header = work_dir / "header.spice"
    header.write_text(kit_header.sheet_header("\n".join(lines), sheet_ohm_sq))
    text, count = sheet_hold.hold_lengths(bench.netlist.read_text(), hold, sheet_ohm_sq)
    netlist = work_dir / "cells.spice"
    netlist.write_text(text)
    return replace(bench, work_dir=work_dir, header=header, netlist=netlist), count


def main():
    figures = {}
    try:
        hold = sheet_hold.hold_from_environment()
        bench = spice.Bench.from_environment()
        target_mv = read_target_mv()
        for label, ln_sheet in SHEETS:
            sheet_ohm_sq = kit_header.NOMINAL_SHEET * math.exp(ln_sheet)
            part, count = part_at_sheet(bench, label, sheet_ohm_sq, hold)
            result = production_trim(part, target_mv)
            reads = [spice.Read(code, temp_c, part.vdd) for code in (result.code, FIXED_CODE) for temp_c in DRIFT_TEMPS_C]
            vref_mv = spice.measure(part, reads, "drift")
            trimmed, fixed = vref_mv[: len(DRIFT_TEMPS_C)], vref_mv[len(DRIFT_TEMPS_C):]
            figures[f"sheet_{label}_ohm_sq"] = sheet_ohm_sq
            figures[f"code_{label}"] = result.code
            figures[f"ends_{label}_mv"] = ends_mv(DRIFT_TEMPS_C, trimmed)
            figures[f"ends_fixed_{label}_mv"] = ends_mv(DRIFT_TEMPS_C, fixed)
            figures[f"vref_fixed_{label}_mv"] = fixed[DRIFT_TEMPS_C.index(REFERENCE_TEMP_C)]
            figures["held_elements"] = count
    except (TrimError, TargetFileError, spice.BenchError, OSError) as error:
        print(f"bench_sheet: {error}", file=sys.stderr)
        return 1

    print(f"held block: {hold}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for name, low, high in (
        ("ends_per_ln_r_mv", "ends_low_mv", "ends_high_mv"),
        ("ends_fixed_per_ln_r_mv", "ends_fixed_low_mv", "ends_fixed_high_mv"),
        ("vref_fixed_per_ln_r_mv", "vref_fixed_low_mv", "vref_fixed_high_mv"),
    ):
        print(f"{name} = {(figures[high] - figures[low]) / (2 * LN_STEP):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
