#!/usr/bin/env python3
"""Type out the Iliref resistor and trim-ladder netlists from one standard rppd element."""

import argparse
import itertools
import sys

# RPPD, 2 UM WIDE, TYPICAL AT 27 C
SLOPE_OHM_PER_UM = 129.2247   # 260 Ohm/sq over the modelled width of 2.012 um
HEAD_OHM = 35.0               # both contact heads together
WIDTH = "2u"

BITS = 5
DEFAULT_SEGMENT = 16

# SWITCH DEVICE FIGURES, SG13_LV_NMOS L = 0.13 UM, 2 UM FINGERS
FINGER_UM = 2.0
RON_OHM_UM = 1015.0        # mos_ss, 1.05 V, 105 C
ROFF_OHM_UM = 3.75e7       # mos_ff, gate at VSS, 105 C, 5 mV across
RES_BCS_SCALE = 234.0 / 260.0


def element_ohm(length_um):
    return HEAD_OHM + SLOPE_OHM_PER_UM * length_um


def fraction_table(max_parallel, max_groups):
    table = {0.0: ()}
    for count in range(1, max_groups + 1):
        for groups in itertools.combinations_with_replacement(range(2, max_parallel + 1), count):
            value = round(sum(1.0 / p for p in groups), 12)
            if value not in table or sum(groups) < sum(table[value]):
                table[value] = groups
    return table


def best_network(target, tolerance, table):
    """Series elements plus parallel groups, fewest elements within tolerance (all in elements)."""
    best = None
    for value, groups in table.items():
        singles = round(target - value)
        if singles < 0:
            continue
        error = abs(singles + value - target)
        if error > tolerance:
            continue
        key = (singles + sum(groups), error)
        if best is None or key < best[0]:
            best = (key, singles, groups)
    if best is None:
        raise SystemExit(f"no network within {tolerance:.4f} elements of {target:.4f}")
    return best[1], best[2]


def network_value(singles, groups):
    return singles + sum(1.0 / p for p in groups)


class Netlist:
    def __init__(self, length_um):
        self.lines = []
        self.length = f"{length_um:g}u"
        self.count = 0

    def element(self, name, top, bottom, bulk, note):
        self.count += 1
        self.lines.append(f"X{name} {top} {bottom} {bulk} rppd w={WIDTH} l={self.length} b=0 ; {note}")

    def chain(self, prefix, top, bottom, bulk, singles, groups, note):
        """Singles in series, then each parallel group, from top to bottom."""
        stages = [1] * singles + list(groups)
        nodes = [top] + [f"{prefix}_{i}" for i in range(1, len(stages))] + [bottom]
        for index, parallel in enumerate(stages):
            for copy in range(parallel):
                name = f"{prefix}_{index + 1}" if parallel == 1 else f"{prefix}_{index + 1}{chr(97 + copy)}"
                self.element(name, nodes[index], nodes[index + 1], bulk, note)


def switch_widths(unit_ohm, sum_target, leak_target):
    """Width per bit: cap each bit's off leakage, spend the rest of the on-resistance budget evenly."""
    unit_bcs = unit_ohm * RES_BCS_SCALE
    caps = [leak_target * ROFF_OHM_UM / (2 ** k * unit_bcs) for k in range(BITS)]
    budget = sum_target * unit_bcs / RON_OHM_UM
    widths = [None] * BITS
    free = list(range(BITS))
    while free:
        spent = sum(1.0 / widths[k] for k in range(BITS) if widths[k] is not None)
        even = len(free) / (budget - spent)
        capped = [k for k in free if caps[k] < even]
        if not capped:
            for k in free:
                widths[k] = even
            break
        k = max(capped)
        widths[k] = caps[k]
        free.remove(k)
    return widths


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rp", type=float, default=25.0e3, help="RP at code 16, Ohm")
    parser.add_argument("--r1", type=float, default=181.0e3, help="R1 at code 16, Ohm")
    parser.add_argument("--r2", type=float, default=None, help="R2 at code 16, Ohm (default R1/2)")
    parser.add_argument("--rout", type=float, default=173.0e3, help="ROUT, Ohm")
    parser.add_argument("--r3", type=float, default=120.0e3, help="R3 from A to C, Ohm; B to C takes R3/2")
    parser.add_argument("--length", type=float, default=19.85, help="element length, um")
    parser.add_argument("--unit", type=float, default=0.0065, help="ladder unit over the code-16 value")
    parser.add_argument("--rp-unit", type=float, default=None,
                        help="RP ladder unit over its code-16 value (default --unit); a smaller one lets R1/RP rise with the code")
    parser.add_argument("--tolerance", type=float, default=0.02, help="network error allowed, in ladder units")
    parser.add_argument("--ron-sum", type=float, default=0.17, help="code-0 switch total per unit at ss 105 C bcs")
    parser.add_argument("--leak", type=float, default=0.006, help="off-switch share of its segment at ff 105 C")
    parser.add_argument("--res-out", default="cells/iliref_res.sp")
    parser.add_argument("--ladders-out", default="cells/iliref_ladders.sp")
    args = parser.parse_args()
    r2 = args.r2 if args.r2 is not None else args.r1 / 2
    rp_unit = args.rp_unit if args.rp_unit is not None else args.unit
    units = {"rp": rp_unit, "r1": args.unit, "r2": args.unit}

    element = element_ohm(args.length)
    table = fraction_table(20, 4)
    header = ("* Generated by tools/gen_res.py "
              f"--rp {args.rp:g} --r1 {args.r1:g} --r2 {r2:g} --r3 {args.r3:g} --rout {args.rout:g} "
              f"--length {args.length:g} --unit {args.unit:g} --rp-unit {rp_unit:g}; do not edit by hand")
    note = f"standard element, {element:.0f} Ohm typical"

    ladders = [("rp", "LP", args.rp), ("r1", "L1", args.r1), ("r2", "L2", r2)]
    tops = {"rp": "K2", "r1": "A", "r2": "B"}
    values = {}

    # FIXED PARTS AND ROUT
    res = Netlist(args.length)
    res.lines += [header, "", ".subckt iliref_res A B C K2 L1 L2 LP VREF VSS"]
    for prefix, bottom, value in ladders:
        unit = units[prefix] * value
        fixed = value - DEFAULT_SEGMENT * unit
        singles, groups = best_network(fixed / element, args.tolerance * unit / element, table)
        values[prefix] = {"unit": unit, "fixed": element * network_value(singles, groups), "segments": []}
        res.lines += ["", f"* {prefix.upper()} FIXED PART, {tops[prefix]} TO {bottom}"]
        res.chain(f"{prefix}_fixed", tops[prefix], bottom, "VSS", singles, groups, note)
    # R3 is not trimmed: its switches would float near the diode voltage with little gate drive
    for prefix, top, value in (("r3", "A", args.r3), ("r3h", "B", args.r3 / 2)):
        singles, groups = best_network(value / element, 5e-4 * value / element, table)
        values[prefix] = element * network_value(singles, groups)
        res.lines += ["", f"* {prefix.upper()}, {top} TO C"]
        res.chain(f"{prefix}", top, "C", "VSS", singles, groups, note)
    singles, groups = best_network(args.rout / element, 5e-4 * args.rout / element, table)
    values["rout"] = element * network_value(singles, groups)
    res.lines += ["", "* ROUT, VREF TO VSS"]
    res.chain("rout", "VREF", "VSS", "VSS", singles, groups, note)
    res.lines += ["", ".ends iliref_res"]

    # LADDERS
    lad = Netlist(args.length)
    lad.lines += [header, "", ".subckt iliref_ladders VDD VSS L1 L2 LP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4"]
    lad.lines += ["", "* SWITCH DRIVERS",
                  "* Long channels keep the 1.32 V leakage of the static drivers low."]
    for k in range(BITS):
        lad.lines.append(f"Xdriver{k}_p gate{k} TRIM{k} VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ; static, long for leakage")
        lad.lines.append(f"Xdriver{k}_n gate{k} TRIM{k} VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ; static, long for leakage")
    lad.lines += ["", "* The wide low-bit switches sit next to VSS. Gate tunnelling current of an on-switch",
                  "* flows down through the off segments below it, so only the narrow bit-4 switch has a full",
                  "* ladder under it."]
    switches = {}
    for prefix, top, value in ladders:
        unit = units[prefix] * value
        widths = switch_widths(unit, args.ron_sum, args.leak)
        nodes = [top] + [f"{prefix}_n{i}" for i in range(1, BITS)] + ["VSS"]
        lad.lines += ["", f"* {prefix.upper()} LADDER, {top} TO VSS, BIT 4 AT THE TOP"]
        switches[prefix] = [0] * BITS
        values[prefix]["segments"] = [0.0] * BITS
        for position in range(BITS):
            k = BITS - 1 - position
            singles, groups = best_network(2 ** k * unit / element, args.tolerance * unit / element, table)
            values[prefix]["segments"][k] = element * network_value(singles, groups)
            upper, lower = nodes[position], nodes[position + 1]
            lad.chain(f"{prefix}_seg{k}", upper, lower, "VSS", singles, groups, note)
            fingers = max(1, round(widths[k] / FINGER_UM))
            switches[prefix][k] = fingers
            lad.lines.append(
                f"X{prefix}_switch{k} {upper} gate{k} {lower} VSS sg13_lv_nmos "
                f"w={fingers * FINGER_UM:g}u l=0.13u ng={fingers} ; on-resistance and leakage share of bit {k}")
    lad.lines += ["", ".ends iliref_ladders"]

    with open(args.res_out, "w") as handle:
        handle.write("\n".join(res.lines) + "\n")
    with open(args.ladders_out, "w") as handle:
        handle.write("\n".join(lad.lines) + "\n")

    # SUMMARY
    out = sys.stderr
    print(f"element {args.length:g} um, {element:.1f} Ohm, head share {HEAD_OHM / element:.4f}", file=out)
    print(f"elements: iliref_res {res.count}, ladders {lad.count}", file=out)
    totals = {}
    for prefix, _, value in ladders:
        v = values[prefix]
        seg_units = [s / v["unit"] for s in v["segments"]]
        totals[prefix] = [v["fixed"] + sum(s for k, s in enumerate(v["segments"]) if code >> k & 1)
                          for code in range(2 ** BITS)]
        print(f"{prefix}: unit {v['unit']:.1f} Ohm, fixed {v['fixed'] / v['unit']:.3f} units, "
              f"segments {' '.join(f'{u:.3f}' for u in seg_units)} units, "
              f"code 16 {totals[prefix][16]:.0f} Ohm, fingers {switches[prefix]}", file=out)
    ratio = [totals["r1"][c] / totals["rp"][c] for c in range(2 ** BITS)]
    half = [totals["r1"][c] / totals["r2"][c] for c in range(2 ** BITS)]
    print(f"R1/RP {min(ratio):.5f} to {max(ratio):.5f}, R1/R2 {min(half):.5f} to {max(half):.5f}, "
          f"R3 {values['r3']:.0f} Ohm, R3/2 {values['r3h']:.0f} Ohm, ROUT {values['rout']:.0f} Ohm", file=out)


if __name__ == "__main__":
    main()
