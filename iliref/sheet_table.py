import argparse
import sys
from pathlib import Path

from iliref import command_log
from iliref.sheet_hold import HOLD_SETS, HOLDS

FIGURES = (
    "ends_low_mv", "ends_high_mv", "ends_per_ln_r_mv", "code_low", "code_high",
    "ends_fixed_per_ln_r_mv", "vref_fixed_per_ln_r_mv",
)
SINGLE_HOLDS = tuple(hold for hold in HOLDS if hold not in ("none", *HOLD_SETS))


class TableError(Exception):
    pass


def read_run(run_dir):
    """Figures of one signoff sim run of the sheet bench at tt."""
    return command_log.read_figures(Path(run_dir) / "command.log", FIGURES, TableError)


def shares(runs, figure="ends_per_ln_r_mv"):
    """Share of each held block in the none-held slope: the slope it takes away."""
    if "none" not in runs:
        raise TableError("no run with none held")
    total = runs["none"][figure]
    return {hold: total - figures[figure] for hold, figures in runs.items() if hold != "none"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="ends against the rppd sheet with one block held at a time")
    parser.add_argument("root", type=Path, help="the sheet bench's folder of a signoff sim run (spec/sheet)")
    args = parser.parse_args(argv)

    try:
        runs = {hold: read_run(args.root / f"tt_hold_{hold}") for hold in HOLDS}
        share = shares(runs)
    except TableError as error:
        print(f"sheet_table: {error}", file=sys.stderr)
        return 1

    lines = [
        "ends (105 C less -40 C) of the trimmed part at rppd 260 x exp(-0.05) and exp(+0.05) Ohm/sq,",
        "and at code 16 untrimmed; slopes in mV per unit of ln R; share = none-held slope less held slope",
        f"{'held':<7} {'codes':>6} {'ends low':>9} {'ends high':>9} {'trimmed':>8} {'share':>7} "
        f"{'code 16':>8} {'share':>7} {'VREF27 at 16':>12}",
    ]
    fixed_share = shares(runs, "ends_fixed_per_ln_r_mv")
    for hold in HOLDS:
        figures = runs[hold]
        codes = f"{figures['code_low']:.0f}/{figures['code_high']:.0f}"
        share_text = f"{share[hold]:>7.2f}" if hold in share else f"{'':>7}"
        fixed_text = f"{fixed_share[hold]:>7.2f}" if hold in fixed_share else f"{'':>7}"
        lines.append(
            f"{hold:<7} {codes:>6} {figures['ends_low_mv']:>9.3f} {figures['ends_high_mv']:>9.3f} "
            f"{figures['ends_per_ln_r_mv']:>8.2f} {share_text} {figures['ends_fixed_per_ln_r_mv']:>8.2f} {fixed_text} "
            f"{figures['vref_fixed_per_ln_r_mv']:>12.2f}"
        )
    for name, by_hold in (("trimmed", share), ("code 16", fixed_share)):
        total = runs["none"]["ends_per_ln_r_mv" if name == "trimmed" else "ends_fixed_per_ln_r_mv"]
        held_sum = sum(by_hold[hold] for hold in SINGLE_HOLDS)
        lines.append(f"{name}: sum of the single blocks' shares {held_sum:.2f} against {total:.2f} with none held")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
