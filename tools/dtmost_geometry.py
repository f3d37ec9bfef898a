"""Bow of the slope-nulled DTMOST level for each size of the geometry deck."""

import sys

import numpy as np

SIZES = ["20/2 ng4", "20/1 ng4", "100/0.5 ng20", "40/0.35 ng8", "40/0.25 ng8", "40/0.18 ng10",
         "20/0.13 ng10", "100/0.13 ng50"]


def main(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 4 * len(SIZES) or len(data) < 10:
        sys.exit(f"{path}: expected {4 * len(SIZES)} columns and at least 10 rows, got {data.shape}")
    temp = data[:, 0]
    print("| w/l (um) | VA at 27 C (mV) | dVA/dT (mV/K) | bow of VA (mV) | R1/2RP for zero slope | box of VA + (R1/2RP) dV (mV) | box (ppm/C) |")
    print("|---|---|---|---|---|---|---|")
    for index, size in enumerate(SIZES):
        va = 1000 * data[:, 4 * index + 1]
        dv = va - 1000 * data[:, 4 * index + 3]
        slope = np.polyfit(temp, va, 1)[0]
        gain = -slope / np.polyfit(temp, dv, 1)[0]
        bow = va - np.polyval(np.polyfit(temp, va, 1), temp)
        level = va + gain * dv
        at27 = np.interp(27, temp, level)
        box = level.max() - level.min()
        print(f"| {size} | {np.interp(27, temp, va):.1f} | {slope:.3f} | {bow.max() - bow.min():.2f} "
              f"| {gain:.2f} | {box:.2f} | {1e6 * box / (at27 * (temp[-1] - temp[0])):.1f} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/dtmost_geometry/geometry.dat")
