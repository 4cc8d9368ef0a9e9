#!/usr/bin/env python3
"""Prints the gm/Id table that the first-cut sizes were taken from, from the columns that char/gmid.sp writes."""

import sys

import numpy

DEVICES = ["nfet_01v8 L 1", "nfet_01v8 L 4", "nfet_01v8 L 15", "pfet_01v8 L 1", "pfet_01v8 L 4",
           "pfet_01v8_lvt L 2", "pfet_01v8_lvt L 4", "pfet_01v8_lvt L 8"]
TARGETS = [22, 18, 15, 12, 8]
WIDTH_UM = 10


def main(path):
    rows = numpy.loadtxt(path, ndmin=2)
    if rows.shape[1] != 2 * 3 * len(DEVICES):
        sys.exit(f"{path}: expected {6 * len(DEVICES)} columns, found {rows.shape[1]}")
    gate = rows[:, 0]
    print("| device | " + " | ".join(f"gm/Id {target}" for target in TARGETS) + " |")
    print("|---" * (len(TARGETS) + 1) + "|")
    for k, name in enumerate(DEVICES):
        gm, current, gds = rows[:, 1 + 6 * k], numpy.abs(rows[:, 3 + 6 * k]), rows[:, 5 + 6 * k]
        cells = []
        for target in TARGETS:
            i = numpy.argmin(numpy.abs(gm / current - target))
            cells.append(f"{gate[i]:.2f} V, {current[i] / WIDTH_UM * 1e6:.3g} uA/um, gm/gds {gm[i] / gds[i]:.0f}")
        print(f"| {name} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/char/gmid.out")
