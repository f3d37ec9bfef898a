"""Reduce an extracted netlist for simulation: merge parallel fingers, ground tiny couplings."""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = "VSS"
SMALL_COUPLING_F = 0.1e-15
AREAS = ("ad", "as", "pd", "ps")
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def spice_number(text):
    match = _NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= _SCALE[match.group(2).lower()]
    return value


def _device(line, number):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"line {number}: a MOS line needs four nets and a model: {line!r}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        key, sep, value = field.partition("=")
        if not sep:
            raise NetlistError(f"line {number}: parameter without a value: {field!r}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"line {number}: no {key} on {name}")
    return name, [drain, gate, source, bulk], model, params


def merge(text):
    """Text of the netlist with each group of parallel fingers written as one device."""
    out = []
    groups = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) >= 6 and fields[0][:1].upper() == "X" and fields[5].lower() in MOS_MODELS:
            name, (drain, gate, source, bulk), model, params = _device(line, number)
            length = spice_number(params["l"])
            key = (model.lower(), gate, bulk, length, tuple(sorted((drain, source))))
            numbers = {k: spice_number(params.get(k, "0")) for k in AREAS}
            if key in groups:
                group = groups[key]
                if (drain, source) != (group["drain"], group["source"]):
                    numbers["ad"], numbers["as"] = numbers["as"], numbers["ad"]
                    numbers["pd"], numbers["ps"] = numbers["ps"], numbers["pd"]
            else:
                group = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                         "model": model, "l": params["l"], "w": 0.0, "ng": 0,
                         "extra": {k: v for k, v in params.items() if k not in AREAS + ("w", "l", "ng")}}
                group.update({k: 0.0 for k in AREAS})
                groups[key] = group
                out.append(key)
            group["w"] += spice_number(params["w"])
            group["ng"] += int(spice_number(params.get("ng", "1")))
            for k in AREAS:
                group[k] += numbers[k]
            continue
        out.append(line)

    lines = []
    for item in out:
        if isinstance(item, tuple):
            g = groups[item]
            extra = "".join(f" {k}={v}" for k, v in g["extra"].items())
            lines.append(
                f"{g['name']} {g['drain']} {g['gate']} {g['source']} {g['bulk']} {g['model']} "
                f"w={g['w']:.6g} l={g['l']} ng={g['ng']} ad={g['ad']:.6g} as={g['as']:.6g} "
                f"pd={g['pd']:.6g} ps={g['ps']:.6g}{extra}")
        else:
            lines.append(item)
    return "\n".join(lines) + "\n", len(groups)


def ground_small_couplings(text, ground=GROUND, below=SMALL_COUPLING_F):
    """Each coupling capacitor under the limit becomes a capacitor to ground at both ends."""
    lines = []
    moved = 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if fields and fields[0][:1].upper() == "C":
            if len(fields) != 4:
                raise NetlistError(f"line {number}: a capacitor needs two nets and a value: {line!r}")
            name, first, second, value = fields
            farad = spice_number(value)
            if farad < below and ground not in (first, second) and first != second:
                lines.append(f"{name}a {first} {ground} {value}")
                lines.append(f"{name}b {second} {ground} {value}")
                moved += 1
                continue
        lines.append(line)
    return "\n".join(lines) + "\n", moved


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m iliref.reduce_netlist EXTRACTED.spice REDUCED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        text = source.read_text()
        if ".subckt" not in text.lower():
            raise NetlistError(f"{source} holds no .subckt")
        merged, count = merge(text)
        reduced, moved = ground_small_couplings(merged)
    except (OSError, NetlistError) as error:
        print(f"reduce_netlist: {error}", file=sys.stderr)
        return 1
    target.write_text(reduced)
    print(f"reduce_netlist: {count} MOS devices, {moved} couplings under "
          f"{SMALL_COUPLING_F * 1e15:g} fF moved to {GROUND}, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
