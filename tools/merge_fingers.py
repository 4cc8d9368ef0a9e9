#!/usr/bin/env python3
"""The channel's netlist of the drawn op-amp: Magic's capacitance-only extraction with parallel fingers merged.

Magic extracts every finger and every part of a split device as a transistor of its own, about 440
in hb_opamp against 34 distinct devices, and ngspice evaluates each one at every time step, so a
chopped transient of the channel runs about thirteen times longer than on the schematic. With
capacitance only, the fingers of one device share all four nets, so they are written as one
transistor of their summed width, finger count and junction areas, as the schematic writes them.
Every wiring capacitor is kept. Transistors that differ in a net, the model or the length stay
apart. The wire resistors of a resistance extraction (Rw) would give each finger nets of its own,
so such a netlist is refused.

Usage: merge_fingers.py EXTRACTED [CELL] > MERGED (CELL defaults to hb_opamp)
"""

import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise MergeError(f"unreadable number {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def merge(text, cell="hb_opamp"):
    lines = text.splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {cell} "))
        end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    except StopIteration:
        raise MergeError(f"no .subckt {cell} ... .ends in the netlist") from None

    kept, groups, order = [], {}, []
    for line in lines[start + 1:end]:
        tokens = line.split()
        if not tokens or line.startswith("*"):
            kept.append(line)
            continue
        if tokens[0].lower().startswith("rw"):
            raise MergeError(f"the netlist holds wire resistance ({tokens[0]}), so its fingers have nets of their own")
        if tokens[0][0] in "Xx" and len(tokens) > 5 and "fet" in tokens[5]:
            drain, gate, source, body = tokens[1:5]
            try:
                parameters = dict(token.split("=", 1) for token in tokens[6:])
            except ValueError:
                raise MergeError(f"unreadable parameters in {line!r}") from None
            if "w" not in parameters or "l" not in parameters:
                raise MergeError(f"no w or l in {line!r}")
            key = (tuple(sorted((drain, source))), gate, body, tokens[5], number(parameters["l"]))
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((tokens[1:5], parameters))
            continue
        kept.append(line)

    merged = []
    for index, key in enumerate(order):
        fingers = groups[key]
        nets, first = fingers[0]
        sums = {name: sum(number(parameters.get(name, "0")) for _, parameters in fingers) for name in SUMMED}
        count = sum(int(number(parameters.get("nf", "1"))) for _, parameters in fingers)
        merged.append(f"Xf{index} {' '.join(nets)} {key[3]} l={first['l']} w={sums['w']:.6g} nf={count} "
                      f"ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} ps={sums['ps']:.6g}")
    head = [f"* {len(sum(groups.values(), []))} extracted transistors merged into {len(order)} by tools/merge_fingers.py"]
    return "\n".join(head + lines[:start + 1] + merged + kept + lines[end:]) + "\n"


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: merge_fingers.py EXTRACTED [CELL] > MERGED")
    try:
        with open(sys.argv[1]) as handle:
            text = handle.read()
        sys.stdout.write(merge(text, *sys.argv[2:]))
    except (OSError, MergeError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
