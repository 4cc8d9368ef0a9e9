#!/usr/bin/env python3
"""Input-referred noise of each block and the largest devices, from the noise_shares bench's device listing.

The listing is ngspice's `print all` of the noise1 plot at one frequency: onoise_spectrum and
inoise_spectrum in V/rtHz and one onoise.<device> total per device, with its parts under
onoise.<device>.<part> (older settings write _ for both dots). A device's share at the input
is its output density over the gain.
"""

import math
import os
import re
import sys


class MeasureError(Exception):
    pass


def read_sweep(path):
    """One dict a frequency from a listing printed with print line, where a swept vector reads name = ( v1 v2 ... ).

    Vectors of one value (frequency-independent lets) apply to every point.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(str(error)) from None
    vectors = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+) = (\S+|\(\s*(?:\S+\s+)*\))\s*", line)
        if not match:
            raise MeasureError(f"{path}: unreadable line {line!r}")
        words = match[2].strip("()").split()
        try:
            vectors[match[1]] = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: {match[1]} is not a number") from None
        if not words:
            raise MeasureError(f"{path}: {match[1]} is empty")
    lengths = {len(values) for values in vectors.values()} - {1}
    if len(lengths) > 1:
        raise MeasureError(f"{path}: vectors of {sorted(lengths)} points")
    points = [{name: values[index] if len(values) > 1 else values[0] for name, values in vectors.items()}
              for index in range(lengths.pop() if lengths else 1)]
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if not all(point.get(name, 0) > 0 for point in points):
            raise MeasureError(f"{path}: no positive {name}")
    return points


def read_listing(path):
    points = read_sweep(path)
    if len(points) != 1:
        raise MeasureError(f"{path}: {len(points)} frequencies where one was expected")
    return points[0]


def device_totals(values):
    """{device: output density}, leaving out the parts listed under a device's own name."""
    devices = {name[len("onoise_"):]: value for name, value in values.items()
               if re.match(r"onoise[._]", name) and name != "onoise_spectrum"}
    return {device: value for device, value in devices.items()
            if not any(device[:index] in devices for index, mark in enumerate(device) if mark in "._")}


def block_of(device):
    parts = device.split(".")
    return parts[2][1:] if len(parts) > 3 and parts[1] == "xdut" else "bench"


def shares(values):
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    totals = device_totals(values)
    summed = math.sqrt(sum(density ** 2 for density in totals.values()))
    if not math.isclose(summed, values["onoise_spectrum"], rel_tol=0.02):
        raise MeasureError(f"the devices add to {summed:.4g} V/rtHz, not the listed {values['onoise_spectrum']:.4g}")
    blocks = {}
    for device, density in totals.items():
        blocks[block_of(device)] = blocks.get(block_of(device), 0) + (density / gain) ** 2
    largest = sorted(totals.items(), key=lambda item: -item[1])[:8]
    return {block: math.sqrt(power) for block, power in blocks.items()}, [(device, density / gain) for device, density in largest]


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        sys.exit("usage: noise_shares.py FOLDER (or SIGNOFF_DIR set)")
    try:
        blocks, largest = shares(read_listing(os.path.join(folder, "noise_devices.txt")))
    except MeasureError as error:
        print(f"Error: noise shares: {error}")
        sys.exit(1)
    for block, density in sorted(blocks.items()):
        print(f"share_{block}_nv = {density * 1e9:.3f}")
    for device, density in largest:
        print(f"largest device {device}: {density * 1e9:.3f} nV/rtHz at the input")


if __name__ == "__main__":
    main()
