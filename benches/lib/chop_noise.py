#!/usr/bin/env python3
"""Chopped-mode input noise of the channel, estimated from the chop_noise bench's .noise listings."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from noise_shares import MeasureError, device_totals, read_sweep  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

# hb_opamp's nets strictly between the input chopper and the fold and mirror choppers
CHOPPED_NETS = ("gp1", "gp2", "fold1", "fold2", "ns1", "ns2", "md1", "md2", "ls1", "ls2")
PHASE_LINES = ("ph1", "ph1b", "ph2", "ph2b")
OPAMP = "hb_opamp"

LISTINGS = tuple(f"chop_noise_{number}.txt" for number in range(5))
BASEBANDS = (("1hz", 1.0), ("10k", 1.0e4))
LEAST_HARMONIC = 31

NOTE = ("note: an estimate from .noise with the choppers held in phase 1, folded by the chopping harmonics; "
        "it leaves out charge injection noise and the switches' own flicker")

NODE_COUNTS = {"m": 4, "q": 3, "j": 3, "e": 4, "g": 4}


def folded(spectrum, frequency, fchop, harmonics):
    """Baseband power density at frequency of a source between the choppers, spectrum being its held density."""
    return sum(4 / (math.pi * k) ** 2 * (spectrum(k * fchop - frequency) + spectrum(k * fchop + frequency))
               for k in range(1, harmonics + 1, 2))


def base_net(net):
    """The schematic net of an rc extraction's piece (fold1__3 and fold1__a_61473_n2845n4 are pieces of fold1)."""
    return re.sub(r"__.*$", "", net)


def is_chopped(nets, gate=None):
    if gate is not None and base_net(gate) in PHASE_LINES:
        return False
    return any(base_net(net) in CHOPPED_NETS for net in nets)


# netlists

class Element:
    def __init__(self, name, nodes, model):
        self.name = name
        self.nodes = nodes
        self.model = model

    @property
    def is_fet(self):
        return len(self.nodes) == 4 and (self.name[0] == "m" or (self.name[0] == "x" and "fet" in self.model))


def parse_element(tokens):
    name = tokens[0]
    if name[0] == "x":
        words = []
        for token in tokens[1:]:
            if "=" in token or token == "params:":
                break
            words.append(token)
        if not words:
            return None
        return Element(name, words[:-1], words[-1])
    count = NODE_COUNTS.get(name[0], 2)
    return Element(name, tokens[1:1 + count], tokens[1 + count] if name[0] == "m" and len(tokens) > 5 else "")


def read_netlist(path, deck=False):
    """The top level's elements and the subcircuits of a SPICE file, {name: element} and {name: (ports, elements)}."""
    try:
        text = open(path).read().lower()
    except OSError as error:
        raise MeasureError(str(error)) from None
    if deck:
        text = text.partition("\n")[2]
    text = re.sub(r"\n\+", " ", text)

    top, cells = {}, {}
    scope, control = top, False
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0]
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".subckt":
            if len(tokens) < 2 or tokens[1] in cells:
                raise MeasureError(f"{path}: subcircuit {tokens[1:2]} is defined twice or has no name")
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            scope = {}
            cells[tokens[1]] = (ports, scope)
        elif keyword == ".ends":
            scope = top
        elif keyword[0].isalpha():
            element = parse_element(tokens)
            if element is None:
                raise MeasureError(f"{path}: unreadable element {line.strip()!r}")
            scope[element.name] = element
    return top, cells


def read_circuit(folder):
    """The deck's top level and every subcircuit of the project that the run simulated."""
    top, cells = read_netlist(os.path.join(folder, "run.sp"), deck=True)
    _, library = read_netlist(os.path.join(folder, "cells.spice"))
    for name, cell in library.items():
        if name in cells:
            raise MeasureError(f"{name} is defined in both run.sp and cells.spice")
        cells[name] = cell

    # decks include hb_top from cells/, which a run may have kept as an include
    for element in top.values():
        if element.name[0] == "x" and element.model not in cells and (ROOT / "cells" / f"{element.model}.spice").is_file():
            cells.update(read_netlist(ROOT / "cells" / f"{element.model}.spice")[1])

    if OPAMP not in cells:
        raise MeasureError(f"the run has no {OPAMP} subcircuit")
    ports, elements = cells[OPAMP]
    nets = {base_net(net) for net in ports} | {base_net(net) for element in elements.values() for net in element.nodes}
    missing = [net for net in CHOPPED_NETS if net not in nets]
    if missing:
        raise MeasureError(f"{OPAMP} has no net {', '.join(missing)}, so its chopped devices can't be found")
    return top, cells


def resolve(device, top, cells):
    """A listed device's (nets, gate) in hb_opamp, or None when it lies outside every hb_opamp instance.

    The listing names a device by its path from the top level, with its type letter first
    (m.xdut.xoa1.x12.msky130_fd_pr__pfet_01v8_lvt); the parts below a device of the kit are its own.
    """
    parts = device.lower().split(".")
    if len(parts) > 1:
        if len(parts[0]) != 1:
            raise MeasureError(f"{device}: not a device path")
        parts = parts[1:]

    scope, mapping = top, None
    for depth, name in enumerate(parts):
        element = scope.get(name)
        if element is None:
            raise MeasureError(f"{device}: no element {name} at {'.'.join(parts[:depth]) or 'the top level'}")
        nets = element.nodes if mapping is None else [mapping.get(node, "") for node in element.nodes]
        if element.name[0] == "x" and element.model in cells:
            ports, body = cells[element.model]
            if len(ports) != len(element.nodes):
                raise MeasureError(f"{device}: {name} has {len(element.nodes)} nodes for {len(ports)} ports of {element.model}")
            if element.model == OPAMP:
                mapping = {node: node for item in body.values() for node in item.nodes}
                mapping.update((port, port) for port in ports)
            elif mapping is not None:
                mapping = dict(zip(ports, nets))
            scope = body
            continue
        if element.name[0] != "x" and depth != len(parts) - 1:
            raise MeasureError(f"{device}: {name} is a primitive with parts below it")
        if mapping is None:
            return None
        return nets, (nets[1] if element.is_fet else None)
    raise MeasureError(f"{device}: ends at a subcircuit instance, not a device")


# listings

class Spectra:
    """Each device's input-referred power density at every listed frequency."""

    def __init__(self, points):
        first = points[0]
        self.devices = sorted(device_totals(first))
        keys = {}
        for key in first:
            if re.match(r"onoise[._]", key) and key[len("onoise_"):] in self.devices:
                keys[key[len("onoise_"):]] = key
        names = {key for key in first if re.match(r"onoise[._]", key)}

        # a mosfet's flicker part; one with a channel thermal part but no flicker part is an error,
        # since its shape would then pass for white
        flicker = {}
        for device, key in keys.items():
            parts = {name[len(key) + 1:] for name in names if len(name) > len(key) and name.startswith(key) and name[len(key)] in "._"}
            if "1overf" in parts:
                flicker[device] = next(name for name in names if len(name) > len(key) and name.startswith(key) and name[len(key) + 1:] == "1overf")
            elif "id" in parts:
                raise MeasureError(f"{device} lists a channel thermal part but no 1overf part")

        self.frequencies, self.powers, self.flicker_powers, self.indices = [], [], [], {}
        for point in points:
            if {key for key in point if re.match(r"onoise[._]", key)} != names:
                raise MeasureError(f"the listing at {point.get('frequency')} Hz names other devices than the first")
            gain = point["onoise_spectrum"] / point["inoise_spectrum"]
            powers = {device: (point[keys[device]] / gain) ** 2 for device in self.devices}
            self.flicker_powers.append({device: (point[flicker[device]] / gain) ** 2 if device in flicker else 0.0
                                        for device in self.devices})
            summed = math.sqrt(sum(powers.values()))
            if not math.isclose(summed, point["inoise_spectrum"], rel_tol=0.02):
                raise MeasureError(f"at {point['frequency']:.10g} Hz the devices add to {summed:.6g} V/rtHz, "
                                   f"not the listed {point['inoise_spectrum']:.6g}")
            self.frequencies.append(point["frequency"])
            self.powers.append(powers)

    def index(self, frequency):
        if frequency not in self.indices:
            found = [index for index, listed in enumerate(self.frequencies) if abs(listed - frequency) <= 1e-8 * frequency]
            if not found:
                raise MeasureError(f"no listing at {frequency:.10g} Hz")
            self.indices[frequency] = found[0]
        return self.indices[frequency]

    def at(self, device, frequency):
        return self.powers[self.index(frequency)][device]

    def white_at(self, device, frequency):
        """The device's density less its flicker part, input-referred."""
        return self.powers[self.index(frequency)][device] - self.flicker_powers[self.index(frequency)][device]

    def shape(self, device, frequency):
        """The device's own density over its white part at frequency, which its transfer does not change."""
        white = self.white_at(device, frequency)
        if not white > 0:
            raise MeasureError(f"{device} has no white part at {frequency:.10g} Hz to scale its flicker by")
        return self.at(device, frequency) / white


def read_listings(folder):
    """All listed points, and the chopping frequency and top harmonic that the deck listed them for."""
    points = []
    for name in LISTINGS:
        points += read_sweep(os.path.join(folder, name))
    if not all(point.get("frequency", 0) > 0 for point in points):
        raise MeasureError("a listing has no positive frequency")
    settings = {(point.get("fchop_hz"), point.get("top_harmonic")) for point in points}
    fchop, harmonics = settings.pop()
    if settings or fchop is None or harmonics is None:
        raise MeasureError("the listings disagree on fchop_hz and top_harmonic, or leave them out")
    if fchop <= 0 or harmonics != round(harmonics) or harmonics % 2 != 1 or harmonics < LEAST_HARMONIC:
        raise MeasureError(f"the folding sum needs fchop above zero and an odd top harmonic of {LEAST_HARMONIC} "
                           f"or more, not fchop {fchop:g} and harmonic {harmonics:g}")
    return points, fchop, int(harmonics)


def estimate(spectra, chopped, fchop, harmonics):
    """{baseband label: (estimated power, held power, chopped devices' folded power)} and the 1 Hz powers by device."""
    figures, devices_1hz = {}, {}
    for label, frequency in BASEBANDS:
        total = held = folded_total = 0.0
        for device in spectra.devices:
            own = spectra.at(device, frequency)
            power = own
            if device in chopped:
                # the device's noise near each harmonic is moved to baseband by the output choppers and then
                # sees the baseband transfer, so only its own shape is read at the harmonics; the held
                # amplifier's gain there would scale it by the loop's roll-off instead
                power = spectra.white_at(device, frequency) * folded(lambda offset: spectra.shape(device, offset),
                                                                     frequency, fchop, harmonics)
                folded_total += power
            total += power
            held += own
            if label == "1hz":
                devices_1hz[device] = power
        figures[label] = (total, held, folded_total)
    return figures, devices_1hz


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        sys.exit("usage: chop_noise.py FOLDER (or SIGNOFF_DIR set)")
    try:
        top, cells = read_circuit(folder)
        points, fchop, harmonics = read_listings(folder)
        spectra = Spectra(points)
        chopped = set()
        for device in spectra.devices:
            place = resolve(device, top, cells)
            if place is not None and is_chopped(*place):
                chopped.add(device)
        if not chopped:
            raise MeasureError(f"no listed device lies between the choppers of an {OPAMP} instance")
        figures, devices_1hz = estimate(spectra, chopped, fchop, harmonics)
        extracted = re.search(rf"(?m)^\* {OPAMP}, (extracted by (?:Magic|the project))\s*$",
                              open(os.path.join(folder, "cells.spice")).read())
    except MeasureError as error:
        print(f"Error: chopped noise: {error}")
        sys.exit(1)

    total, held, folded_total = figures["1hz"]
    print(f"en_1hz_nv = {math.sqrt(total) * 1e9:.6g}")
    print(f"en_10k_nv = {math.sqrt(figures['10k'][0]) * 1e9:.6g}")
    print(f"en_1hz_held_nv = {math.sqrt(held) * 1e9:.6g}")
    print(f"chopped_share_1hz_pct = {100 * folded_total / total:.6g}")
    print(f"chopped_devices = {len(chopped)}")
    print(NOTE)
    print(f"{OPAMP} netlist: {extracted[1] if extracted else 'schematic'}, "
          f"fchop {fchop / 1e6:g} MHz, odd harmonics to {harmonics}")
    for device, power in sorted(devices_1hz.items(), key=lambda item: -item[1])[:8]:
        side = "chopped" if device in chopped else "unchopped"
        print(f"largest at 1 Hz, {side}: {device}: {math.sqrt(power) * 1e9:.3f} nV/rtHz at the input")


if __name__ == "__main__":
    main()
