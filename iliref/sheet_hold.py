import os
import re

from iliref import spice
from iliref.kit_header import NOMINAL_SHEET

HOLD_PARAM = re.compile(r"^\s*\.param\s+hold\s*=", re.IGNORECASE)
HOLDS = ("r1r2", "rp", "r3", "rout", "mirror", "opamp", "bias", "ratios", "none")
HOLD_SETS = {"ratios": ("r1r2", "rp", "r3", "rout")}  # every resistor of the core's ratios
BLOCK_HOLDS = {
    "iliref_mirror": "mirror",
    "iliref_amp": "opamp",
    "iliref_bias": "bias",
    "iliref_start": "bias",
}
RES_HOLDS = (
    (re.compile(r"^x(r1|r2)_fixed_", re.IGNORECASE), "r1r2"),
    (re.compile(r"^xrp_fixed_", re.IGNORECASE), "rp"),
    (re.compile(r"^xr3h?_", re.IGNORECASE), "r3"),
    (re.compile(r"^xrout_", re.IGNORECASE), "rout"),
)
LADDER_TOPS = {"L1": "r1r2", "L2": "r1r2", "LP": "rp"}
LADDER_BLOCKS = ("iliref_core", "iliref_ladders")
RAILS = {"VSS", "VDD"}

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
_LENGTH = re.compile(r"(?<=\s)l=(\S+)", re.IGNORECASE)
_BEND = re.compile(r"(?<=\s)b=(\S+)", re.IGNORECASE)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class HoldError(spice.BenchError):
    pass


def spice_number(text):
    match = _NUMBER.match(text)
    if not match:
        raise HoldError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * _SCALE.get((match.group(2) or "").lower(), 1.0)


# NETLIST READING
def _logical_lines(text):
    """Logical lines as (joined text, physical lines)."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            joined, physical = lines[-1]
            lines[-1] = (joined + " " + line[1:].strip(), physical + [line])
        else:
            lines.append((line, [line]))
    return lines


def _body(line):
    cut = len(line)
    for mark in (";", "$"):
        index = line.find(mark)
        if index >= 0:
            cut = min(cut, index)
    return line[:cut], line[cut:]


def _rppd_nodes(body):
    fields = body.split()
    if not fields or fields[0][0] not in "xX":
        return None
    lowered = [field.lower() for field in fields]
    if "rppd" not in lowered[1:]:
        return None
    return fields[0], fields[1:lowered.index("rppd", 1)]


def _switch_nodes(body):
    fields = body.split()
    if len(fields) > 5 and fields[0][0] in "xX" and fields[5].lower() == "sg13_lv_nmos":
        return fields[1], fields[3]
    return None


def _ladder_groups(lines):
    """Ladder of each rppd element in a block holding the trim ladders, from the nets
    joined through rppd elements and switch channels (the extraction renames devices
    and some inner nets, but the tops L1, L2 and LP keep their names)."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    def join(first, second):
        if first.upper() in RAILS or second.upper() in RAILS:
            return
        parent[find(first)] = find(second)

    elements = []
    for body in lines:
        rppd = _rppd_nodes(body)
        if rppd:
            name, nodes = rppd
            join(nodes[0], nodes[1])
            elements.append((name, nodes[:2]))
            continue
        switch = _switch_nodes(body)
        if switch:
            join(*switch)

    tops = {}
    for net in list(parent):
        if net.upper() in LADDER_TOPS:
            tops.setdefault(find(net), set()).add(LADDER_TOPS[net.upper()])
    groups = {}
    for name, nodes in elements:
        inner = [net for net in nodes if net.upper() not in RAILS]
        if not inner:
            # The drawn array's end dummies have both ends on VSS and carry no current.
            groups[name] = "dummy"
            continue
        found = tops.get(find(inner[0]), set())
        if len(found) != 1:
            raise HoldError(f"ladder element {name} on {' '.join(nodes)} reaches no single ladder top")
        groups[name] = next(iter(found))
    return groups


def classify(netlist_text):
    """[(block, instance, hold)] for every rppd element of the netlist."""
    current = None
    blocks = {}
    for joined, _ in _logical_lines(netlist_text):
        match = _SUBCKT.match(joined)
        if match:
            current = match.group(1).lower()
            blocks.setdefault(current, [])
            continue
        if _ENDS.match(joined):
            current = None
            continue
        if current is not None:
            blocks[current].append(_body(joined)[0])

    found = []
    for block, lines in blocks.items():
        ladders = _ladder_groups(lines) if block in LADDER_BLOCKS else {}
        for body in lines:
            rppd = _rppd_nodes(body)
            if not rppd:
                continue
            name = rppd[0]
            if block in LADDER_BLOCKS:
                hold = ladders[name]
            elif block == "iliref_res":
                hold = next((group for pattern, group in RES_HOLDS if pattern.match(name)), None)
            else:
                hold = BLOCK_HOLDS.get(block)
            if hold is None:
                raise HoldError(f"rppd element {name} in block {block} belongs to no held block")
            found.append((block, name, hold))
    return found


# NETLIST WRITING
def _scaled(body, factor, name):
    bend = _BEND.search(body)
    if bend and spice_number(bend.group(1)) != 0:
        raise HoldError(f"{name} has bends, whose length does not scale with l")
    lengths = _LENGTH.findall(body)
    if len(lengths) != 1:
        raise HoldError(f"{name} must give l exactly once")
    length = spice_number(lengths[0]) * factor
    return _LENGTH.sub(f"l={length:.9g}", body)


def hold_lengths(netlist_text, hold, sheet_ohm_sq):
    """The netlist with the held block's rppd lengths scaled by 260/sheet, and the count
    of elements changed.

    The rppd body is rsh x leff/weff, with leff = l when b=0, so scaling l by 260/rsh
    keeps each held element's body at its nominal value. The contact ends (about 35 Ohm
    an element) do not depend on rsh and are left alone."""
    if hold not in HOLDS:
        raise HoldError(f"unknown held block: {hold} (known: {', '.join(HOLDS)})")
    groups = HOLD_SETS.get(hold, (hold,))
    held = {(block, name) for block, name, group in classify(netlist_text) if group in groups}
    if hold != "none" and not held:
        raise HoldError(f"no rppd element of block {hold} in the netlist")
    factor = NOMINAL_SHEET / sheet_ohm_sq

    current = None
    out = []
    count = 0
    for joined, physical in _logical_lines(netlist_text):
        match = _SUBCKT.match(joined)
        if match:
            current = match.group(1).lower()
        elif _ENDS.match(joined):
            current = None
        rppd = _rppd_nodes(_body(joined)[0]) if current else None
        if rppd and (current, rppd[0]) in held:
            body, comment = _body(joined)
            out.append(_scaled(body, factor, rppd[0]) + comment)
            count += 1
        else:
            out += physical
    return "\n".join(out) + "\n", count


def hold_from_environment(environ=None):
    """The held block from SIGNOFF_HOLD, which `signoff sim ... --at hold=NAME` sets, so
    that each run's folder names its block. Without it nothing is held."""
    environ = os.environ if environ is None else environ
    hold = environ.get("SIGNOFF_HOLD", "none").strip() or "none"
    if hold not in HOLDS:
        raise HoldError(f"unknown held block {hold} (known: {', '.join(HOLDS)})")
    return hold
