import math

import pytest

from ngspice_deck import ROOT, bench, run, value

STANDIN = ROOT / "tests" / "cases" / "ideal_channel.spice"


def standin(tmp_path, name, g64):
    return run(tmp_path, bench(name, top=STANDIN, params=f".param g64={g64}"))


@pytest.mark.parametrize("g64, error", [(0, 1.0), (1, 1.5)])
def test_dcgain_reads_the_known_gain_error(tmp_path, g64, error):
    output = standin(tmp_path, "dcgain", g64)
    assert "Error" not in output
    assert value(output, "err_pct") == pytest.approx(error, abs=0.01)


@pytest.mark.parametrize("g64, error", [(0, 1.0), (1, 1.5)])
def test_tran_reads_the_known_gain_error(tmp_path, g64, error):
    output = standin(tmp_path, "tran", g64)
    assert "Error" not in output
    assert value(output, "gain_err_pct") == pytest.approx(error, abs=0.05)


def test_mismatch_reads_offset_cmrr_and_loaded_gain(tmp_path):
    output = standin(tmp_path, "mismatch", 1)
    assert "Error" not in output
    # 0.5 mV at the input times 63.04, referred back through the ideal 64
    assert value(output, "vos_signed_mv") == pytest.approx(0.5 * 63.04 / 64, rel=1e-3)
    assert value(output, "cmrr_db") == pytest.approx(20 * math.log10(64 / 0.01), abs=0.05)
    assert value(output, "a1_loaded_db") == pytest.approx(80, abs=0.05)


def test_cmrr_keeps_a_common_mode_gain_below_six_digits(tmp_path):
    # 2e-8 moves the output 2 nV over the 0.1 V step, below the sixth digit of its 4 mV offset
    tiny = STANDIN.read_text().replace("+ 0.01*((v(vinp)", "+ 2e-8*((v(vinp)")
    (tmp_path / "tiny.spice").write_text(tiny)
    output = run(tmp_path, bench("mismatch", top=tmp_path / "tiny.spice", params=".param g64=0"))
    assert "Error" not in output
    assert value(output, "acm") == pytest.approx(2e-8, rel=1e-3)
    assert value(output, "cmrr_db") == pytest.approx(20 * math.log10(8 / 2e-8), abs=0.05)


def test_offset_sign_follows_the_output(tmp_path):
    negative = STANDIN.read_text().replace("+ 0.5m)", "- 0.5m)")
    (tmp_path / "negative.spice").write_text(negative)
    output = run(tmp_path, bench("mismatch", top=tmp_path / "negative.spice", params=".param g64=0"))
    assert value(output, "vos_signed_mv") == pytest.approx(-0.5 * 7.92 / 8, rel=1e-3)
    assert value(output, "vos_mv") == pytest.approx(0.5 * 7.92 / 8, rel=1e-3)


def test_power_reads_the_known_supply_current(tmp_path):
    output = standin(tmp_path, "power", 1)
    assert "Error" not in output
    assert value(output, "p_mw") == pytest.approx(1.8 * (1.0 + 0.03 + 0.04), rel=0.01)


def test_state_check_reads_ref_sag(tmp_path):
    output = standin(tmp_path, "dcgain", 0)
    assert value(output, "ref_sag_mv") == pytest.approx(-10, abs=0.01)
    assert value(output, "ib_oa1_ua") == pytest.approx(10, rel=1e-3)


def test_state_check_voids_a_ref_far_from_mid_rail(tmp_path):
    shifted = STANDIN.read_text().replace("v(vdd)/2 - 0.01", "v(vdd)/2 - 0.08")
    (tmp_path / "shifted.spice").write_text(shifted)
    output = run(tmp_path, bench("dcgain", top=tmp_path / "shifted.spice", params=".param g64=0"))
    assert "Error: ref is more than 50 mV from vdd/2" in output


def test_headroom_is_positive_in_saturation(tmp_path):
    output = standin(tmp_path, "headroom", 1)
    for name in ("headroom_pos_oa1_mv", "headroom_neg_oa2_mv"):
        assert 50 < value(output, name) < 1800


def test_headroom_finds_a_device_in_triode(tmp_path):
    # one folding sink held at 20 mV of vds, far below its vdsat
    triode = STANDIN.read_text().replace("xsink1 nd nd vss vss", "vsqueeze squeezed vss 0.02\nxsink1 squeezed nd vss vss")
    (tmp_path / "triode.spice").write_text(triode)
    output = run(tmp_path, bench("headroom", top=tmp_path / "triode.spice", params=".param g64=1"))
    assert value(output, "headroom_pos_oa1_mv") < -30
    assert value(output, "headroom_neg_oa2_mv") < -30
