import math
import sys
from dataclasses import replace

from iliref import kit_header, spice
from iliref.bench_drift import DRIFT_TEMPS_C, REFERENCE_TEMP_C, box_ppm_per_c, ends_mv
from iliref.bench_trim import TRIM_TEMP_C, production_trim
from iliref.trim import TargetFileError, TrimError, read_target_mv

HEADER_FILE = "header_stat.spice"
SENSE_NET = "sheet"
SENSE_CURRENT = 10e-6
SENSE_WIDTH = 2e-6
SENSE_LENGTH = 100e-6
SENSE_WEFF = SENSE_WIDTH + 0.006e-6  # the rppd model's weff
# The lone element sits after the macro, so it takes no draw ahead of the macro's own,
# and mm_ok=0 leaves it with the global sheet alone. Its two contact ends (about 40 Ohm
# of 13 kOhm) do not follow the sheet, so ln_sheet moves 0.3% less than ln rsh.
SENSE_LINES = (
    "* LONE SHEET ELEMENT",
    f"ISHEET 0 {SENSE_NET.upper()} DC {SENSE_CURRENT:g}",
    f"XSHEET {SENSE_NET.upper()} 0 0 rppd w={SENSE_WIDTH:g} l={SENSE_LENGTH:g} b=0 mm_ok=0",
)
CHECK_LIMIT_MV = 0.05  # trimmed VREF at 27 C, trim deck against drift deck


def sheet_ohm_sq(sense_volts):
    """rppd sheet from the lone element's voltage, R x weff/leff."""
    if sense_volts <= 0:
        raise spice.LogError(f"the lone element reads {sense_volts} V")
    return sense_volts / SENSE_CURRENT * SENSE_WEFF / SENSE_LENGTH


class SheetReader(spice.Reader):
    """Trim reader that also records the lone element's sheet at every read."""

    def __init__(self, *args):
        super().__init__(*args)
        self.sheets = []

    def measure(self, reads, name):
        vref_mv, probes = spice.measure(self.bench, reads, name, probes=(SENSE_NET,))
        self.sheets += [sheet_ohm_sq(volts) for volts in probes[SENSE_NET]]
        return vref_mv


def statistical_bench(bench):
    header = bench.work_dir / HEADER_FILE
    header.write_text(kit_header.statistical_header(bench.header.read_text()))
    return replace(bench, header=header, after_macro=SENSE_LINES)


def main():
    try:
        bench = statistical_bench(spice.Bench.from_environment())
        readers = []

        def reader(*args):
            readers.append(SheetReader(*args))
            return readers[-1]

        result = production_trim(bench, read_target_mv(), reader_class=reader)
        reads = [spice.Read(result.code, temp_c, bench.vdd) for temp_c in DRIFT_TEMPS_C]
        vref_mv, probes = spice.measure(bench, reads, "drift", probes=(SENSE_NET,))
        reference = DRIFT_TEMPS_C.index(REFERENCE_TEMP_C)
        sheet = sheet_ohm_sq(probes[SENSE_NET][reference])

        # The trim and drift decks hold the same circuit, so they draw the same part.
        trim_sheets = [value for one in readers for value in one.sheets]
        if not trim_sheets or max(abs(value / sheet - 1) for value in trim_sheets) > 1e-6:
            raise spice.BenchError(f"the trim decks read the sheet at {trim_sheets}, the drift deck at {sheet}")
        if REFERENCE_TEMP_C != TRIM_TEMP_C or abs(vref_mv[reference] - result.vref_mv) > CHECK_LIMIT_MV:
            raise spice.BenchError(
                f"code {result.code} reads {result.vref_mv:.4f} mV in the trim and {vref_mv[reference]:.4f} mV "
                "in the drift deck at 27 C"
            )
    except (TrimError, TargetFileError, spice.BenchError, OSError) as error:
        print(f"bench_process: {error}", file=sys.stderr)
        return 1

    print(f"code = {result.code}")
    print(f"ppm_per_c = {box_ppm_per_c(DRIFT_TEMPS_C, vref_mv):.3f}")
    print(f"ends_mv = {ends_mv(DRIFT_TEMPS_C, vref_mv):.4f}")
    print(f"vmax_mv = {max(vref_mv):.4f}")
    print(f"vmin_mv = {min(vref_mv):.4f}")
    print(f"sheet_ohm_sq = {sheet:.4f}")
    print(f"ln_sheet = {math.log(sheet / kit_header.NOMINAL_SHEET):.6f}")
    print(f"trim_vref_mv = {result.vref_mv:.4f}")
    print(f"drift_vref_27_mv = {vref_mv[reference]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
