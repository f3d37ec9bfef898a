"""Output noise of the low band split by device group, from a noise bench run with breakdown=1."""
import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

from iliref.core_devices import device_kind
from iliref.spice import LogError, SimulationError, check_log, number

SPECTRA = "noise_devices.raw"
PLOT_NAME = "Noise Spectral Density Curves"
TOTAL = "onoise_spectrum"
PRINTED_TOTAL = "noise_low_uv"
POINT_TOLERANCE = 1e-3  # squares of the device spectra against the total's, at each point
TOTAL_TOLERANCE = 0.01  # the groups' sum against the bench's printed figure

# GROUPS
# Table order. Every device of the run must land in one of them.
GROUPS = [
    "input pair, A side",
    "input pair, B side",
    "D1",
    "D2 array",
    "D3 fingers",
    "source unit A (XSA)",
    "source unit B1 (XSB1)",
    "source unit B2 (XSB2)",
    "half unit C (XSC)",
    "source unit VREF (XSR)",
    "source cascodes",
    "source degeneration",
    "op-amp sinks",
    "op-amp sink resistors",
    "op-amp loads",
    "op-amp cascodes",
    "op-amp tail",
    "second stage",
    "op-amp bias copies",
    "compensation",
    "bias generator",
    "start-up",
    "ROUT",
    "R1, R2 and RP fixed parts",
    "R3 and R3/2",
    "trim ladders",
    "dummies",
    "floating-net ties",
    "bench",
]

AMP = {
    "xsp": "op-amp sinks", "xsn": "op-amp sinks",
    "xrsp": "op-amp sink resistors", "xrsn": "op-amp sink resistors",
    "xlp": "op-amp loads", "xln": "op-amp loads",
    "xncp": "op-amp cascodes", "xncn": "op-amp cascodes",
    "xt": "op-amp tail",
    "xo": "second stage", "xosc": "second stage", "xos": "second stage",
    "xbp": "op-amp bias copies", "xbd": "op-amp bias copies", "xrb": "op-amp bias copies",
    "xbp2": "op-amp bias copies", "xbc": "op-amp bias copies", "xbt": "op-amp bias copies",
    "xrt": "op-amp bias copies",
    "xrz": "compensation", "xcc": "compensation",
}
MIRROR = {
    "xsa": "source unit A (XSA)", "xsb1": "source unit B1 (XSB1)", "xsb2": "source unit B2 (XSB2)",
    "xsc": "half unit C (XSC)", "xsr": "source unit VREF (XSR)",
    "xca": "source cascodes", "xcb1": "source cascodes", "xcb2": "source cascodes",
    "xcc": "source cascodes", "xcr": "source cascodes",
    "xra": "source degeneration", "xrb1": "source degeneration", "xrb2": "source degeneration",
    "xrc": "source degeneration", "xrr": "source degeneration",
}
RESISTORS = [
    (re.compile(r"xrout_"), "ROUT"),
    (re.compile(r"x(rp|r1|r2)_fixed_"), "R1, R2 and RP fixed parts"),
    (re.compile(r"xr3h?_"), "R3 and R3/2"),
]
BENCH_DEVICES = re.compile(r"(rsup|rt[0-4]|[nr]\.xlone\..*)$")


class BreakdownError(Exception):
    pass


# READING
def read_spectra(path):
    """Names and columns of an ngspice ASCII rawfile of a noise spectrum plot."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BreakdownError(f"cannot read {path}: {error.strerror}") from None
    header = {}
    for line in lines:
        if line.startswith(("Variables:", "Values:")):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    if header.get("Plotname") != PLOT_NAME:
        raise BreakdownError(f"{path}: plot is {header.get('Plotname')!r}, not the noise spectra")
    if header.get("Flags") != "real":
        raise BreakdownError(f"{path}: flags {header.get('Flags')!r}, expected real")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (KeyError, ValueError):
        raise BreakdownError(f"{path}: no variable count, point count or sections") from None
    names = []
    for line in lines[start:values_at]:
        fields = line.strip("\t ").split("\t")
        if len(fields) < 3 or int(fields[0]) != len(names):
            raise BreakdownError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    if len(names) != count:
        raise BreakdownError(f"{path}: {len(names)} variables listed, {count} announced")

    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise BreakdownError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    columns = [[] for _ in names]
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise BreakdownError(f"{path}: point {point} is numbered {row[0]!r}")
        for index, text in enumerate(row[1:]):
            value = _value(text, path)
            columns[index].append(value)
    return names, columns


def _value(text, path):
    try:
        return number(text, str(path))
    except LogError as error:
        raise BreakdownError(str(error)) from None


def read_core(netlist):
    """{instance: (nets, model)} of the iliref_core subcircuit in a run's cell netlist."""
    instances, inside = {}, False
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BreakdownError(f"cannot read {netlist}: {error.strerror}") from None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == "iliref_core"
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xr":
            plain = [word for word in words[1:] if "=" not in word]
            if head[0] == "x":
                instances[head] = ([net.upper() for net in plain[:-1]], plain[-1].lower())
            else:
                instances[head] = ([net.upper() for net in plain[:2]], "resistor")
    if not instances:
        raise BreakdownError(f"{netlist}: no iliref_core subcircuit")
    return instances


def read_printed_total(log_path):
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise BreakdownError(f"cannot read {log_path}: {error.strerror}") from None
    check_log(text)
    found = [line.split("=", 1)[1].strip() for line in text.splitlines()
             if line.startswith(f"{PRINTED_TOTAL} =")]
    if len(found) != 1:
        raise LogError(f"{log_path}: {PRINTED_TOTAL} printed {len(found)} times")
    return number(found[0], PRINTED_TOTAL)


# GROUPING
def device_totals(names):
    """Indices of the per-device vectors; a source of a device is its name plus '_...'."""
    output = [name for name in names if name.startswith("onoise_") and name != TOTAL]
    known = set(output)
    totals = []
    for index, name in enumerate(names):
        if name not in known:
            continue
        parts = name.split("_")
        if any("_".join(parts[:cut]) in known for cut in range(1, len(parts))):
            continue
        totals.append(index)
    return totals


CORE_KINDS = {
    "pair A": "input pair, A side", "pair B": "input pair, B side", "pair dummy": "dummies",
    "DTMOST dummy": "dummies", "D1": "D1", "D2": "D2 array", "D3": "D3 fingers", "ladder": "trim ladders",
}


def core_group(instance, core):
    if instance.startswith("rfloat"):
        return "floating-net ties"
    if instance not in core:
        raise BreakdownError(f"core instance {instance} is not in the core's netlist")
    nets, model = core[instance]
    kind = device_kind(nets, model)
    if kind is None:
        raise BreakdownError(f"core instance {instance} ({model}) has no group")
    return CORE_KINDS[kind]


def group_of(device, core):
    """Group of a device's noise vector name, without the onoise_ prefix."""
    if BENCH_DEVICES.match(device):
        return "bench"
    parts = device.split(".")
    if len(parts) < 3 or parts[0] not in ("n", "r") or parts[1] != "xdut":
        raise BreakdownError(f"device {device} is outside the macro")
    block, instance = parts[2], parts[3] if len(parts) > 3 else ""
    if block == "xcore":
        return "trim ladders" if instance == "xladders" else core_group(instance, core)
    if block == "xamp" and instance in AMP:
        return AMP[instance]
    if block == "xmirror" and instance in MIRROR:
        return MIRROR[instance]
    if block == "xbias":
        return "bias generator"
    if block == "xstart":
        return "start-up"
    if block == "xres":
        for pattern, group in RESISTORS:
            if pattern.match(instance):
                return group
    raise BreakdownError(f"device {device} has no group")


# INTEGRATION
def band_power(frequency, density):
    """Integral of a power density over the points, as a power law between neighbours."""
    total = 0.0
    for index in range(len(frequency) - 1):
        f1, f2 = frequency[index], frequency[index + 1]
        p1, p2 = density[index], density[index + 1]
        if f2 <= f1:
            raise BreakdownError("frequencies do not rise")
        if p1 <= 0 or p2 <= 0:
            total += (p1 + p2) / 2 * (f2 - f1)
            continue
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def breakdown(names, columns, core):
    """(total power in V2, {group: power in V2}) over the spectra's band."""
    if "frequency" not in names or TOTAL not in names:
        raise BreakdownError("the spectra have no frequency or total")
    frequency = columns[names.index("frequency")]
    total = [value ** 2 for value in columns[names.index(TOTAL)]]
    indices = device_totals(names)
    if not indices:
        raise BreakdownError("the spectra hold no device")

    summed = [0.0] * len(frequency)
    powers = defaultdict(float)
    for index in indices:
        density = [value ** 2 for value in columns[index]]
        summed = [a + b for a, b in zip(summed, density)]
        powers[group_of(names[index][len("onoise_"):], core)] += band_power(frequency, density)
    for point, (part, whole) in enumerate(zip(summed, total)):
        if abs(part - whole) > POINT_TOLERANCE * whole:
            raise BreakdownError(
                f"at {frequency[point]:g} Hz the devices give {part:.4g} V2/Hz against the total's {whole:.4g}")
    return band_power(frequency, total), dict(powers)


# REPORT
def table(total_uv, powers):
    whole = sum(powers.values())
    lines = [f"{'group':28s} {'uV rms':>8s} {'share':>7s}"]
    for group in GROUPS:
        power = powers.get(group, 0.0)
        lines.append(f"{group:28s} {1e6 * math.sqrt(power):8.2f} {100 * power / whole:6.1f}%")
    lines.append(f"{'sum of groups':28s} {1e6 * math.sqrt(whole):8.2f}")
    lines.append(f"{'printed by the bench':28s} {total_uv:8.2f}")
    return "\n".join(lines)


def run(folder):
    folder = Path(folder)
    names, columns = read_spectra(folder / SPECTRA)
    core = read_core(folder / "cells.spice")
    printed_uv = read_printed_total(folder / "run.log")
    total, powers = breakdown(names, columns, core)
    unknown = set(powers) - set(GROUPS)
    if unknown:
        raise BreakdownError(f"groups outside the table: {sorted(unknown)}")
    summed_uv = 1e6 * math.sqrt(sum(powers.values()))
    for what, value in (("the total spectrum", 1e6 * math.sqrt(total)), ("the groups", summed_uv)):
        if abs(value - printed_uv) > TOTAL_TOLERANCE * printed_uv:
            raise BreakdownError(f"{what} give {value:.2f} uV against the printed {printed_uv:.2f} uV")
    return printed_uv, powers


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="noise bench run folders")
    args = parser.parse_args(argv)
    status = 0
    for folder in args.folders:
        try:
            printed_uv, powers = run(folder)
        except (BreakdownError, LogError, SimulationError) as error:
            print(f"{folder}: {error}", file=sys.stderr)
            status = 1
            continue
        text = table(printed_uv, powers)
        (folder / "breakdown.txt").write_text(text + "\n")
        print(f"== {folder}\n{text}")
    return status


if __name__ == "__main__":
    sys.exit(main())
