import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import fit  # noqa: E402
import model_bench  # noqa: E402

OPAMP = dict(gm1=8e-4, r1=3e7, c1=1.5e-12, cc=1.8e-11, rz=2600.0, gm2=8.7e-4, r2=1.5e5, c2=4e-13, gml=1.8e-3, kb=7.5e-3,
             fb=1.5e6, ff=4.5e7, fm=3e7)
LOADS = (1e-12, 5e-12)
SWEEP = numpy.geomspace(100, 1e8, 121)
# the mirror node's slow zero, which keeps its level off the plateau at 100 Hz
MIRROR_ZERO = 20.0


def mirror(frequency, fm, ff=math.inf, level=-0.4):
    return level * (1 + MIRROR_ZERO / (1j * frequency)) / ((1 + 1j * frequency / ff) * (1 + 1j * frequency / fm))


def bias_port(frequency, kb, fb):
    return kb * (1j * frequency / fb) / (1 + 1j * frequency / fb)


def opamp_run(values, cload, frequency=SWEEP):
    """(cload, frequency, first, zero, out, mirror, bias) of the op-amp's small-signal equations at vd = 1."""
    s = 2j * math.pi * frequency
    miller = 1 / (values["rz"] + 1 / (s * values["cc"]))
    fold = 1 / (1 + s / (2 * math.pi * values["ff"]))
    drive = values["gm1"] * fold * (1 + 1 / (1 + s / (2 * math.pi * values["fm"]))) / 2
    coupling = bias_port(frequency, values["kb"], values["fb"])

    # first node: drive + (g1 + s c1) v1 + ic = 0, output node: gm2 v1 + (g2 + s co) vo - ic + gml vb = 0
    a11, a12 = 1 / values["r1"] + s * values["c1"] + miller, -miller
    a21 = values["gm2"] - miller
    a22 = 1 / values["r2"] + s * (values["c2"] + cload) + miller + values["gml"] * coupling
    determinant = a11 * a22 - a12 * a21
    first = -drive * a22 / determinant
    out = drive * a21 / determinant
    zero = first - miller * (first - out) * values["rz"]
    return cload, frequency, first, zero, out, mirror(frequency, values["fm"], values["ff"]), coupling * out


def assert_fit(got, expected, rel=0.01):
    assert set(got) == set(expected)
    for name, value in expected.items():
        assert got[name] == pytest.approx(value, rel=rel, abs=0), name


# op-amp

def test_synthetic_runs_follow_the_gain_of_the_equations():
    for cload in LOADS:
        _, frequency, _, _, out, _, _ = opamp_run(OPAMP, cload)
        assert fit.opamp_gain(OPAMP, frequency, cload) == pytest.approx(out, rel=1e-9, abs=0)


def test_mirror_level_is_off_at_100_hz():
    level = mirror(numpy.array([100.0, 3e4]), OPAMP["fm"])
    assert abs(level[0] / level[1] - 1) > 0.15


def test_opamp_fit_returns_the_parameters():
    assert_fit(fit.opamp([opamp_run(OPAMP, cload) for cload in LOADS]), OPAMP)


def test_opamp_fit_takes_the_loads_in_either_order():
    assert_fit(fit.opamp([opamp_run(OPAMP, cload) for cload in LOADS[::-1]]), OPAMP)


@pytest.mark.parametrize("name", sorted(OPAMP))
def test_doubled_parameter_fits_doubled(name):
    doubled = dict(OPAMP, **{name: 2 * OPAMP[name]})
    got = fit.opamp([opamp_run(doubled, cload) for cload in LOADS])
    assert_fit(got, doubled)
    assert got[name] / OPAMP[name] == pytest.approx(2, rel=0.01)


@pytest.mark.parametrize("loads", [LOADS[:1], (LOADS[0], LOADS[0])])
def test_one_load_raises(loads):
    with pytest.raises(fit.FitError, match="two unequal load"):
        fit.opamp([opamp_run(OPAMP, cload) for cload in loads])


def test_sparse_sweep_raises():
    runs = [opamp_run(OPAMP, cload, numpy.geomspace(100, 1e8, 13)) for cload in LOADS]
    with pytest.raises(fit.FitError, match="fewer than 10"):
        fit.opamp(runs)


def test_fold_and_mirror_poles_are_told_apart():
    # v(mirror) is the same with the two poles swapped; the first node's direct half is not
    swapped = dict(OPAMP, ff=OPAMP["fm"], fm=OPAMP["ff"])
    assert_fit(fit.opamp([opamp_run(swapped, cload) for cload in LOADS]), swapped)


@pytest.mark.parametrize("bias", [0.0, math.nan])
def test_silent_bias_port_raises(bias):
    runs = [opamp_run(OPAMP, cload) for cload in LOADS]
    runs[1] = runs[1][:6] + (numpy.full(len(SWEEP), bias, dtype=complex),)
    with pytest.raises(fit.FitError, match="ibias"):
        fit.opamp(runs)


# bias port

@pytest.mark.parametrize("kb,fb", [(7.5e-3, 1.5e6), (1.5e-2, 1.5e6), (7.5e-3, 3e5)])
def test_bias_coupling(kb, fb):
    out = 1 / (1 + 1j * SWEEP / 1e3)
    got = fit.bias_coupling(SWEEP, bias_port(SWEEP, kb, fb) * out, out)
    assert got == pytest.approx((kb, fb), rel=0.01, abs=0)


def test_inverted_bias_coupling_raises():
    with pytest.raises(fit.FitError, match="1/kb"):
        fit.bias_coupling(SWEEP, -bias_port(SWEEP, 7.5e-3, 1.5e6), numpy.ones(len(SWEEP)))


def test_bias_coupling_outside_the_band_raises():
    frequency = numpy.geomspace(100, 1e4, 21)
    with pytest.raises(fit.FitError, match="bias port"):
        fit.bias_coupling(frequency, bias_port(frequency, 7.5e-3, 1.5e6), numpy.ones(len(frequency)))


# mirror pole

@pytest.mark.parametrize("reverse", [False, True])
def test_mirror_pole(reverse):
    frequency = SWEEP[::-1] if reverse else SWEEP
    assert fit.mirror_pole(frequency, mirror(frequency, 3e7)) == pytest.approx(3e7, rel=0.01)


def test_mirror_pole_behind_the_fold():
    values = mirror(SWEEP, 3e7, 4.5e7)
    assert fit.mirror_pole(SWEEP, values, 4.5e7) == pytest.approx(3e7, rel=0.01)
    # read alone, the two poles lump into one below both
    assert fit.mirror_pole(SWEEP, values) < 2.2e7


@pytest.mark.parametrize("end", [0, -1])
@pytest.mark.parametrize("factor", [1.5, 0.5])
def test_mirror_pole_takes_the_plateau_median(end, factor):
    values = mirror(SWEEP, 3e7)
    plateau = numpy.nonzero((SWEEP >= 1e4) & (SWEEP <= 1e5))[0]
    values[plateau[end]] *= factor
    assert fit.mirror_pole(SWEEP, values) == pytest.approx(3e7, rel=0.01)


def test_mirror_pole_without_plateau_raises():
    frequency = numpy.geomspace(1e6, 1e8, 41)
    with pytest.raises(fit.FitError, match="plateau"):
        fit.mirror_pole(frequency, mirror(frequency, 3e7))


def test_leading_mirror_raises():
    with pytest.raises(fit.FitError, match="lag"):
        fit.mirror_pole(SWEEP, numpy.conj(mirror(SWEEP, 3e7)))


# noise

@pytest.mark.parametrize("enw,fc", [(9e-9, 2e3), (4e-9, 50.0), (20e-9, 0.0)])
def test_noise(enw, fc):
    frequency = numpy.geomspace(1, 1e6, 61)
    density = numpy.sqrt(enw ** 2 * (1 + fc / frequency))
    white, corner = fit.noise(frequency, density)
    assert white == pytest.approx(enw, rel=0.01, abs=0)
    assert corner == pytest.approx(fc, rel=0.01, abs=1e-6)


def test_noise_with_few_points_raises():
    frequency = numpy.geomspace(10, 100e3, 4)
    with pytest.raises(fit.FitError, match="fewer than 5"):
        fit.noise(frequency, numpy.full(4, 1e-8))


def test_rising_noise_raises():
    frequency = numpy.geomspace(1, 1e6, 61)
    with pytest.raises(fit.FitError, match="noise fit gives"):
        fit.noise(frequency, 1e-9 * numpy.sqrt(frequency))


# input capacitance

def input_current(frequency, capacitance=3e-12, conductance=20e-6):
    # ngspice counts the source's current into its positive terminal
    return -(conductance + 2j * math.pi * frequency * capacitance)


def test_input_capacitance():
    frequency = numpy.geomspace(1e3, 1e8, 51)
    assert fit.input_capacitance(frequency, input_current(frequency)) == pytest.approx(3e-12, rel=0.01, abs=0)


@pytest.mark.parametrize("end", [0, -1])
@pytest.mark.parametrize("factor", [1.5, 0.5])
def test_input_capacitance_takes_the_median(end, factor):
    frequency = numpy.geomspace(1e3, 1e8, 51)
    current = input_current(frequency)
    band = numpy.nonzero((frequency >= 1e5) & (frequency <= 2e6))[0]
    current[band[end]] = input_current(frequency[band[end]], 3e-12 * factor)
    assert fit.input_capacitance(frequency, current) == pytest.approx(3e-12, rel=0.01, abs=0)


def test_input_capacitance_outside_the_band_raises():
    frequency = numpy.geomspace(1e7, 1e8, 11)
    with pytest.raises(fit.FitError, match="band"):
        fit.input_capacitance(frequency, input_current(frequency))


def test_resistive_input_raises():
    frequency = numpy.geomspace(1e3, 1e8, 51)
    with pytest.raises(fit.FitError, match="capacitive"):
        fit.input_capacitance(frequency, input_current(frequency, 0.0))


# lead capacitor

def tap_ratio(frequency, runit, clead, ctap):
    s = 2j * math.pi * frequency
    upper = 1 / (8 * runit) + s * clead
    return upper / (upper + 1 / (56 * runit) + s * ctap)


@pytest.mark.parametrize("clead,ctap", [(18e-12, 0.5e-12), (36e-12, 0.5e-12), (18e-12, 1e-12)])
def test_lead_capacitor(clead, ctap):
    frequency = numpy.geomspace(1e3, 1e8, 51)
    got = fit.lead_capacitor(frequency, tap_ratio(frequency, 500.0, clead, ctap), 500.0)
    assert got == pytest.approx((clead, ctap), rel=0.01, abs=0)


def test_negative_lead_capacitor_raises():
    frequency = numpy.geomspace(1e3, 1e8, 51)
    with pytest.raises(fit.FitError, match="lead capacitance"):
        fit.lead_capacitor(frequency, tap_ratio(frequency, 500.0, -18e-12, 0.5e-12), 500.0)


# output stage's curve

R2, RTH = 1.5e5, 3.2e4


def stage(first):
    return 0.9 - 0.8 * numpy.tanh((first - 0.8) / 0.006)


def loaded(first, open_circuit, source, follow):
    # (E - out)/R2 = (out - vth)/rth with vth = source + follow out
    return (open_circuit * RTH + source * R2) / (RTH + R2 * (1 - follow))


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("source,follow", [(0.4, 0.05), (0.9, 0.0), (0.6, -0.07)])
def test_curve_recovers_the_open_circuit_voltage(reverse, source, follow):
    first = numpy.linspace(0.77, 0.83, 601)
    if reverse:
        first = first[::-1]
    out = loaded(first, stage(first), source, follow)
    first_grid, open_circuit = fit.curve(first, out, R2, RTH, source + follow * out)
    assert len(first_grid) == 81
    assert numpy.all(numpy.diff(first_grid) > 0)
    assert open_circuit == pytest.approx(stage(first_grid), abs=1e-4)
    assert numpy.ptp(open_circuit) > 1.5


def test_curve_takes_a_fixed_source():
    first = numpy.linspace(0.77, 0.83, 601)
    out = loaded(first, stage(first), 0.9, 0.0)
    _, open_circuit = fit.curve(first, out, R2, RTH, 0.9)
    _, followed = fit.curve(first, out, R2, RTH, numpy.full(first.shape, 0.9))
    assert open_circuit == pytest.approx(followed, abs=1e-12)


def test_curve_misses_a_load_line_that_stands_still():
    # the loaded curve of a following source read with the source held: E comes out wrong
    first = numpy.linspace(0.77, 0.83, 601)
    out = loaded(first, stage(first), 0.4, 0.05)
    first_grid, open_circuit = fit.curve(first, out, R2, RTH, 0.4)
    assert numpy.max(numpy.abs(open_circuit - stage(first_grid))) > 0.05


def test_non_monotonic_curve_raises():
    first = numpy.linspace(0.77, 0.83, 601)
    bump = stage(first) + numpy.exp(-((first - 0.8) / 0.002) ** 2)
    out = loaded(first, bump, 0.4, 0.05)
    assert not numpy.all(numpy.diff(out) < 0)
    with pytest.raises(fit.FitError, match="monotonic"):
        fit.curve(first, out, R2, RTH, 0.4 + 0.05 * out)


# files

def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return path


def test_read_columns(tmp_path):
    data = fit.read_columns(write(tmp_path, "1 2.5e-3 -3\n\n4 5 6e+2\n"), 3)
    assert data.tolist() == [[1, 2.5e-3, -3], [4, 5, 600]]


def test_complex_vectors(tmp_path):
    path = write(tmp_path, "10 1 2 10 -3 4\n100 5 -6 100 7 8\n")
    frequency, (first, second) = fit.complex_vectors(path, 2)
    assert frequency.tolist() == [10, 100]
    assert first.tolist() == [1 + 2j, 5 - 6j]
    assert second.tolist() == [-3 + 4j, 7 + 8j]


@pytest.mark.parametrize("text,match", [
    ("", "empty"),
    ("1 2 3\n4 x 6\n", "not numbers"),
    ("1 2\n4 5\n", "columns"),
    ("1 2 3 4\n", "columns"),
    ("1 2 3\n4 5\n", "columns"),
    ("1 2 3\n4 5 6 7\n", "columns"),
    ("1 2 3\n4 nan 6\n", "not finite"),
    ("1 2 inf\n", "not finite"),
])
def test_garbled_file_raises(tmp_path, text, match):
    with pytest.raises(fit.FitError, match=match):
        fit.read_columns(write(tmp_path, text), 3)


@pytest.mark.parametrize("text", ["10 1 2\n", "10 1 2 10 3\n", "10 1 2 10 3 x\n", "10 1 2 10 3 nan\n"])
def test_garbled_ac_file_raises(tmp_path, text):
    with pytest.raises(fit.FitError):
        fit.complex_vectors(write(tmp_path, text), 2)


@pytest.mark.parametrize("reader", [lambda path: fit.read_columns(path, 2), lambda path: fit.complex_vectors(path, 1)])
def test_missing_file_raises(tmp_path, reader):
    with pytest.raises(fit.FitError, match="absent.txt"):
        reader(tmp_path / "absent.txt")


# command bench

# the channel's AC sweep, 40 points a decade from 100 Hz to 100 MHz
CHANNEL_SWEEP = numpy.geomspace(100, 1e8, 241)


@pytest.mark.parametrize("pole", [123e3, 870e3, 4.56e6])
def test_bandwidth_of_one_pole(pole):
    frequency = CHANNEL_SWEEP
    assert model_bench.bandwidth_of(64 / (1 + 1j * frequency / pole), frequency) == pytest.approx(pole, rel=0.005)


def test_bandwidth_of_takes_the_first_crossing():
    frequency = CHANNEL_SWEEP
    gain = 8 / (1 + 1j * frequency / 1e5)
    gain[frequency > 1e6] = 8
    assert model_bench.bandwidth_of(gain, frequency) == pytest.approx(1e5, rel=0.005)


@pytest.mark.parametrize("dip", [1.0, 10 ** (-2.9 / 20)])
def test_bandwidth_of_flat_response_raises(dip):
    frequency = CHANNEL_SWEEP
    gain = numpy.where(frequency > 1e6, 8 * dip, 8.0)
    with pytest.raises(model_bench.BenchError, match="does not fall 3 dB"):
        model_bench.bandwidth_of(gain, frequency)


def test_figures():
    text = "Note: no compatibility mode\nbw64_khz = 101.5\n  noise_10k_nv=12.25  \nmodel_done = 1\n"
    got = model_bench.figures(text, ["bw64_khz", "noise_10k_nv", "model_done"], "run")
    assert got == {"bw64_khz": 101.5, "noise_10k_nv": 12.25, "model_done": 1.0}


@pytest.mark.parametrize("text,match", [
    ("model_done = 1\n", "printed no bw64_khz"),
    ("bw64_khz = 101.5 kHz\nmodel_done = 1\n", "printed no bw64_khz"),
    ("bw64_khz = fast\nmodel_done = 1\n", "is not a number"),
    ("bw64_khz = nan\nmodel_done = 1\n", "is not finite"),
])
def test_bad_figure_raises(text, match):
    with pytest.raises(model_bench.BenchError, match=match):
        model_bench.figures(text, ["bw64_khz", "model_done"], "run")
