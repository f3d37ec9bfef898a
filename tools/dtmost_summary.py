"""Summarise the DTMOST deck's logs: level, slope, bow, slope factor and corner shift."""

import re
import sys

import numpy as np

LINE = re.compile(r"^temp = (\S+) va_mv = (\S+) dv_mv = (\S+) n = (\S+) vconst_mv = (\S+)")


def read(path):
    rows = [LINE.match(line) for line in open(path)]
    rows = [tuple(float(x) for x in m.groups()) for m in rows if m]
    if len(rows) < 10:
        sys.exit(f"{path}: too few rows ({len(rows)})")
    return np.array(rows)


def bow(temp, value):
    fit = np.polyfit(temp, value, 1)
    rest = value - np.polyval(fit, temp)
    return fit[0], rest.max() - rest.min()


def main(folder):
    data = {corner: read(f"{folder}/{corner}.log") for corner in ("tt", "ss", "ff")}
    temp = data["tt"][:, 0]
    at27 = np.argmin(abs(temp - 25))
    print("| corner | VA at 25 C (mV) | dVA/dT (mV/K) | bow of VA, PTAT bias (mV) | bow, constant bias (mV) | dV at 25 C (mV) | n |")
    print("|---|---|---|---|---|---|---|")
    for corner, rows in data.items():
        slope, bow_ptat = bow(rows[:, 0], rows[:, 1])
        _, bow_const = bow(rows[:, 0], rows[:, 4])
        print(f"| {corner} | {rows[at27, 1]:.1f} | {slope:.3f} | {bow_ptat:.2f} | {bow_const:.2f} "
              f"| {rows[at27, 2]:.2f} | {rows[at27, 3]:.3f} |")

    # corner shift of VA split into a constant part and a part in T / 300 K
    print()
    print("| corner | constant part (mV) | PTAT part at 300 K (mV) |")
    print("|---|---|---|")
    tk = temp + 273.15
    for corner in ("ss", "ff"):
        shift = data[corner][:, 1] - data["tt"][:, 1]
        ptat, const = np.polyfit(tk / 300.0, shift, 1)
        print(f"| {corner} | {const:.1f} | {ptat:.1f} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/dtmost")
