import math
import re

from iliref import spice
from iliref.model_fit import KELVIN, T0_K, thevenin

# BLOCK RUN POINTS
MODEL_TEMPS_C = (-40, -30, -20, -10, 0, 10, 20, 27, 30, 40, 50, 60, 70, 80, 90, 100, 105)
DTMOST_TEMPS_C = MODEL_TEMPS_C
BLOCK_TEMPS_C = (-40, -5, 27, 65, 105)
LINE_VDDS = (1.05, 1.2, 1.32)
LINE_TEMP_C = 27
CORE_CODE = 16
LADDER_CODES = (0, 1, 2, 4, 8, 16, 31)
LEAK_CODES = (0, 4, 8, 15, 16, 23, 27, 29, 31)  # 15, 23, 27 and 29 leave one switch of bits 1 to 4 on
LEAK_VDD_REF = 1.2

# DTMOST current of one unit at 27 C, near its working point, scaled with absolute
# temperature as ID1 is, and read at twice and half of it as well
DTMOST_CURRENTS_A = {"d1": 0.8e-6, "d2": 0.2e-6, "d3": 0.33e-6}
DTMOST_RATIO = 2.0
DTMOST_LEVELS = {"hi": DTMOST_RATIO, "mid": 1.0, "lo": 1 / DTMOST_RATIO}

# Excitations near each net's working voltage, low enough to leave every DTMOST off
RES_EXCITE_V = {"a": 0.3, "b": 0.3, "k2": 0.05, "vref": 0.42}
LADDER_EXCITE_V = {"l1": 0.03, "l2": 0.03, "lp": 0.01}
CORE_PROBES = {"a": "xdut.a", "b": "xdut.b", "c": "xdut.c", "vg": "xdut.vg", "k2": "xdut.k2", "dp": "xdut.dp",
               "dn": "xdut.dn", "vdd": "vdd"}

_PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# PRINTED FIGURES
def printed_values(log_text, names):
    """The named 'name = number' lines of a log; each must appear exactly once."""
    spice.check_log(log_text)
    values = {}
    for line in log_text.splitlines():
        match = _PRINTED.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in values:
            raise spice.LogError(f"{name} printed twice")
        values[name] = spice.number(match.group(2), name)
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.LogError("not in the log: " + ", ".join(missing[:4]))
    return values


def _control_head(title, includes):
    lines = [f"* {title}"] + [f'.include "{path}"' for path in includes]
    return lines


# DTMOST UNITS
# The diodes are read in the core itself, as drawn, with every other core net at 0 V: D1
# at A, the eight D2 units at B with K2 grounded, the two D3 fingers at C. Each node is
# swept in voltage and the voltage at each current read off the sweep, because an
# operating point forced by a current source can settle on a wrong solution.
SWEEP_V = (0.02, 0.7, 0.001)
DTMOST_NODES = {"d1": ("A", 1), "d2": ("B", 8), "d3": ("C", 2)}  # node and units in parallel


def dtmost_deck(header, netlist, vdd, temps_c=DTMOST_TEMPS_C):
    lines = _control_head("iliref model: DTMOST units over temperature", [header, netlist])
    lines += [
        ".options method=gear reltol=1e-4",
        "",
        "xcore VDD 0 DA DB DC 0 0 0 0 0 0 0 0 0 0 0 0 iliref_core",
        f"VDD VDD 0 {vdd:.6g}",
        "VSWEEP S 0 0",
    ]
    lines += [f"V{kind} S D{node} 0" for kind, (node, _) in DTMOST_NODES.items()]
    start, stop, step = SWEEP_V
    lines += ["", ".control", "set num_threads=1"]
    for index, temp_c in enumerate(temps_c):
        scale = (temp_c + KELVIN) / T0_K
        lines += ["", f"option temp={temp_c:g}", f"dc vsweep {start:g} {stop:g} {step:g}"]
        for kind, current in DTMOST_CURRENTS_A.items():
            units = DTMOST_NODES[kind][1]
            for level, factor in DTMOST_LEVELS.items():
                name = f"{kind}_{level}_{index}"
                lines += [
                    f"meas dc at_{name} find v(s) when i(v{kind})={units * current * factor * scale:.6g}",
                    f"let {name} = at_{name}",
                    f'echo "{name} = $&{name}"',
                ]
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_dtmost(bench, runner=spice.run_ngspice):
    log = runner(dtmost_deck(bench.header, bench.netlist, bench.vdd), bench.work_dir, "model_dtmost")
    count = len(DTMOST_TEMPS_C)
    names = [f"{kind}_{level}_{index}" for kind in DTMOST_CURRENTS_A for level in DTMOST_LEVELS
             for index in range(count)]
    values = printed_values(log, names)
    return {
        kind: {
            "temps_c": list(DTMOST_TEMPS_C),
            "voltages": {level: [values[f"{kind}_{level}_{i}"] for i in range(count)] for level in DTMOST_LEVELS},
            "i_ref": current,
            "ratio": DTMOST_RATIO,
        }
        for kind, current in DTMOST_CURRENTS_A.items()
    }


# RESISTORS
# The fixed parts are measured on iliref_res, the ladders on the core with every other
# core net held at 0 V, so each ladder source sees its ladder alone.
def resistor_deck(header, netlist, vdd, temps_c=BLOCK_TEMPS_C, codes=LADDER_CODES):
    lines = _control_head("iliref model: fixed resistors and trim ladders", [header, netlist])
    lines += [".options method=gear reltol=1e-4", ""]
    lines += ["xres A B C K2 L1 L2 LP VREF 0 iliref_res"]
    lines += [f"V{net} {net} 0 0" for net in ("A", "B", "C", "K2", "L1", "L2", "LP", "VREF")]
    lines += [
        "xcore VDD 0 0 0 0 0 CLP CL1 CL2 0 0 0 T0 T1 T2 T3 T4 iliref_core",
        f"VDD VDD 0 {vdd:.6g}",
    ]
    lines += [f"VC{net.upper()} C{net.upper()} 0 {volts:g}" for net, volts in LADDER_EXCITE_V.items()]
    lines += [f"VT{bit} T{bit} 0 0" for bit in range(5)]
    lines += ["", ".control", "set num_threads=1"]
    for t_index, temp_c in enumerate(temps_c):
        lines += ["", f"option temp={temp_c:g}"]

        # A, K2 and VREF driven, then B
        lines += [f"alter va dc = {RES_EXCITE_V['a']}", f"alter vk2 dc = {RES_EXCITE_V['k2']}",
                  f"alter vvref dc = {RES_EXCITE_V['vref']}", "alter vb dc = 0", "op"]
        for name, expression in (
            ("r1_fixed", f"{RES_EXCITE_V['a']} / i(vl1)"),
            ("r3a", f"{RES_EXCITE_V['a']} / i(vc)"),
            ("rp_fixed", f"{RES_EXCITE_V['k2']} / i(vlp)"),
            ("rout", f"-{RES_EXCITE_V['vref']} / i(vvref)"),
        ):
            lines += [f"let {name}_{t_index} = {expression}", f'echo "{name}_{t_index} = $&{name}_{t_index}"']
        lines += ["alter va dc = 0", "alter vk2 dc = 0", "alter vvref dc = 0",
                  f"alter vb dc = {RES_EXCITE_V['b']}", "op"]
        for name, expression in (
            ("r2_fixed", f"{RES_EXCITE_V['b']} / i(vl2)"),
            ("r3b", f"{RES_EXCITE_V['b']} / i(vc)"),
        ):
            lines += [f"let {name}_{t_index} = {expression}", f'echo "{name}_{t_index} = $&{name}_{t_index}"']
        lines.append("alter vb dc = 0")

        # ladders, one code at a time
        for code in codes:
            lines += _ladder_reads(code, vdd, f"{code}_{t_index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _ladder_reads(code, vdd, suffix):
    # The top of each ladder is held at 0 V and then at its excitation, so the ladder's
    # resistance is read apart from the lift that its switches' gate current gives it.
    lines = [f"alter vt{bit} dc = {vdd if (code >> bit) & 1 else 0.0:.6g}" for bit in range(5)]
    for level in ("zero", "on"):
        lines += [f"alter vc{net} dc = {volts if level == 'on' else 0.0:g}" for net, volts in LADDER_EXCITE_V.items()]
        lines.append("op")
        for net in LADDER_EXCITE_V:
            name = f"{net}_{level}_{suffix}"
            lines += [f"let {name} = -i(vc{net})", f'echo "{name} = $&{name}"']
        lines.append("destroy all")
    return lines


def _ladder_names(suffix):
    return [f"{net}_{level}_{suffix}" for net in LADDER_EXCITE_V for level in ("zero", "on")]


def _ladder_thevenin(values, net, suffix):
    return thevenin(LADDER_EXCITE_V[net], values[f"{net}_zero_{suffix}"], values[f"{net}_on_{suffix}"],
                    f"ladder {net} at {suffix}")


FIXED_NAMES = ("r1_fixed", "r2_fixed", "rp_fixed", "r3a", "r3b", "rout")
LADDER_NAMES = {"l1": "r1", "l2": "r2", "lp": "rp"}


def run_resistors(bench, runner=spice.run_ngspice):
    deck = resistor_deck(bench.header, bench.netlist, bench.vdd)
    log = runner(deck, bench.work_dir, "model_resistors")
    count = len(BLOCK_TEMPS_C)
    names = [f"{name}_{i}" for name in FIXED_NAMES for i in range(count)]
    names += [name for code in LADDER_CODES for i in range(count) for name in _ladder_names(f"{code}_{i}")]
    values = printed_values(log, names)
    fixed = {name: [values[f"{name}_{i}"] for i in range(count)] for name in FIXED_NAMES}
    ladders = {
        LADDER_NAMES[net]: {
            code: [_ladder_thevenin(values, net, f"{code}_{i}")[0] for i in range(count)] for code in LADDER_CODES
        }
        for net in LADDER_EXCITE_V
    }
    return {"temps_c": list(BLOCK_TEMPS_C), "fixed": fixed, "ladders": ladders}


# SWITCH GATE CURRENT
# The ladders alone in the core, every other core net at 0 V, over the block temperatures
# and the line supplies with the corner's own. Each code's two reads give the ladder's
# resistance and the open voltage at its top.
def leakage_vdds(vdd):
    return sorted(set(LINE_VDDS) | {round(vdd, 6)})


def leakage_deck(header, netlist, vdds, temps_c=BLOCK_TEMPS_C, codes=LEAK_CODES):
    lines = _control_head("iliref model: gate current of the ladder switches", [header, netlist])
    lines += [
        ".options method=gear reltol=1e-4",
        "",
        "xcore VDD 0 0 0 0 0 CLP CL1 CL2 0 0 0 T0 T1 T2 T3 T4 iliref_core",
        f"VDD VDD 0 {vdds[0]:.6g}",
    ]
    lines += [f"VC{net.upper()} C{net.upper()} 0 0" for net in LADDER_EXCITE_V]
    lines += [f"VT{bit} T{bit} 0 0" for bit in range(5)]
    lines += ["", ".control", "set num_threads=1", "set numdgt=10"]
    for t_index, temp_c in enumerate(temps_c):
        lines += ["", f"option temp={temp_c:g}"]
        for v_index, vdd in enumerate(vdds):
            lines.append(f"alter vdd dc = {vdd:.6g}")
            for code in codes:
                lines += _ladder_reads(code, vdd, f"{code}_{t_index}_{v_index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_leakage(bench, runner=spice.run_ngspice):
    vdds = leakage_vdds(bench.vdd)
    log = runner(leakage_deck(bench.header, bench.netlist, vdds), bench.work_dir, "model_leakage")
    points = [(t, v) for t in range(len(BLOCK_TEMPS_C)) for v in range(len(vdds))]
    names = [name for code in LEAK_CODES for t, v in points for name in _ladder_names(f"{code}_{t}_{v}")]
    values = printed_values(log, names)
    ladders = {}
    for net, name in LADDER_NAMES.items():
        reads = {code: [[_ladder_thevenin(values, net, f"{code}_{t}_{v}") for v in range(len(vdds))]
                        for t in range(len(BLOCK_TEMPS_C))] for code in LEAK_CODES}
        ladders[name] = {
            "ohm": {code: [[ohms for ohms, _ in row] for row in grid] for code, grid in reads.items()},
            "lift": {code: [[lift for _, lift in row] for row in grid] for code, grid in reads.items()},
        }
    return {"temps_c": list(BLOCK_TEMPS_C), "vdds": vdds, "codes": list(LEAK_CODES), "vdd_ref": LEAK_VDD_REF,
            "ladders": ladders}


# CORE IN THE MACRO
def core_reads(vdd):
    reads = [spice.Read(CORE_CODE, temp_c, vdd) for temp_c in BLOCK_TEMPS_C]
    reads += [spice.Read(CORE_CODE, LINE_TEMP_C, line_vdd) for line_vdd in LINE_VDDS]
    return reads


def run_core(bench, runner=None):
    """The macro at code 16: inner nets over temperature, and the line step at 27 C."""
    reads = core_reads(bench.vdd)
    vref_mv, nets = spice.measure(bench, reads, "model_core", runner=runner, probes=CORE_PROBES.values())
    count = len(BLOCK_TEMPS_C)
    temps = {"temps_c": list(BLOCK_TEMPS_C), "vref_mv": vref_mv[:count]}
    temps.update({name: nets[net][:count] for name, net in CORE_PROBES.items()})
    line = {"vdd": list(LINE_VDDS), "vref_mv": vref_mv[count:]}
    return {"temps": temps, "line": line, "vdd": bench.vdd}


# SOURCE UNITS
# The mirror and its bias, with the supply, VG and every output held at the core's own
# voltages at each temperature, so the ratios are taken where the core runs them. The
# supply is the macro's pin, after its source resistance: 0.2 mV less on VDD is 0.2% less
# source current. The start-up is placed too, with the op-amp's folding nodes held, because
# its replica draws from the VREF unit's degeneration resistor.
MIRROR_OUTPUTS = ("a", "b", "c", "vref")
FOLDING_NODES = ("dp", "dn")


def mirror_deck(includes, vdd, core):
    temps = core["temps"]
    lines = _control_head("iliref model: source unit ratios", includes)
    lines += [
        ".options method=gear reltol=1e-4 noinit",
        "",
        f"VSUPPLY VDD 0 PWL(0 0 {spice.SUPPLY_RAMP} {vdd:.6g})",
        "xbias VDD 0 VBP VBN VCP VCN VG iliref_bias",
        "xmirror VDD VG VCP A B C VREF ER iliref_mirror",
        "xstart VDD 0 VG A VBP VBN DP DN ER iliref_start",
        "VVG VG 0 PWL(0 0 10u 0)",
    ]
    lines += [f"V{net.upper()} {net.upper()} 0 PWL(0 0 10u 0)" for net in FOLDING_NODES]
    lines += [f"VM{net.upper()} {net.upper()} 0 PWL(0 0 10u 0)" for net in MIRROR_OUTPUTS]
    lines += ["", ".control", "set num_threads=1"]
    for index, temp_c in enumerate(temps["temps_c"]):
        vref = temps["vref_mv"][index] / 1000
        held = {"a": temps["a"][index], "b": temps["b"][index], "c": temps["c"][index], "vref": vref}
        gate = temps["vg"][index]
        supply = temps["vdd"][index]
        lines += [
            "",
            f"option temp={temp_c:g}",
            f"alter @vsupply[pwl] = [ 0 0 {spice.SUPPLY_RAMP} {supply:.6g} ]",
            f"alter @vvg[pwl] = [ 0 0 {spice.SUPPLY_RAMP} {gate:.6g} ]",
        ]
        lines += [f"alter @vm{net}[pwl] = [ 0 0 {spice.SUPPLY_RAMP} {volts:.6g} ]" for net, volts in held.items()]
        lines += [f"alter @v{net}[pwl] = [ 0 0 {spice.SUPPLY_RAMP} {temps[net][index]:.6g} ]" for net in FOLDING_NODES]
        lines.append(f"tran {spice.READ_STEP} 100u")
        for net in MIRROR_OUTPUTS:
            name = f"i_{net}_{index}"
            lines += [f"meas tran {name} find i(vm{net}) at=100u"]
    lines += ["", ".endc", ".end", ""]
    return "\n".join(lines)


def run_mirror(bench, core, runner=spice.run_ngspice):
    includes = [bench.header, bench.netlist]
    log = runner(mirror_deck(includes, bench.vdd, core), bench.work_dir, "model_mirror")
    count = len(core["temps"]["temps_c"])
    names = [f"i_{net}_{i}" for net in MIRROR_OUTPUTS for i in range(count)]
    values = printed_values(log, names)
    currents = {net: [values[f"i_{net}_{i}"] for i in range(count)] for net in MIRROR_OUTPUTS}
    for net, series in currents.items():
        if any(not math.isfinite(value) or value <= 0 for value in series):
            raise spice.SimulationError(f"source unit {net} gives no current: {series}")
    return {"temps_c": list(core["temps"]["temps_c"]), **currents}
