import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "#1f77b4", "slow": "#2ca02c", "fast": "#d62728"}
SCRIPT = "tools/datasheet_plots.py"
CODES = 32
PSRR_POINTS_HZ = (10, 1e3, 1e4, 1e6)
NOISE_SPOTS_HZ = (10, 1e3)
NOISE_BANDS_HZ = ((0.1, 10), (10, 1e5))
SETTLED_FROM_S = 950e-6  # the start-up deck's end value is its average over the last 50 us
SETTLE_BAND = 0.01
RAMPS = {"10u": "10 us", "1u": "1 us"}  # the bench's own ramp first, then that of the fast rows
BENCH_RAMP = "10u"  # of a folder whose name sets no ramp
PNG_SIZE_IN = (6, 4)
PNG_DPI = 100

# Agreement asked of a figure computed here with the one its bench printed in six digits
RELATIVE_TOLERANCE = 2e-3
NOISE_TOLERANCE = 0.01  # against ngspice's own integral over the same points

_FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
_CODE = re.compile(r"^code (\d+): (\S+) mV$")
_TROUBLE = re.compile(r"error|failed|timestep too small|aborted|singular", re.IGNORECASE)
_TEMP = re.compile(r"^\.temp\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
_VDD = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
_RAMP = re.compile(r"^\.param\s+ramp\s*=\s*(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
_RAMP_NAME = re.compile(r"_ramp_([^_]+)(?=_|$)")
_SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
_SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class DataError(Exception):
    pass


# READING
def _text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: {text!r} is not finite")
    return value


def run_folder(runs, bench, corner):
    """The one folder of a bench at a corner, with or without a row's conditions in its name."""
    bench_dir = Path(runs) / "spec" / bench
    if not bench_dir.is_dir():
        raise DataError(f"no run folder {bench_dir}")
    found = [
        path
        for path in bench_dir.iterdir()
        if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_"))
    ]
    if len(found) != 1:
        raise DataError(f"{bench_dir}: {len(found)} folders for corner {corner}, one expected")
    return found[0]


def spice_number(text, where):
    match = _SPICE_NUMBER.match(text.strip())
    if not match:
        raise DataError(f"{where}: {text!r} is not a number")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * _SCALES.get(suffix, 1.0)


def startup_folders(runs, corner):
    """The start-up folder of a corner at each ramp, from the ramp in its name (none is the 10 us one)."""
    bench_dir = Path(runs) / "spec" / "startup"
    if not bench_dir.is_dir():
        raise DataError(f"no run folder {bench_dir}")
    at_corner = sorted(
        path.name
        for path in bench_dir.iterdir()
        if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_"))
    )
    found = {ramp: [] for ramp in RAMPS}
    for name in at_corner:
        match = _RAMP_NAME.search(name[len(corner) :])
        ramp = match.group(1) if match else BENCH_RAMP
        if ramp in found:
            found[ramp].append(name)
    for ramp, names in found.items():
        if len(names) != 1:
            seen = ", ".join(at_corner) or "none"
            raise DataError(
                f"{bench_dir}: {len(names)} folders for corner {corner} at the {RAMPS[ramp]} ramp, "
                f"one expected (folders of {corner}: {seen})"
            )
    return {ramp: bench_dir / names[0] for ramp, names in found.items()}


def read_ramp(run_dir):
    """The supply ramp of a start-up run, from the last .param ramp of its deck, which signoff appends."""
    deck = Path(run_dir) / "run.sp"
    ramps = _RAMP.findall(_text(deck))
    if not ramps:
        raise DataError(f"{deck}: no .param ramp")
    return spice_number(ramps[-1], deck)


def read_figures(path):
    """Figures printed as "name = number" by a run whose log shows no trouble."""
    lines = _text(path).splitlines()
    for number, line in enumerate(lines, start=1):
        if _TROUBLE.search(line):
            raise DataError(f"{path}:{number}: the run reported: {line.strip()}")
    figures = {}
    for number, line in enumerate(lines, start=1):
        match = _FIGURE.match(line.strip())
        if not match:
            continue
        name = match.group(1)
        value = _number(match.group(2), f"{path}:{number}")
        if name in figures and figures[name] != value:
            raise DataError(f"{path}:{number}: {name} printed twice with different values")
        figures[name] = value
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise DataError(f"{path}: no figure {name}")
    return figures[name]


def read_conditions(run_dir):
    """Supply and temperature of a run, from the deck or header that signoff wrote."""
    for name in ("run.sp", "header.spice"):
        deck = Path(run_dir) / name
        if deck.is_file():
            break
    else:
        raise DataError(f"{run_dir}: no run.sp or header.spice")
    temps = set(_TEMP.findall(_text(deck)))
    supplies = set(_VDD.findall(_text(deck)))
    if len(temps) != 1 or len(supplies) != 1:
        raise DataError(f"{deck}: not one .temp and one .param vdd value")
    return _number(supplies.pop(), str(deck)), _number(temps.pop(), str(deck))


def read_columns(path, columns, names=None, separator=None):
    """Rows of numbers with a rising first column; names, if given, must head the file."""
    lines = [(number, line) for number, line in enumerate(_text(path).splitlines(), start=1) if line.strip()]
    if names is not None:
        if not lines or [field.strip() for field in lines[0][1].split(separator)] != list(names):
            raise DataError(f"{path}: header is not {' '.join(names)}")
        lines = lines[1:]
    rows = []
    for number, line in lines:
        fields = line.split(separator)
        if len(fields) != columns:
            raise DataError(f"{path}:{number}: {len(fields)} columns, {columns} expected")
        rows.append([_number(field, f"{path}:{number}") for field in fields])
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DataError(f"{path}: first column does not rise")
    return data


def read_drift_csv(path):
    return read_columns(path, 2, names=("temp_c", "vref_mv"), separator=",")


def read_codes(path):
    readings = {}
    for number, line in enumerate(_text(path).splitlines(), start=1):
        match = _CODE.match(line.strip())
        if not match:
            continue
        code = int(match.group(1))
        if code in readings:
            raise DataError(f"{path}:{number}: code {code} printed twice")
        readings[code] = _number(match.group(2), f"{path}:{number}")
    if sorted(readings) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(readings))
        raise DataError(f"{path}: codes {missing} missing or codes beyond {CODES - 1} printed")
    return np.array([readings[code] for code in range(CODES)])


# FIGURES
def agree(computed, printed, name, where, tolerance=RELATIVE_TOLERANCE, floor=1e-3):
    if abs(computed - printed) > max(floor, tolerance * abs(printed)):
        raise DataError(f"{where}: {name} is {computed:.6g} from the curve but {printed:.6g} in the log")


def log_interpolate(x, y, at, where):
    if not x[0] * (1 - 1e-9) <= at <= x[-1] * (1 + 1e-9):
        raise DataError(f"{where}: {at:g} Hz is outside {x[0]:g} to {x[-1]:g} Hz")
    return float(np.interp(math.log10(at), np.log10(x), y))


def band_rms(frequency, density, low, high, where):
    """RMS of a noise density over a band, as a power law between points."""
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    f = frequency[inside]
    power = density[inside] ** 2
    if len(f) < 2 or not math.isclose(f[0], low, rel_tol=1e-6) or not math.isclose(f[-1], high, rel_tol=1e-6):
        raise DataError(f"{where}: the curve does not cover {low:g} to {high:g} Hz")
    if np.any(power <= 0):
        raise DataError(f"{where}: noise density not above zero")
    total = 0.0
    for f1, f2, p1, p2 in zip(f[:-1], f[1:], power[:-1], power[1:]):
        ratio = f2 / f1
        slope = math.log(p2 / p1) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(ratio)
        else:
            total += p1 * f1 * (ratio ** (slope + 1) - 1) / (slope + 1)
    return math.sqrt(total)


def noise_curve(low, high, where):
    """One curve from the two bands' spectra, which share their 10 Hz point."""
    if not math.isclose(low[-1, 0], high[0, 0], rel_tol=1e-9):
        raise DataError(f"{where}: the bands meet at {low[-1, 0]:g} Hz and {high[0, 0]:g} Hz")
    if not math.isclose(low[-1, 1], high[0, 1], rel_tol=1e-3):
        raise DataError(f"{where}: the two bands differ at {high[0, 0]:g} Hz")
    return np.vstack([low[:-1], high])


def startup_figures(data, where):
    time, vref = data[:, 0], data[:, 1]
    settled = time >= SETTLED_FROM_S
    if np.count_nonzero(settled) < 2:
        raise DataError(f"{where}: the run ends before {SETTLED_FROM_S * 1e6:g} us")
    end_v = np.trapezoid(vref[settled], time[settled]) / (time[settled][-1] - time[settled][0])
    if end_v <= 0:
        raise DataError(f"{where}: VREF ends at {1000 * end_v:.6g} mV")
    peak = int(np.flatnonzero(vref == vref.max())[-1])
    outside = np.flatnonzero(np.abs(vref - end_v) > SETTLE_BAND * end_v)
    return {
        "end_mv": 1000 * end_v,
        "overshoot_mv": 1000 * (vref[peak] - end_v),
        "overshoot_pct": 100 * (vref[peak] - end_v) / end_v,
        "peak_us": 1e6 * time[peak],
        "settle_us": 1e6 * time[outside[-1]] if len(outside) else 0.0,
    }


def drift_figures(data):
    temps, vref = data[:, 0], data[:, 1]
    return {
        "cold_c": temps[0],
        "hot_c": temps[-1],
        "cold_mv": vref[0],
        "hot_mv": vref[-1],
        "ends_mv": vref[-1] - vref[0],
        "vmax_mv": vref.max(),
        "vmin_mv": vref.min(),
    }


def code_figures(readings):
    steps = -np.diff(readings)
    return {
        "code_0_mv": readings[0],
        "code_16_mv": readings[16],
        "code_31_mv": readings[-1],
        "span_mv": readings[0] - readings[-1],
        "step_min_mv": steps.min(),
        "step_max_mv": np.abs(steps).max(),
        "step_mean_mv": steps.mean(),
    }


# ONE CORNER
def startup_data(runs, corner):
    ramps = {}
    for ramp, folder in startup_folders(runs, corner).items():
        deck_ramp = read_ramp(folder)
        if not math.isclose(deck_ramp, spice_number(ramp, ramp), rel_tol=1e-9):
            raise DataError(f"{folder}: the deck ramps the supply in {deck_ramp:g} s, not {RAMPS[ramp]}")
        log = folder / "run.log"
        curve = read_columns(folder / "startup.dat", 3, names=("time", "v(vref)", "v(vdd)"))
        printed = read_figures(log)
        startup = startup_figures(curve, folder / "startup.dat")
        agree(startup["overshoot_mv"], figure(printed, "overshoot_mv", log), "overshoot_mv", log)
        agree(startup["overshoot_pct"], figure(printed, "overshoot_pct", log), "overshoot_pct", log)
        agree(startup["peak_us"], figure(printed, "peak_us", log), "peak_us", log, floor=0.01)
        startup["settle_us_printed"] = figure(printed, "settle_us", log)
        startup["idd_ua"] = figure(printed, "idd_ua", log)
        ramps[ramp] = {"folder": folder, "curve": curve, "figures": startup, "conditions": read_conditions(folder)}
    return ramps


def corner_data(runs, corner):
    data = {}

    folder = run_folder(runs, "codes", corner)
    log = folder / "run.log"
    readings = read_codes(log)
    printed = read_figures(log)
    codes = code_figures(readings)
    agree(codes["span_mv"], figure(printed, "span_mv", log), "span_mv", log)
    agree(codes["step_max_mv"], figure(printed, "step_max_mv", log), "step_max_mv", log)
    codes["target_mv"] = figure(printed, "target_mv", log)
    data["codes"] = {"readings": readings, "figures": codes, "conditions": read_conditions(folder)}

    folder = run_folder(runs, "drift", corner)
    log = folder / "command.log"
    curve = read_drift_csv(folder / "drift.csv")
    printed = read_figures(log)
    drift = drift_figures(curve)
    agree(drift["ends_mv"], figure(printed, "ends_mv", log), "ends_mv", log)
    agree(drift["vmax_mv"], figure(printed, "vmax_mv", log), "vmax_mv", log)
    drift["code"] = figure(printed, "code", log)
    drift["ppm_per_c"] = figure(printed, "ppm_per_c", log)
    data["drift"] = {"curve": curve, "figures": drift, "conditions": read_conditions(folder)}

    folder = run_folder(runs, "psrr", corner)
    log = folder / "run.log"
    curve = read_columns(folder / "psrr.dat", 2)
    printed = read_figures(log)
    psrr = {f"db_{hz:g}": log_interpolate(curve[:, 0], curve[:, 1], hz, folder) for hz in PSRR_POINTS_HZ}
    agree(psrr["db_10000"], figure(printed, "db_10k", log), "db_10k", log)
    agree(psrr["db_1e+06"], figure(printed, "db_1meg", log), "db_1meg", log)
    data["psrr"] = {"folder": folder, "curve": curve, "figures": psrr, "conditions": read_conditions(folder)}

    data["startup"] = startup_data(runs, corner)

    folder = run_folder(runs, "noise", corner)
    log = folder / "run.log"
    low = read_columns(folder / "noise_low.dat", 2)
    high = read_columns(folder / "noise_high.dat", 2)
    curve = noise_curve(low, high, folder)
    printed = read_figures(log)
    noise = {}
    frequency, density = curve[:, 0], curve[:, 1]
    for hz in NOISE_SPOTS_HZ:
        noise[f"spot_{hz:g}_nv"] = 1e9 * math.exp(log_interpolate(frequency, np.log(density), hz, folder))
    for low_hz, high_hz in NOISE_BANDS_HZ:
        noise[f"rms_{low_hz:g}_{high_hz:g}_uv"] = 1e6 * band_rms(frequency, density, low_hz, high_hz, folder)
    agree(noise["spot_10_nv"], figure(printed, "noise_10_nv", log), "noise_10_nv", log)
    agree(noise["spot_1000_nv"], figure(printed, "noise_1k_nv", log), "noise_1k_nv", log)
    for name, printed_name in (("rms_0.1_10_uv", "noise_low_uv"), ("rms_10_100000_uv", "noise_high_uv")):
        agree(noise[name], figure(printed, printed_name, log), printed_name, log, NOISE_TOLERANCE)
    noise["rppd_noise_ratio"] = figure(printed, "rppd_noise_ratio", log)
    noise["rppd_lone_ohm"] = figure(printed, "rppd_lone_ohm", log)
    noise["vref_op_mv"] = figure(printed, "vref_op_mv", log)
    data["noise"] = {"curve": curve, "figures": noise, "conditions": read_conditions(folder)}
    return data


# SUMMARY
def _row(label, value, unit, digits=2):
    return f"  {label:<30}{value:10.{digits}f} {unit}".rstrip()


def summary(runs, corners):
    lines = [f"Figures of the datasheet runs in {runs}, read and computed by {SCRIPT}", ""]
    for corner, data in corners.items():
        vdd, temp = data["startup"][BENCH_RAMP]["conditions"]
        lines += [f"[{corner}] at {vdd:g} V and {temp:g} C unless noted", ""]

        noise = data["noise"]["figures"]
        lines += [
            "Output noise, code 16, 1 pF on VREF",
            _row("density at 10 Hz", noise["spot_10_nv"], "nV/sqrt(Hz)", 1),
            _row("density at 1 kHz", noise["spot_1000_nv"], "nV/sqrt(Hz)", 1),
            _row("rms, 0.1 Hz to 10 Hz", noise["rms_0.1_10_uv"], "uV"),
            _row("rms, 10 Hz to 100 kHz", noise["rms_10_100000_uv"], "uV"),
            _row("lone rppd noise over 4kTR", noise["rppd_noise_ratio"], "", 4),
            _row("lone rppd element", noise["rppd_lone_ohm"], "Ohm", 1),
            "",
        ]

        lines += startup_summary(data["startup"])

        psrr = data["psrr"]["figures"]
        lines.append("Supply rejection, code 16, 1 pF on VREF")
        lines += [_row(f"at {_hertz(hz)}", psrr[f"db_{hz:g}"], "dB") for hz in PSRR_POINTS_HZ]
        lines.append("")

        codes = data["codes"]["figures"]
        code_vdd, code_temp = data["codes"]["conditions"]
        lines += [
            f"Output against code, at {code_vdd:g} V and {code_temp:g} C",
            _row("code 0", codes["code_0_mv"], "mV"),
            _row("code 16", codes["code_16_mv"], "mV"),
            _row("code 31", codes["code_31_mv"], "mV"),
            _row("span, code 0 less code 31", codes["span_mv"], "mV"),
            _row("step, least", codes["step_min_mv"], "mV", 3),
            _row("step, mean", codes["step_mean_mv"], "mV", 3),
            _row("step, largest", codes["step_max_mv"], "mV", 3),
            _row("trim target", codes["target_mv"], "mV"),
            "",
        ]

        drift = data["drift"]["figures"]
        drift_vdd, _ = data["drift"]["conditions"]
        lines += [
            f"Output against temperature at {drift_vdd:g} V after the production trim (code {drift['code']:g})",
            _row(f"at {drift['cold_c']:g} C", drift["cold_mv"], "mV"),
            _row(f"at {drift['hot_c']:g} C", drift["hot_mv"], "mV"),
            _row("hot less cold", drift["ends_mv"], "mV"),
            _row("highest", drift["vmax_mv"], "mV"),
            _row("lowest", drift["vmin_mv"], "mV"),
            _row("box drift", drift["ppm_per_c"], "ppm/C"),
            "",
        ]
    return "\n".join(lines)


def startup_summary(ramps):
    lines = []
    for ramp, run in ramps.items():
        startup = run["figures"]
        lines += [
            f"Start-up, {RAMPS[ramp]} supply ramp from zero, code 16",
            _row("overshoot (peak less end)", startup["overshoot_mv"], "mV", 3),
            _row("overshoot over end value", startup["overshoot_pct"], "%", 4),
            _row("time of the peak", startup["peak_us"], "us"),
            _row("end value", startup["end_mv"], "mV"),
            _row("settled within 1%", startup["settle_us"], "us"),
            _row("supply current, settled", startup["idd_ua"], "uA"),
            "",
        ]
    return lines


def _hertz(hz):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if hz >= scale:
            return f"{hz / scale:g} {unit}"
    return f"{hz:g} Hz"


# PLOTS
def _label(corner, conditions):
    vdd, temp = conditions
    return f"{corner}, {vdd:g} V, {temp:g} C"


def _save(fig, path, runs, what):
    fig.text(0.01, 0.01, f"Made by {SCRIPT} from {runs}", fontsize=6, color="0.4")
    fig.savefig(
        path,
        dpi=PNG_DPI,
        metadata={"Software": SCRIPT, "Source": str(runs), "Description": what},
        pil_kwargs={"optimize": True},
    )


def plot_all(runs, corners, doc_dir):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    written = []

    def new(title, xlabel, ylabel):
        fig, axes = plt.subplots(figsize=PNG_SIZE_IN)
        axes.set_title(title, fontsize=10)
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.grid(True, which="both", linewidth=0.4, color="0.85")
        return fig, axes

    def finish(fig, axes, name, what):
        axes.legend(fontsize=8)
        fig.tight_layout(rect=(0, 0.03, 1, 1))
        path = Path(doc_dir) / name
        _save(fig, path, runs, what)
        plt.close(fig)
        written.append(path)

    fig, axes = new("VREF after the production trim", "temperature (C)", "VREF (mV)")
    for corner, data in corners.items():
        curve = data["drift"]["curve"]
        code = data["drift"]["figures"]["code"]
        vdd, _ = data["drift"]["conditions"]
        label = f"{corner}, {vdd:g} V, code {code:g}"
        axes.plot(curve[:, 0], curve[:, 1], "o-", markersize=3, color=COLOURS[corner], label=label)
    finish(fig, axes, "datasheet_drift.png", "VREF against temperature after trim")

    fig, axes = new("VREF against trim code", "code", "VREF (mV)")
    for corner, data in corners.items():
        label = _label(corner, data["codes"]["conditions"])
        axes.plot(range(CODES), data["codes"]["readings"], "o-", markersize=3, color=COLOURS[corner], label=label)
    target = corners[next(iter(corners))]["codes"]["figures"]["target_mv"]
    axes.axhline(target, color="0.3", linestyle="--", linewidth=0.8, label=f"target {target:g} mV")
    finish(fig, axes, "datasheet_codes.png", "VREF against trim code")

    fig, axes = new("Supply rejection, code 16, 1 pF on VREF", "frequency (Hz)", "rejection (dB)")
    for corner, data in corners.items():
        curve = data["psrr"]["curve"]
        label = _label(corner, data["psrr"]["conditions"])
        axes.semilogx(curve[:, 0], curve[:, 1], color=COLOURS[corner], label=label)
    finish(fig, axes, "datasheet_psrr.png", "supply rejection against frequency")

    written.append(plot_startup(runs, corners, doc_dir))

    data = corners["tt"]
    curve = data["noise"]["curve"]
    fig, axes = new("Output noise density, code 16, 1 pF on VREF", "frequency (Hz)", "noise (nV/sqrt(Hz))")
    label = _label("tt", data["noise"]["conditions"])
    axes.loglog(curve[:, 0], 1e9 * curve[:, 1], color=COLOURS["tt"], label=label)
    finish(fig, axes, "datasheet_noise.png", "output noise density")
    return written


def plot_startup(runs, corners, doc_dir):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # One time axis for both ramps, showing the slowest settling twice over
    settle_us = max(run["figures"]["settle_us"] for data in corners.values() for run in data["startup"].values())
    window_us = min(1000.0, max(20.0, 2 * settle_us))

    fig, panels = plt.subplots(len(RAMPS), 1, sharex=True, figsize=(PNG_SIZE_IN[0], 1.6 * PNG_SIZE_IN[1]))
    for axes, ramp in zip(panels, RAMPS):
        for corner, data in corners.items():
            run = data["startup"][ramp]
            curve = run["curve"]
            shown = curve[:, 0] <= window_us * 1e-6
            time_us = 1e6 * curve[shown, 0]
            label = "VREF, " + _label(corner, run["conditions"])
            axes.plot(time_us, curve[shown, 1], color=COLOURS[corner], label=label)
            axes.plot(time_us, curve[shown, 2], color=COLOURS[corner], linestyle=":", linewidth=0.9)
        axes.set_title(f"Start-up, {RAMPS[ramp]} supply ramp, code 16", fontsize=10)
        axes.set_ylabel("voltage (V)")
        axes.set_xlim(0, window_us)
        axes.grid(True, which="both", linewidth=0.4, color="0.85")
    panels[0].plot([], [], color="0.3", linestyle=":", label="VDD")
    panels[0].legend(fontsize=8, loc="center right")
    panels[-1].set_xlabel("time (us)")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path = Path(doc_dir) / "datasheet_startup.png"
    _save(fig, path, runs, "start-up transient at both supply ramps")
    plt.close(fig)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots and figures from one `make datasheet` run")
    parser.add_argument("runs", type=Path, help="the --out folder of the datasheet runs")
    parser.add_argument("--doc", type=Path, default=Path("doc"))
    parser.add_argument("--figures", type=Path, default=Path("build/datasheet/figures.txt"))
    args = parser.parse_args(argv)

    try:
        if not args.runs.is_dir():
            raise DataError(f"no run folder {args.runs}")
        corners = {corner: corner_data(args.runs, corner) for corner in CORNERS}
    except DataError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    args.figures.parent.mkdir(parents=True, exist_ok=True)
    args.figures.write_text(summary(args.runs, corners) + "\n")
    print(f"{args.figures}")
    for path in plot_all(args.runs, corners, args.doc):
        print(f"{path}: {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
