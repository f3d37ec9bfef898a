import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from iliref import model_fit, spice
from iliref.model_fit import KELVIN, LEAK_BITS, T0_K, FitError, thermal_voltage

MODEL_SOURCE = Path("model") / "iliref.va"
MODEL_OSDI = Path("build") / "model" / "iliref.osdi"
ITERATIONS = 60
ID1_BRACKET_A = (2e-8, 2e-5)
ID3_BRACKET_A = (1e-12, 1e-4)

_READ = re.compile(r"^\s*model_(\d+)\s*=\s*(\S+)\s*$")


# PARAMETERS FROM THE BLOCK RUNS
def _resistor_at_27c(params, name, code):
    return params[f"{name}_fixed_ohm"] + params[f"{name}_base_ohm"] + code * params[f"{name}_unit_ohm"]


def build_parameters(dtmost, resistors, leakage, core, mirror):
    """Model card values and the fit figures that go with them."""
    params = {"law_span": model_fit.LAW_SPAN}
    figures = {}

    # DTMOSTs
    for kind, data in dtmost.items():
        law, worst = model_fit.fit_dtmost(data["temps_c"], data["voltages"], data["i_ref"], data["ratio"])
        for key, value in law.items():
            params[f"{kind}_{key}"] = value
        figures[f"{kind}_fit_error_mv"] = 1000 * worst
        figures[f"{kind}_n"] = law["n"]
        figures[f"{kind}_k"] = law["k"]

    # fixed parts share one rppd temperature law
    temps = resistors["temps_c"]
    relative = []
    for name, ohms in resistors["fixed"].items():
        (r27, _, _), _ = model_fit.fit_resistor(temps, ohms, name)
        params[f"{name}_ohm"] = r27
        relative.append(np.asarray(ohms) / r27)
    (one, tc1, tc2), worst = model_fit.fit_quadratic(list(temps) * len(relative), np.concatenate(relative), "rppd")
    params["rppd_tc1_per_k"] = tc1 / one
    params["rppd_tc2_per_k2"] = tc2 / one
    figures["rppd_fit_error_pct"] = 100 * worst

    # ladders: base and unit at each temperature, then one temperature law for each
    bases, units, ladder_error = [], [], 0.0
    for name, by_code in resistors["ladders"].items():
        codes = sorted(by_code)
        fitted = []
        for index in range(len(temps)):
            (base, unit), worst = model_fit.fit_ladder(codes, [by_code[code][index] for code in codes], name)
            fitted.append((base, unit))
            ladder_error = max(ladder_error, worst)
        (base27, _, _), _ = model_fit.fit_quadratic(temps, [base for base, _ in fitted], f"{name} base")
        (unit27, _, _), _ = model_fit.fit_quadratic(temps, [unit for _, unit in fitted], f"{name} unit")
        if base27 <= 0 or unit27 <= 0:
            raise FitError(f"{name} ladder: base {base27} and unit {unit27} Ohm must be positive")
        params[f"{name}_base_ohm"] = base27
        params[f"{name}_unit_ohm"] = unit27
        bases.append(np.asarray([base for base, _ in fitted]) / base27)
        units.append(np.asarray([unit for _, unit in fitted]) / unit27)
    for part, series in (("base", bases), ("unit", units)):
        (one, tc1, tc2), _ = model_fit.fit_quadratic(list(temps) * len(series), np.concatenate(series), part)
        params[f"{part}_tc1_per_k"] = tc1 / one
        params[f"{part}_tc2_per_k2"] = tc2 / one
    figures["ladder_fit_error_units"] = ladder_error
    r1_16 = _resistor_at_27c(params, "r1", 16)
    rp_16 = _resistor_at_27c(params, "rp", 16)
    figures["r1_over_2rp"] = r1_16 / (2 * rp_16)
    figures["rp_step_pct"] = 100 * params["rp_unit_ohm"] / rp_16
    figures["r1_step_pct"] = 100 * params["r1_unit_ohm"] / r1_16

    # switch gate current, against each ladder's unit at the same point
    units = {}
    for name, data in leakage["ladders"].items():
        units[name] = [[model_fit.fit_ladder(leakage["codes"], [data["ohm"][code][t][v] for code in leakage["codes"]],
                                             f"{name} at the leakage run's point {t}, {v}")[0][1]
                        for v in range(len(leakage["vdds"]))] for t in range(len(leakage["temps_c"]))]
    ladders = {name: {"lift": data["lift"], "unit_ohm": units[name]} for name, data in leakage["ladders"].items()}
    law, worst = model_fit.fit_leakage(leakage["temps_c"], leakage["vdds"], leakage["codes"], ladders,
                                       leakage["vdd_ref"])
    params.update(law)
    figures["leak_fit_error_uv"] = 1e6 * worst
    figures["lp_lift_code4_uv"] = 1e6 * ladder_lift(params, "rp", 4, 27.0, leakage["vdd_ref"])

    # source unit ratios
    i_a = np.asarray(mirror["a"])
    for name, net, share in (("mb", "b", 2.0), ("mc", "c", 0.5), ("mr", "vref", 1.0)):
        (m0, m1, m2), _ = model_fit.fit_quadratic(mirror["temps_c"], np.asarray(mirror[net]) / (share * i_a), name)
        params[name], params[f"{name}_per_k"], params[f"{name}_per_k2"] = m0, m1, m2
        figures[f"{name}_27"] = m0

    # op-amp input error and line
    temps_core = core["temps"]
    offset = np.asarray(temps_core["a"]) - np.asarray(temps_core["b"])
    (v0, v1, v2), _ = model_fit.fit_quadratic(temps_core["temps_c"], offset, "op-amp input error")
    params["voff_v"], params["voff_v_per_k"], params["voff_v_per_k2"] = v0, v1, v2
    figures["voff_27_uv"] = 1e6 * v0
    params["line_per_v"] = model_fit.fit_line(core["line"]["vdd"], core["line"]["vref_mv"], core["vdd"])
    params["line_vdd_v"] = core["vdd"]
    figures["line_mv_per_v"] = 1000 * params["line_per_v"] * 0.426
    return params, figures


# EQUATIONS
# The same solution as model/iliref.va, for the long records and the tests.
def ladder_lift(params, name, code, temp_c, vdd):
    """Voltage at a ladder's top from the gate current of its on switches."""
    dt = temp_c + KELVIN - T0_K
    dv = vdd - params["leak_vdd_v"]
    f_unit = 1 + params["unit_tc1_per_k"] * dt + params["unit_tc2_per_k2"] * dt * dt
    law = math.exp(params["leak_per_k"] * dt + params["leak_per_k2"] * dt * dt + params["leak_per_v"] * dv
                   + params["leak_per_v2"] * dv * dv + params["leak_per_kv"] * dt * dv)
    below = sum(params[f"{name}_leak{bit}_a"] * model_fit.lower_units(code, bit) for bit in LEAK_BITS)
    return law * f_unit * params[f"{name}_unit_ohm"] * below


def _dtmost_voltage(params, kind, current, temp_k):
    dt = temp_k - T0_K
    level = (params[f"{kind}_a_v"] + params[f"{kind}_b_v_per_k"] * temp_k
             + params[f"{kind}_c_v_per_k"] * temp_k * math.log(temp_k / T0_K))
    x = math.log(current / (params[f"{kind}_iref_a"] * temp_k / T0_K))
    n = params[f"{kind}_n"] + params[f"{kind}_n_per_k"] * dt
    k = params[f"{kind}_k"] + params[f"{kind}_k_per_k"] * dt
    span = params["law_span"]
    inside = max(-span, min(span, x))
    return level + thermal_voltage(temp_k) * (n * inside + k * inside * inside + (n + 2 * k * inside) * (x - inside))


def solve(params, code, temp_c, vdd, internals=None):
    """VREF in volts into an open output, or None where no operating point is found.
    A dict passed as internals receives the core's node voltages and currents."""
    temp_k = temp_c + KELVIN
    dt = temp_k - T0_K
    f_fixed = 1 + params["rppd_tc1_per_k"] * dt + params["rppd_tc2_per_k2"] * dt * dt
    f_base = 1 + params["base_tc1_per_k"] * dt + params["base_tc2_per_k2"] * dt * dt
    f_unit = 1 + params["unit_tc1_per_k"] * dt + params["unit_tc2_per_k2"] * dt * dt
    r1 = params["r1_fixed_ohm"] * f_fixed + params["r1_base_ohm"] * f_base + params["r1_unit_ohm"] * code * f_unit
    r2 = params["r2_fixed_ohm"] * f_fixed + params["r2_base_ohm"] * f_base + params["r2_unit_ohm"] * code * f_unit
    rp = params["rp_fixed_ohm"] * f_fixed + params["rp_base_ohm"] * f_base + params["rp_unit_ohm"] * code * f_unit
    r3a = params["r3a_ohm"] * f_fixed
    r3b = params["r3b_ohm"] * f_fixed
    rout = params["rout_ohm"] * f_fixed
    def poly(name, unit):
        return params[name] + params[f"{name}_per_{unit}"] * dt + params[f"{name}_per_{unit}2"] * dt * dt

    m_b, m_c, m_r = poly("mb", "k"), poly("mc", "k"), poly("mr", "k")
    voff = poly("voff_v", "k")
    v1, v2, vp = (ladder_lift(params, name, code, temp_c, vdd) for name in ("r1", "r2", "rp"))

    id1_lo, id1_hi = ID1_BRACKET_A
    bracketed = 0
    unit = 0.0
    for _ in range(ITERATIONS):
        id1 = math.sqrt(id1_lo * id1_hi)
        va = _dtmost_voltage(params, "d1", id1, temp_k)
        vb = va - voff

        id2_lo, id2_hi = 1e-15, max((vb - vp) / (8 * rp), 2e-15)
        for _ in range(ITERATIONS):
            id2 = math.sqrt(id2_lo * id2_hi)
            if _dtmost_voltage(params, "d2", id2, temp_k) + 8 * id2 * rp + vp - vb > 0:
                id2_hi = id2
            else:
                id2_lo = id2
        id2 = math.sqrt(id2_lo * id2_hi)

        id3_lo, id3_hi = ID3_BRACKET_A
        for _ in range(ITERATIONS):
            id3 = math.sqrt(id3_lo * id3_hi)
            vc = _dtmost_voltage(params, "d3", id3, temp_k)
            node_c = (m_c * 0.5 * ((va - v1) / r1 + id1 + (va - vc) / r3a) + (va - vc) / r3a + (vb - vc) / r3b
                      - 2 * id3)
            if node_c > 0:
                id3_lo = id3
            else:
                id3_hi = id3
        id3 = math.sqrt(id3_lo * id3_hi)
        vc = _dtmost_voltage(params, "d3", id3, temp_k)

        unit = (va - v1) / r1 + id1 + (va - vc) / r3a
        node_b = m_b * 2 * unit - (vb - v2) / r2 - 8 * id2 - (vb - vc) / r3b
        if node_b > 0:
            id1_hi = id1
            bracketed += 1
        else:
            id1_lo = id1

    if not 0 < bracketed < ITERATIONS:
        return None
    if internals is not None:
        internals.update(va=va, vb=vb, vc=vc, k2=8 * id2 * rp + vp, id1=id1, id2=id2, unit=unit,
                         id3=id3, l1=v1, l2=v2, lp=vp)
    return m_r * unit * (1 + params["line_per_v"] * (vdd - params["line_vdd_v"])) * rout


# OSDI MODEL IN NGSPICE
def compile_model(source=MODEL_SOURCE, target=MODEL_OSDI):
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    if shutil.which("openvaf") is None:
        raise spice.BenchError("openvaf is not on the PATH")
    completed = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    if completed.returncode != 0 or not target.is_file():
        raise spice.BenchError(f"openvaf failed on {source}: {completed.stdout[-400:]}{completed.stderr[-400:]}")
    return target


def model_card(params, name="iliref_fitted"):
    values = " ".join(f"{key}={value:.10g}" for key, value in sorted(params.items()))
    return f".model {name} iliref {values}"


def model_deck(params, reads, osdi):
    """One operating point of the compiled model for each read."""
    lines = [
        "* iliref Verilog-A model reads",
        model_card(params),
        "VSUPPLY VDD 0 0",
        "VGROUND VSS 0 0",
    ]
    lines += [f"VTRIM{bit} TRIM{bit} 0 0" for bit in range(5)]
    lines += [
        "CLOAD VREF VSS 1p",
        "NDUT VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 iliref_fitted",
        ".control",
        f"pre_osdi {Path(osdi).resolve()}",
        "set num_threads=1",
        "set numdgt=10",
    ]
    for index, read in enumerate(reads):
        lines += [f"option temp={read.temp_c:g}", f"alter vsupply dc = {read.vdd:.6g}"]
        for bit, level in enumerate(spice.trim_levels(read.code, read.vdd)):
            lines.append(f"alter vtrim{bit} dc = {level:.6g}")
        lines += ["op", f"let model_{index} = v(vref)", f"print model_{index}", "destroy all"]
    lines += [f'echo "reads_done = {len(reads)}"', ".endc", ".end", ""]
    return "\n".join(lines)


def parse_model_reads(log_text, count):
    spice.check_log(log_text)
    values = {}
    for line in log_text.splitlines():
        match = _READ.match(line)
        if match:
            index = int(match.group(1))
            if index in values or index >= count:
                raise spice.LogError(f"model_{index} printed twice or beyond {count} reads")
            values[index] = spice.number(match.group(2), f"model_{index}")
    if sorted(values) != list(range(count)):
        raise spice.LogError(f"{len(values)} of {count} model reads in the log")
    readings = [values[index] for index in range(count)]
    if any(value <= 0.01 for value in readings):
        raise spice.SimulationError("the model found no operating point for a read")
    return [1000 * value for value in readings]


def run_model(params, reads, work_dir, name, osdi=MODEL_OSDI, runner=spice.run_ngspice):
    if not Path(osdi).is_file():
        raise spice.BenchError(f"no compiled model at {osdi}: run make model")
    log = runner(model_deck(params, reads, osdi), work_dir, name)
    return parse_model_reads(log, len(reads))


class ModelReader(spice.Reader):
    """Trim reader on the compiled model, for the production trim procedure."""

    def __init__(self, params, work_dir, temp_c, vdd, name, osdi=MODEL_OSDI):
        super().__init__(None, temp_c, vdd, name)
        self.params = params
        self.work_dir = work_dir
        self.osdi = osdi

    def measure(self, reads, name):
        return run_model(self.params, reads, self.work_dir, name, self.osdi)
