import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "lib"))
import noise_shares  # noqa: E402

# two op-amp devices and a ladder resistor, gain 64 from input to output, as ngspice lists them here
LISTING = """\
en_10k_nv = 7.0
frequency = 1.000000e+04
inoise_spectrum = {inoise:e}
onoise.m.xdut.xoa1.xin1a.msky130_fd_pr__pfet_01v8_lvt = 3.0e-07
onoise.m.xdut.xoa1.xin1a.msky130_fd_pr__pfet_01v8_lvt.1overf = 2.0e-07
onoise.m.xdut.xoa1.xin1a.msky130_fd_pr__pfet_01v8_lvt.id = 2.2e-07
onoise.m.xdut.xoa2.xin2b.msky130_fd_pr__pfet_01v8_lvt = 4.0e-07
onoise.r.xdut.xlad.xr64la.rbody = 1.2e-07
onoise_spectrum = {onoise:e}
"""


def write(tmp_path, inoise=None, onoise=None, listing=LISTING):
    onoise = onoise if onoise is not None else (0.3e-6 ** 2 + 0.4e-6 ** 2 + 0.12e-6 ** 2) ** 0.5
    inoise = inoise if inoise is not None else onoise / 64
    path = tmp_path / "noise_devices.txt"
    path.write_text(listing.format(inoise=inoise, onoise=onoise))
    return str(path)


def test_blocks_are_referred_to_the_input(tmp_path):
    blocks, largest = noise_shares.shares(noise_shares.read_listing(write(tmp_path)))
    assert blocks["oa1"] == pytest.approx(0.3e-6 / 64, rel=1e-6)
    assert blocks["oa2"] == pytest.approx(0.4e-6 / 64, rel=1e-6)
    assert blocks["lad"] == pytest.approx(0.12e-6 / 64, rel=1e-6)
    assert [device for device, _ in largest][:2] == [
        "m.xdut.xoa2.xin2b.msky130_fd_pr__pfet_01v8_lvt", "m.xdut.xoa1.xin1a.msky130_fd_pr__pfet_01v8_lvt"]


def test_parts_are_not_counted_twice(tmp_path):
    totals = noise_shares.device_totals(noise_shares.read_listing(write(tmp_path)))
    assert len(totals) == 3


def test_underscore_listing_reads_alike(tmp_path):
    underscored = LISTING.replace("onoise.", "onoise_").replace("lvt.", "lvt_")
    blocks, _ = noise_shares.shares(noise_shares.read_listing(write(tmp_path, listing=underscored)))
    assert blocks["oa2"] == pytest.approx(0.4e-6 / 64, rel=1e-6)


def test_devices_that_do_not_add_up_fail(tmp_path):
    with pytest.raises(noise_shares.MeasureError):
        noise_shares.shares(noise_shares.read_listing(write(tmp_path, onoise=1.0e-6)))


def test_missing_listing_fails(tmp_path):
    with pytest.raises(noise_shares.MeasureError):
        noise_shares.read_listing(str(tmp_path / "noise_devices.txt"))


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "noise_devices.txt"
    path.write_text("inoise_spectrum = 1e-9\nonoise_spectrum 6.4e-8\n")
    with pytest.raises(noise_shares.MeasureError):
        noise_shares.read_listing(str(path))


def test_zero_spectrum_fails(tmp_path):
    with pytest.raises(noise_shares.MeasureError):
        noise_shares.read_listing(write(tmp_path, inoise=0.0))


def test_sweep_gives_one_dict_a_frequency(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("fchop_hz = 1e6\nfrequency = (  1.0e+00\t1.0e+04\t)\ninoise_spectrum = (  2.0e-09\t1.0e-09\t)\n"
                    "onoise_spectrum = (  1.28e-07\t6.4e-08\t)\n")
    points = noise_shares.read_sweep(str(path))
    assert [point["frequency"] for point in points] == [1.0, 1e4]
    assert points[1]["onoise_spectrum"] == 6.4e-08 and points[1]["fchop_hz"] == 1e6
    with pytest.raises(noise_shares.MeasureError):
        noise_shares.read_listing(str(path))


def test_sweep_of_unequal_vectors_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("frequency = (  1.0e+00\t1.0e+04\t)\ninoise_spectrum = (  2.0e-09\t1.0e-09\t3.0e-09\t)\n"
                    "onoise_spectrum = (  1.28e-07\t6.4e-08\t)\n")
    with pytest.raises(noise_shares.MeasureError):
        noise_shares.read_sweep(str(path))
