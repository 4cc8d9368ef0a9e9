import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "lib"))
import chop_noise  # noqa: E402
from noise_shares import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "chop_noise"
FCHOP = 1e6
TOP = 31
ZETA3 = 1.2020569031595942

# the case listings' sources, input-referred white density and flicker corner, at a gain of 64
CHOPPED = {"m.xdut.xoa1.x0.msky130_fd_pr__pfet_01v8_lvt": (6e-9, 100e3),
           "m.xdut.xoa1.x2.msky130_fd_pr__nfet_01v8": (3e-9, 20e3),
           "r.xdut.xoa1.x3.x0.rbody": (2e-9, 0.0),
           "r.xdut.xoa1.r0": (0.5e-9, 0.0)}
UNCHOPPED = {"m.xdut.xoa1.x4.msky130_fd_pr__nfet_01v8": (1e-9, 1e3),
             "m.xdut.xoa1.x1.msky130_fd_pr__nfet_01v8": (1.3e-9, 0.0),
             "m.xdut.xoa1.xfold.xa.msky130_fd_pr__nfet_01v8": (0.4e-9, 0.0),
             "r.xdut.rfb": (1e-9, 0.0),
             "rg64": (0.2e-9, 0.0)}


def truncation(top=TOP):
    return 8 / math.pi ** 2 * sum(1 / k ** 2 for k in range(1, top + 1, 2))


def flicker_excess(corner, fchop=FCHOP):
    return 7 * ZETA3 * corner / (math.pi ** 2 * fchop)


def expected(chopped, unchopped, frequency):
    power = sum(white ** 2 * (truncation() + flicker_excess(corner)) for white, corner in chopped.values())
    power += sum(white ** 2 * (1 + corner / frequency) for white, corner in unchopped.values())
    return math.sqrt(power) * 1e9


def run(folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "lib" / "chop_noise.py"), str(folder)],
                          capture_output=True, text=True, env=environment, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, mark, value = line.partition(" = ")
        if mark:
            figures[name] = float(value)
    return done, figures


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


# folding sum

def white_holds(fold):
    return math.isclose(fold(lambda f: 1.0, 1.0, FCHOP, TOP), truncation(), rel_tol=1e-9)


def flicker_holds(fold, corner=30e3):
    excess = fold(lambda f: 1 + corner / f, 1.0, FCHOP, TOP) - truncation()
    # the odd harmonics above 31 would add 1/(4 31^2) of the sum of 1/k^3
    return math.isclose(excess, flicker_excess(corner), rel_tol=1e-3)


def test_white_source_stays_white_within_truncation():
    assert white_holds(chop_noise.folded)
    assert 0.98 < truncation() < 0.99


def test_flicker_folds_to_its_known_excess():
    assert flicker_holds(chop_noise.folded)
    assert flicker_holds(chop_noise.folded, corner=1e6)


def test_wrong_weights_are_caught():
    def doubled(spectrum, f, fchop, top):
        return 2 * chop_noise.folded(spectrum, f, fchop, top)

    def first_power(spectrum, f, fchop, top):
        return sum(4 / (math.pi ** 2 * k) * (spectrum(k * fchop - f) + spectrum(k * fchop + f)) for k in range(1, top + 1, 2))

    def every_harmonic(spectrum, f, fchop, top):
        return sum(4 / (math.pi * k) ** 2 * (spectrum(k * fchop - f) + spectrum(k * fchop + f)) for k in range(1, top + 1))

    def halved_flicker(spectrum, f, fchop, top):
        return chop_noise.folded(lambda offset: (spectrum(offset) + 1) / 2, f, fchop, top)

    for wrong in (doubled, first_power, every_harmonic):
        assert not white_holds(wrong)
    assert white_holds(halved_flicker) and not flicker_holds(halved_flicker)


# classification

def test_classification_by_nets():
    assert chop_noise.is_chopped(["fold1__3", "vbn", "ns1", "vss"], "vbn")
    assert chop_noise.is_chopped(["fold1__a_61473_n2845n4", "vbn", "ns1", "vss"], "vbn")
    assert not chop_noise.is_chopped(["first__a_61473_n2845n4", "vcn", "cs1", "vss"], "vcn")
    assert chop_noise.is_chopped(["md2", "mirror", "ls2", "vdd"], "mirror")
    assert not chop_noise.is_chopped(["gp1", "ph1", "inp", "vss"], "ph1")
    assert not chop_noise.is_chopped(["gp1", "ph2b__4", "inn", "vss"], "ph2b__4")
    assert not chop_noise.is_chopped(["first", "vcn", "cs1", "vss"], "vcn")
    assert not chop_noise.is_chopped(["fold10", "fold1_3"])


def test_paths_resolve_to_the_opamp_nets():
    top, cells = chop_noise.read_circuit(CASE)
    nets, gate = chop_noise.resolve("m.xdut.xoa1.x2.msky130_fd_pr__nfet_01v8", top, cells)
    assert nets == ["fold1__3", "vbn", "ns1", "vss"] and gate == "vbn"
    assert chop_noise.resolve("r.xdut.xoa1.r0", top, cells) == (["fold1", "fold1__3"], None)
    assert chop_noise.resolve("r.xdut.xoa1.x3.x0.rbody", top, cells) == (["ns1", "vss", "vss"], None)
    assert chop_noise.resolve("m.xdut.xoa1.xfold.xa.msky130_fd_pr__nfet_01v8", top, cells) == (["fold1", "ph1", "cs1", "vss"], "ph1")
    assert chop_noise.resolve("r.xdut.rfb", top, cells) is None
    assert chop_noise.resolve("rg64", top, cells) is None


@pytest.mark.parametrize("device", ["m.xdut.xoa1.x99.msky130_fd_pr__nfet_01v8", "m.xdut.xoa3.x0.msky130_fd_pr__nfet_01v8",
                                    "m.xdut.xoa1", "r.xdut.xoa1.r0.rbody", "rmissing"])
def test_unresolvable_path_fails(device):
    top, cells = chop_noise.read_circuit(CASE)
    with pytest.raises(MeasureError):
        chop_noise.resolve(device, top, cells)


def test_opamp_without_a_chopped_net_fails(case):
    cells = case / "cells.spice"
    cells.write_text(cells.read_text().replace("gp2", "gq2"))
    with pytest.raises(MeasureError, match="gp2"):
        chop_noise.read_circuit(case)


# whole post script on the case run

def test_case_figures(case):
    done, figures = run(case)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["en_1hz_nv"] == pytest.approx(expected(CHOPPED, UNCHOPPED, 1.0), rel=5e-4)
    assert figures["en_10k_nv"] == pytest.approx(expected(CHOPPED, UNCHOPPED, 1e4), rel=5e-4)
    held = math.sqrt(sum(white ** 2 * (1 + corner) for white, corner in {**CHOPPED, **UNCHOPPED}.values())) * 1e9
    assert figures["en_1hz_held_nv"] == pytest.approx(held, rel=1e-5)
    chopped = sum(white ** 2 * (truncation() + flicker_excess(corner)) for white, corner in CHOPPED.values()) * 1e18
    assert figures["chopped_share_1hz_pct"] == pytest.approx(100 * chopped / figures["en_1hz_nv"] ** 2, rel=1e-3)
    assert figures["chopped_devices"] == len(CHOPPED)
    assert "charge injection" in done.stdout and "extracted by Magic" in done.stdout


def test_cascode_on_the_wrong_side_changes_the_answer(case):
    cells = case / "cells.spice"
    cells.write_text(cells.read_text().replace("X4 first vcn cs1 vss", "X4 first vcn fold1 vss"))
    done, figures = run(case)
    assert done.returncode == 0, done.stdout + done.stderr
    cascode = "m.xdut.xoa1.x4.msky130_fd_pr__nfet_01v8"
    moved = {**CHOPPED, cascode: UNCHOPPED[cascode]}
    stayed = {device: source for device, source in UNCHOPPED.items() if device != cascode}
    assert figures["en_1hz_nv"] == pytest.approx(expected(moved, stayed, 1.0), rel=5e-4)
    assert figures["en_1hz_nv"] < 0.5 * expected(CHOPPED, UNCHOPPED, 1.0)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "unknown device"])
def test_bad_listing_fails(case, damage):
    listing = case / "chop_noise_2.txt"
    text = listing.read_text()
    if damage == "missing":
        listing.unlink()
    elif damage == "garbled":
        listing.write_text(text.replace("onoise_spectrum = ", "onoise_spectrum "))
    elif damage == "short":
        # the last sideband of every vector goes, so 31 fchop + 1 Hz is not listed
        listing.write_text("\n".join(line.rsplit("\t", 2)[0] + "\t)" if "(" in line else line for line in text.splitlines()))
    else:
        for each in case.glob("chop_noise_*.txt"):
            each.write_text(each.read_text().replace("r.xdut.rfb", "r.xdut.rfx"))
    done, _ = run(case)
    assert done.returncode != 0
    assert done.stdout.startswith("Error:")


# referral through the baseband transfer

def rolled_off_points(fchop=FCHOP, top=TOP):
    """Listings of one white resistor and one mosfet, both chopped, behind a gain that falls as 64/(1 + f/100 kHz).

    The resistor's output density is flat, so its input-referred density rises with the roll-off, as a
    device behind the first stage does in the held amplifier. The mosfet's output density follows the
    gain, with a flicker corner of 20 kHz.
    """
    frequencies = [1.0, 1e4] + [k * fchop + sign * f for f in (1.0, 1e4) for k in range(1, top + 1, 2) for sign in (-1, 1)]
    points = []
    for f in frequencies:
        gain = 64 / (1 + f / 1e5)
        resistor = 64 * 2e-9
        channel = gain * 3e-9
        flicker = channel * math.sqrt(20e3 / f)
        mosfet = math.sqrt(channel ** 2 + flicker ** 2)
        output = math.sqrt(resistor ** 2 + mosfet ** 2)
        points.append({"frequency": f, "onoise_spectrum": output, "inoise_spectrum": output / gain,
                       "onoise_r.xdut.xoa1.r0": resistor,
                       "onoise.m.xdut.xoa1.x0.msky130_fd_pr__nfet_01v8": mosfet,
                       "onoise.m.xdut.xoa1.x0.msky130_fd_pr__nfet_01v8.1overf": flicker,
                       "onoise.m.xdut.xoa1.x0.msky130_fd_pr__nfet_01v8.id": channel})
    return points


def test_folding_follows_the_baseband_transfer():
    spectra = chop_noise.Spectra(rolled_off_points())
    chopped = set(spectra.devices)
    figures, devices = chop_noise.estimate(spectra, chopped, FCHOP, TOP)
    # the resistor's baseband density is 2 nV/rtHz at 1 Hz (gain 64), and it stays white when folded
    assert math.sqrt(devices["r.xdut.xoa1.r0"]) == pytest.approx(2e-9 * (1 + 1 / 1e5) * math.sqrt(truncation()), rel=1e-6)
    # the mosfet keeps its baseband white part and gains only its folded flicker excess
    mosfet = devices["m.xdut.xoa1.x0.msky130_fd_pr__nfet_01v8"]
    assert mosfet == pytest.approx((3e-9) ** 2 * (truncation() + flicker_excess(20e3)), rel=1e-3)


def test_mosfet_without_a_flicker_part_fails():
    points = rolled_off_points()
    for point in points:
        del point["onoise.m.xdut.xoa1.x0.msky130_fd_pr__nfet_01v8.1overf"]
    with pytest.raises(MeasureError):
        chop_noise.Spectra(points)
