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


def read_listing(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(str(error)) from None
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}: unreadable line {line!r}")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}: {match[1]} is not a number") from None
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if not values.get(name, 0) > 0:
            raise MeasureError(f"{path}: no positive {name}")
    return values


def device_totals(values):
    """{device: output density}, leaving out the parts listed under a device's own name."""
    devices = {name[len("onoise_"):]: value for name, value in values.items()
               if re.match(r"onoise[._]", name) and name != "onoise_spectrum"}
    return {device: value for device, value in devices.items()
            if not any(device.startswith(other) and device[len(other)] in "._" for other in devices if other != device)}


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
