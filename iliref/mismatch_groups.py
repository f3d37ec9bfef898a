import os
import re
from dataclasses import replace

from iliref import spice
from iliref.core_devices import device_kind

GROUPS = ("mirror", "opamp", "dtmost", "pair", "resistors", "bias")
CORE_KINDS = {
    "pair A": "pair", "pair B": "pair", "pair dummy": "pair",
    "D1": "dtmost", "D2": "dtmost", "D3": "dtmost", "DTMOST dummy": "dtmost", "ladder": "resistors",
}
BLOCK_GROUPS = {
    "iliref_mirror": "mirror",
    "iliref_amp": "opamp",
    "iliref_res": "resistors",
    "iliref_ladders": "resistors",
    "iliref_bias": "bias",
    "iliref_start": "bias",
}
KIT_DEVICES = {"sg13_lv_pmos", "sg13_lv_nmos", "rppd", "cap_cmim"}
GROUPS_FILE = "cells_mismatch.spice"

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


class GroupError(spice.BenchError):
    pass


def core_group(nodes, device):
    """Group of one device of the drawn core, from its model and its nets (d g s b)."""
    kind = device_kind(nodes, device)
    if kind is None:
        raise GroupError(f"core device {device} on {' '.join(nodes)} has no mismatch group")
    return CORE_KINDS[kind]


def _device(fields):
    for index, field in enumerate(fields[1:], start=1):
        if field.lower() in KIT_DEVICES:
            return field.lower(), fields[1:index]
    return None, None


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _strip_comment(line):
    for mark in (";", "$"):
        cut = line.find(mark)
        if cut >= 0:
            line = line[:cut]
    return line.rstrip()


def _kept(keep, group, block, name):
    return group in keep or block in keep or f"{block}.{name}" in keep


def keep_mismatch(netlist_text, keep):
    """The netlist with mm_ok=0 on every kit device outside the kept groups, and how many
    devices of each group were found. A kept name is a group, a block (iliref_start) or
    one device of a block (iliref_start.xis)."""
    unknown = sorted(name for name in set(keep) if name not in GROUPS and name not in BLOCK_GROUPS and "." not in name)
    if unknown:
        raise GroupError(f"unknown mismatch group: {', '.join(unknown)} (known: {', '.join(GROUPS)})")

    counts = dict.fromkeys(GROUPS, 0)
    found = set()
    block = None
    out = []
    for line in _logical_lines(netlist_text):
        match = _SUBCKT.match(line)
        if match:
            block = match.group(1).lower()
            out.append(line)
            continue
        if _ENDS.match(line):
            block = None
            out.append(line)
            continue

        body = _strip_comment(line)
        fields = body.split()
        device, nodes = _device(fields) if fields and fields[0][0] in "xX" else (None, None)
        if device is None or block is None:
            out.append(line)
            continue
        if block == "iliref_core":
            group = core_group(nodes, device)
        elif block in BLOCK_GROUPS:
            group = BLOCK_GROUPS[block]
        else:
            raise GroupError(f"device {fields[0]} in block {block}, which has no mismatch group")
        counts[group] += 1
        name = fields[0].lower()
        found.update({group, block, f"{block}.{name}"})
        out.append(body if _kept(keep, group, block, name) else body + " mm_ok=0")

    empty = [name for name in keep if name not in found]
    if empty:
        raise GroupError(f"no device of {', '.join(empty)} in the netlist")
    return "\n".join(out) + "\n", counts


def groups_from_environment(environ=None):
    """The groups named in MISMATCH_GROUPS, or None to keep every device's mismatch."""
    environ = os.environ if environ is None else environ
    text = environ.get("MISMATCH_GROUPS", "").strip()
    if not text:
        return None
    groups = tuple(part.strip().lower() for part in text.split(",") if part.strip())
    if "all" in groups:
        return GROUPS
    return groups


def apply_to_bench(bench, environ=None):
    """The bench with its netlist limited to the mismatch of the groups in MISMATCH_GROUPS."""
    groups = groups_from_environment(environ)
    if groups is None:
        return bench
    text, _ = keep_mismatch(bench.netlist.read_text(), groups)
    path = bench.work_dir / GROUPS_FILE
    path.write_text(text)
    return replace(bench, netlist=path)
