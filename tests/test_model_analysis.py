import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import analysis  # noqa: E402

STEP = 5e-9


def step_record(response, length=80e-6, step=STEP):
    time = numpy.arange(round(length / step)) * step
    return time, response(time)


def first_order(gain, f3db, amplitude):
    tau = 1 / (2 * math.pi * f3db)
    return lambda t: gain * amplitude * (1 - numpy.exp(-t / tau))


def two_pole(gain, f1, f2, amplitude):
    p1, p2 = 2 * math.pi * f1, 2 * math.pi * f2
    return lambda t: gain * amplitude * (1 - (p2 * numpy.exp(-p1 * t) - p1 * numpy.exp(-p2 * t)) / (p2 - p1))


def two_pole_f3db(f1, f2):
    # (1 + x/f1^2)(1 + x/f2^2) = 2 with x = f^2
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, -1
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def judged(record, amplitude, gain, f3db):
    """Whether a step record passes as a channel of this gain and bandwidth, as the model's tests judge it."""
    dc_gain, measured = analysis.bandwidth(*record, amplitude)
    return dc_gain == pytest.approx(gain, rel=0.01) and measured == pytest.approx(f3db, rel=0.005)


def test_first_order_step():
    dc_gain, f3db = analysis.bandwidth(*step_record(first_order(64, 100e3, 2e-3)), 2e-3)
    assert dc_gain == pytest.approx(64, rel=1e-6)
    assert f3db == pytest.approx(100e3, rel=0.005)


def test_first_order_step_matches_the_sampled_pole_exactly():
    # the sampled step response of a pole at a = exp(-T/tau) has |H|^2 = (1 - a)^2 / (1 - 2a cos wT + a^2)
    time, y = step_record(first_order(8, 700e3, 0.02))
    a = math.exp(-STEP * 2 * math.pi * 700e3)
    exact = math.acos((1 + a * a - 2 * (1 - a) ** 2) / (2 * a)) / (2 * math.pi * STEP)
    assert analysis.bandwidth(time, y, 0.02)[1] == pytest.approx(exact, rel=1e-6)


def test_two_pole_step():
    dc_gain, f3db = analysis.bandwidth(*step_record(two_pole(8, 1e6, 3e6, 0.02)), 0.02)
    assert dc_gain == pytest.approx(8, rel=1e-6)
    assert f3db == pytest.approx(two_pole_f3db(1e6, 3e6), rel=0.005)


def test_right_channel_passes():
    assert judged(step_record(first_order(64, 100e3, 2e-3)), 2e-3, 64, 100e3)


def test_twice_the_bandwidth_does_not_pass():
    assert not judged(step_record(first_order(64, 200e3, 2e-3)), 2e-3, 64, 100e3)
    assert analysis.bandwidth(*step_record(first_order(64, 200e3, 2e-3)), 2e-3)[1] == pytest.approx(200e3, rel=0.005)


def test_half_the_bandwidth_does_not_pass():
    assert not judged(step_record(first_order(64, 50e3, 2e-3)), 2e-3, 64, 100e3)


def test_twice_the_gain_does_not_pass():
    # the record of a step twice the size read as the nominal one
    assert not judged(step_record(first_order(64, 100e3, 4e-3)), 2e-3, 64, 100e3)
    assert analysis.bandwidth(*step_record(first_order(64, 100e3, 4e-3)), 2e-3)[0] == pytest.approx(128, rel=1e-6)


def test_swapped_sign_does_not_pass():
    time, y = step_record(first_order(64, 100e3, 2e-3))
    assert not judged((time, -y), 2e-3, 64, 100e3)
    assert analysis.bandwidth(time, -y, 2e-3)[0] == pytest.approx(-64, rel=1e-6)


def test_output_before_the_step_is_taken_off():
    time, y = step_record(first_order(64, 100e3, 2e-3))
    dc_gain, f3db = analysis.bandwidth(time, y + 0.01, 2e-3, before=0.01)
    assert dc_gain == pytest.approx(64, rel=1e-6)
    assert f3db == pytest.approx(100e3, rel=0.005)


def test_unsettled_step_raises():
    # 4 us is 2.5 time constants of a 100 kHz pole
    with pytest.raises(analysis.AnalysisError, match="settled"):
        analysis.bandwidth(*step_record(first_order(64, 100e3, 2e-3), length=4e-6), 2e-3)


def test_ringing_step_raises():
    time, y = step_record(first_order(8, 700e3, 0.02))
    y = y * (1 + 0.01 * numpy.sin(2 * math.pi * 1e6 * time))
    with pytest.raises(analysis.AnalysisError, match="settled"):
        analysis.bandwidth(time, y, 0.02)


def test_no_3db_point_below_a_quarter_of_nyquist_raises():
    # a pole at 40 MHz lies above a quarter of the 100 MHz Nyquist frequency of a 5 ns step
    with pytest.raises(analysis.AnalysisError, match="Nyquist"):
        analysis.bandwidth(*step_record(first_order(8, 40e6, 0.02), length=2e-6), 0.02)


def test_uneven_samples_raise():
    time, y = step_record(first_order(64, 100e3, 2e-3))
    time[100] += STEP / 3
    with pytest.raises(analysis.AnalysisError, match="evenly"):
        analysis.bandwidth(time, y, 2e-3)


def sine_record(amplitude, f0, harmonics, periods=3, samples_per_period=2000, offset=0.1):
    step = 1 / (f0 * samples_per_period)
    time = numpy.arange(periods * samples_per_period) * step
    y = offset + amplitude * numpy.sin(2 * math.pi * f0 * time)
    for k, dbc in harmonics.items():
        y += amplitude * 10 ** (dbc / 20) * numpy.sin(2 * math.pi * k * f0 * time + 0.3 * k)
    return time, y


@pytest.mark.parametrize("amplitude", [0.5, 1e-3])
@pytest.mark.parametrize("second,third", [(-70, -80), (-80, -70)])
def test_known_harmonics(amplitude, second, third):
    total, rows = analysis.thd(*sine_record(amplitude, 1e3, {2: second, 3: third}), 1e3)
    levels = {k: level for k, _, level in rows}
    assert [k for k, _, _ in rows] == list(range(2, 11))
    assert [frequency for _, frequency, _ in rows] == pytest.approx([1e3 * k for k in range(2, 11)])
    assert total == pytest.approx(10 * math.log10(1e-7 + 1e-8), abs=0.1)
    assert total == pytest.approx(-69.6, abs=0.1)
    assert levels[2] == pytest.approx(second, abs=0.01)
    assert levels[3] == pytest.approx(third, abs=0.01)
    assert max(levels[k] for k in range(4, 11)) < -200


def test_pure_sine_has_no_distortion():
    total, _ = analysis.thd(*sine_record(0.5, 1e3, {}), 1e3)
    assert total < -200


def test_part_period_raises():
    time, y = sine_record(0.5, 1e3, {2: -70})
    with pytest.raises(analysis.AnalysisError, match="whole number"):
        analysis.thd(time[:-7], y[:-7], 1e3)


def test_coarse_sampling_raises():
    # 20 samples a period put the 10th harmonic at the Nyquist frequency
    with pytest.raises(analysis.AnalysisError, match="Nyquist"):
        analysis.thd(*sine_record(0.5, 1e3, {2: -70}, samples_per_period=20), 1e3)


def write(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return str(path)


def test_record_is_read(tmp_path):
    time, y = analysis.read_record(write(tmp_path, "0.000000000e+00 1.0e-03\n5.000000000e-09 -2.5e-02\n"))
    assert list(time) == [0.0, 5e-9]
    assert list(y) == [1e-3, -2.5e-2]


def test_written_step_record_reads_back(tmp_path):
    time, y = step_record(first_order(64, 100e3, 2e-3))
    path = tmp_path / "step.txt"
    path.write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time, y)))
    dc_gain, f3db = analysis.bandwidth(*analysis.read_record(str(path)), 2e-3)
    assert dc_gain == pytest.approx(64, rel=1e-6)
    assert f3db == pytest.approx(100e3, rel=0.005)


@pytest.mark.parametrize("text,match", [
    ("", "samples"),
    ("0 1\n", "samples"),
    ("0 1\n5e-9 x\n", "not a number"),
    ("0 1\n5e-9\n", "expected"),
    ("0 1\n5e-9 2 3\n", "expected"),
    ("0 1\n5e-9 nan\n", "not finite"),
    ("0 1\n5e-9 2\n5e-9 3\n", "does not increase"),
    ("0 1\n5e-9 2\n1e-9 3\n", "does not increase"),
    ("Error: vout = 4 V\n", "expected"),
])
def test_garbled_record_raises(tmp_path, text, match):
    with pytest.raises(analysis.AnalysisError, match=match):
        analysis.read_record(write(tmp_path, text))


def test_missing_record_raises(tmp_path):
    with pytest.raises(analysis.AnalysisError, match="cannot read"):
        analysis.read_record(str(tmp_path / "absent.txt"))
