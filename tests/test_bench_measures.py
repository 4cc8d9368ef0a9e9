import math
import re

import numpy
import pytest

from ngspice_deck import ROOT, run, value

SETTLE = ROOT / "benches" / "lib" / "settle.inc"
BANDWIDTH = ROOT / "benches" / "lib" / "bandwidth.inc"


def settle_deck(source, signal):
    return f"""settled time test
{source}
.control
tran 10n 20u
let settle_signal = {signal}
.endc
.include {SETTLE}
.control
echo "t_settle_us = $&t_settle_us"
.endc
.end
"""


@pytest.mark.parametrize("tau_us", [1.0, 2.0])
def test_settle_from_below(tmp_path, tau_us):
    # an rc step leaves the 5% band for the last time at tau ln 20
    source = f"v1 in 0 pwl(0 0 1n 1)\nr1 in x 1k\nc1 x 0 {tau_us}n"
    output = run(tmp_path, settle_deck(source, "v(x)"))
    assert value(output, "t_settle_us") == pytest.approx(tau_us * math.log(20), abs=0.03)


def test_settle_from_above(tmp_path):
    # overshoot to 1.2, straight back to 1.0 by 3 us: the upper edge 1.05 is crossed at 2.5 us
    source = "v1 x 0 pwl(0 0 1u 1.2 3u 1.0 20u 1.0)\nr1 x 0 1k"
    output = run(tmp_path, settle_deck(source, "v(x)"))
    assert value(output, "t_settle_us") == pytest.approx(2.5, abs=0.03)


def test_settle_of_a_negative_signal(tmp_path):
    source = f"v1 in 0 pwl(0 0 1n -1)\nr1 in x 1k\nc1 x 0 1n"
    output = run(tmp_path, settle_deck(source, "v(x)"))
    assert value(output, "t_settle_us") == pytest.approx(math.log(20), abs=0.03)


def test_settle_without_its_signal_fails(tmp_path):
    output = run(tmp_path, settle_deck("v1 x 0 1\nr1 x 0 1k", "v(nothing)"))
    assert not re.search(r"(?m)^t_settle_us = \S", output)
    assert "Error" in output


def bandwidth_deck(circuit):
    return f"""bandwidth test
v1 in 0 dc 0 ac 1
{circuit}
.control
ac dec 40 100 100meg
let bw_gain = abs(v(out))
.endc
.include {BANDWIDTH}
.end
"""


@pytest.mark.parametrize("resistance", [1e3, 2e3])
def test_bandwidth_of_one_pole(tmp_path, resistance):
    output = run(tmp_path, bandwidth_deck(f"r1 in out {resistance}\nc1 out 0 1n"))
    assert value(output, "bw_khz") == pytest.approx(1 / (2 * math.pi * resistance * 1e-9) / 1e3, rel=0.01)
    assert value(output, "peaking_db") == pytest.approx(0, abs=0.01)


def test_bandwidth_past_a_peak(tmp_path):
    # series rlc with q = 1: 1.25 dB of peaking, and the -3 dB point past it
    output = run(tmp_path, bandwidth_deck("r1 in a 1k\nl1 a out 1m\nc1 out 0 1n"))
    frequency = numpy.logspace(3, 7, 400001)
    s = 2j * math.pi * frequency
    gain = numpy.abs(1 / (1 + s * 1e3 * 1e-9 + s * s * 1e-3 * 1e-9))
    expected = frequency[numpy.nonzero(gain < 10 ** (-3 / 20))[0][0]]
    assert value(output, "bw_khz") == pytest.approx(expected / 1e3, rel=0.01)
    assert value(output, "peaking_db") == pytest.approx(20 * math.log10(gain.max()), abs=0.05)


def test_bandwidth_without_its_gain_fails(tmp_path):
    output = run(tmp_path, bandwidth_deck("r1 in out 1k\nc1 out 0 1n").replace("let bw_gain = abs(v(out))", ""))
    assert not re.search(r"(?m)^bw_khz = \S", output)
    assert "Error" in output
