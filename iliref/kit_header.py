import re
from pathlib import Path

from iliref import spice

MOS_LV_LIB = "cornermoslv.lib"
RES_LIB = "cornerres.lib"
NOMINAL_SHEET = 260.0  # rppd Ohm/sq at res_typ

_LIB_LINE = re.compile(r"^\s*\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
_SEED = re.compile(r"^\s*\.options?\b.*\bseed\s*=", re.IGNORECASE)
_PARAM = re.compile(r"^\s*\.param\b", re.IGNORECASE)
_RSH_RPPD = re.compile(r"^(\s*\.param\s+rsh_rppd\s*=\s*)(\S+)\s*$", re.IGNORECASE)


class HeaderError(spice.BenchError):
    pass


# KIT FILES
def block_params(lib_path, block):
    """The .param lines of one .LIB block of a kit corner file, in their order."""
    try:
        text = Path(lib_path).read_text(errors="replace")
    except OSError as error:
        raise HeaderError(f"cannot read {lib_path}: {error}") from None
    start = re.compile(rf"^\s*\.lib\s+{re.escape(block)}\s*$", re.IGNORECASE)
    end = re.compile(rf"^\s*\.endl\b(\s+{re.escape(block)})?\s*$", re.IGNORECASE)
    inside = False
    found = False
    params = []
    for line in text.splitlines():
        if not inside and start.match(line):
            inside = found = True
            continue
        if inside and end.match(line):
            break
        if inside and _PARAM.match(line):
            params.append(line.strip())
    if not found:
        raise HeaderError(f"no block {block} in {lib_path}")
    if not params:
        raise HeaderError(f"block {block} in {lib_path} holds no .param line")
    return params


# HEADER LINES
def _find_lib(lines, file_name):
    """Index and path of the one .lib line that loads file_name."""
    hits = []
    for index, line in enumerate(lines):
        match = _LIB_LINE.match(line)
        if match and Path(match.group(1)).name.lower() == file_name:
            hits.append((index, Path(match.group(1)), match.group(2).lower()))
    if len(hits) != 1:
        raise HeaderError(f"the header must load {file_name} exactly once, found {len(hits)}")
    return hits[0]


def statistical_header(header_text):
    """The mismatch header with its MOS lv and resistor corners replaced by the kit's
    global statistical blocks, so each seed draws process and mismatch together."""
    lines = header_text.splitlines()
    if not any(_SEED.match(line) for line in lines):
        raise HeaderError("the header sets no .option seed")
    mos_index, mos_path, mos_block = _find_lib(lines, MOS_LV_LIB)
    res_index, res_path, res_block = _find_lib(lines, RES_LIB)
    if mos_block != "mos_tt_mismatch" or res_block != "res_typ_mismatch":
        raise HeaderError(f"the statistical blocks are centred on tt, not on {mos_block} and {res_block}")

    models = mos_path.parent
    mos_lines = ["* MOS LV GLOBAL PROCESS AND MISMATCH"] + block_params(mos_path, "mos_tt_stat")
    mos_lines += [f'.include "{models / name}"' for name in (
        "sg13g2_moslv_stat.lib", "sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib")]
    res_models = res_path.parent
    res_lines = ["* RESISTOR GLOBAL PROCESS AND MISMATCH"] + block_params(res_path, "res_typ_stat")
    res_lines += [f'.include "{res_models / name}"' for name in ("resistors_stat.lib", "resistors_mod_mismatch.lib")]

    replaced = {mos_index: mos_lines, res_index: res_lines}
    out = []
    for index, line in enumerate(lines):
        out += replaced.get(index, [line])
    return "\n".join(out) + "\n"


def sheet_header(header_text, sheet_ohm_sq):
    """The nominal header at the typical MOS corner with the rppd sheet set to
    sheet_ohm_sq and no mismatch."""
    lines = header_text.splitlines()
    for line in lines:
        match = _LIB_LINE.match(line)
        if match and match.group(2).lower().endswith("_mismatch"):
            raise HeaderError(f"a mismatch header cannot set a sheet: {line.strip()}")
    mos_index, mos_path, _ = _find_lib(lines, MOS_LV_LIB)
    res_index, res_path, _ = _find_lib(lines, RES_LIB)

    params = []
    for line in block_params(res_path, "res_typ"):
        match = _RSH_RPPD.match(line)
        params.append(f"{match.group(1)}{sheet_ohm_sq:.6f}" if match else line)
    if sum(bool(_RSH_RPPD.match(line)) for line in params) != 1:
        raise HeaderError(f"res_typ in {res_path} does not set rsh_rppd exactly once")

    replaced = {
        mos_index: [f".lib {mos_path} mos_tt"],
        res_index: ["* RPPD SHEET SET BY THE BENCH"] + params + [f'.include "{res_path.parent / "resistors_mod.lib"}"'],
    }
    out = []
    for index, line in enumerate(lines):
        out += replaced.get(index, [line])
    return "\n".join(out) + "\n"
