"""The behavioural model in both simulators against the equations of doc/model.md solved in numpy.

The model is built with `make model` into pytest's temporary folder and run with the rough figures of
tests/cases/model_params_rough.txt, which are typed in for these tests and are no characterisation.
The frequency-domain reference below is written from doc/model.md's tables alone and shares no code
with the SystemVerilog, so a sign or a factor slipped into either shows as a bandwidth that differs.
It takes each output stage's gain at the channel's DC point, because the loads hold both first nodes
past the transfer curve's table.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import analysis  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_params_rough.txt"
DT = 5e-9
BOLTZMANN = 1.380649e-23
TEMP_C = 27.0
# the testbench's input common mode
CM = 0.5
# steps of 128 mV at the output in both ranges
STEPS = {1: 2e-3, 0: 16e-3}


def plusargs():
    lines = [line.strip() for line in PARAMS.read_text().splitlines()]
    args = [line for line in lines if line and not line.startswith("#")]
    assert args and all(re.fullmatch(r"\+\w+=\S+", arg) for arg in args), "unreadable line in " + str(PARAMS)
    return args


def values_of(args):
    return {arg[1:].split("=")[0]: float(arg.split("=")[1]) for arg in args}


def values():
    return values_of(plusargs())


def table(v, n):
    count = int(v[f"oa{n}_npts"])
    first = numpy.array([v[f"oa{n}_tv1_{k}"] for k in range(count)])
    out = numpy.array([v[f"oa{n}_tvo_{k}"] for k in range(count)])
    assert numpy.all(numpy.diff(first) > 0) and numpy.all(numpy.diff(out) < 0)
    return first, out


def segment(first, out, x):
    """Index and slope of the table's segment at x, the end segments carried on past the ends."""
    k = int(numpy.clip(numpy.searchsorted(first, x, side="right") - 1, 0, len(first) - 2))
    return k, (out[k + 1] - out[k]) / (first[k + 1] - first[k])


def at_operating_point(v, p):
    """The figures with each op-amp's gm2 taken at the channel's DC point in range p, at zero input.

    Segments of the table stand in for the model's cubic. They are exact on the straight ends, where
    the channel's loads put both operating points, and within 1% of the slope at v1q.
    """
    ru = v["lad_runit"]

    # ideal DC solution, as the channel starts
    g1 = 64 / (64 - p)
    k = v["buf_rout"] * g1 / (64 * ru)
    ref = (v["buf_vref"] + k * CM) / (1 + k)
    v1 = ref + g1 * (CM - ref)
    vout = ref
    rth1 = 1 / (1 / (64 * ru) + 1 / (56 * ru))
    vth1 = rth1 * (vout / (64 * ru) + (ref - (ref - v1) / 8) / (56 * ru))

    changed = dict(v)
    for n, out, vth, rth in ((1, v1, vth1, rth1), (2, vout, v1, 64 * ru)):
        first, curve = table(v, n)
        r2, v1q = v[f"oa{n}_r2"], v[f"oa{n}_v1q"]
        _, quiescent = segment(first, curve, v1q)
        scale = -v[f"oa{n}_gm2"] * r2 / quiescent
        # open-circuit voltage that drives the load through R2, as a value of the table
        level = numpy.interp(v1q, first, curve) + (out + r2 * (out - vth) / rth - v[f"oa{n}_voq"]) / scale
        # past the table interp stops at the end point, whose segment carries on
        _, slope = segment(first, curve, numpy.interp(level, curve[::-1], first[::-1]))
        changed[f"oa{n}_gm2"] = v[f"oa{n}_gm2"] * slope / quiescent
    return changed


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    for tool in ("make", "verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the model cannot be checked")
    folder = tmp_path_factory.mktemp("model")
    done = subprocess.run(["make", "model", f"MODEL_BUILD={folder}"], cwd=ROOT, capture_output=True, text=True,
                          timeout=900)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    return folder


def run(build, simulator, out, args, expect_fail=False):
    if simulator == "verilator":
        command = [str(build / "verilator" / "Vhb_model_tb")]
    else:
        command = ["vvp", "-n", str(build / "icarus" / "hb_model_tb.vvp")]
    done = subprocess.run(command + args + [f"+out={out}"], capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    if not expect_fail:
        assert done.returncode == 0, output[-3000:]
        assert "Error" not in output, output[-3000:]
        assert re.search(r"(?m)^model_done = 1$", output), output[-3000:]
    return done.returncode, output


def figure(output, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", output)
    assert len(found) == 1, f"{name} was not printed once:\n{output[-3000:]}"
    return float(found[0])


def step(build, simulator, out, args, g64):
    """(dc_gain, f3db_hz, noise_10k_nv) of a short step record."""
    amplitude = STEPS[g64]
    _, output = run(build, simulator, out, args + [
        f"+g64={g64}", "+record=0", f"+amplitude={amplitude}", "+settle_us=20", "+length_us=80",
        "+decimate=1", f"+temp_c={TEMP_C}"])
    time, y = analysis.read_record(str(out))
    assert len(time) == 16000 and time[1] - time[0] == pytest.approx(DT)
    # the first sample is the output at the step's instant, before the step reaches it
    dc_gain, f3db = analysis.bandwidth(time, y, amplitude, before=y[0])
    return dc_gain, f3db, figure(output, "noise_10k_nv")


@pytest.fixture(scope="module")
def steps(build, tmp_path_factory):
    """{(simulator, g64): (dc_gain, f3db_hz, noise_10k_nv)} of the rough figures."""
    folder = tmp_path_factory.mktemp("steps")
    return {(simulator, g64): step(build, simulator, folder / f"{simulator}_g64_{g64}.txt", plusargs(), g64)
            for simulator in ("verilator", "icarus") for g64 in STEPS}


def response(f, v, p, hold):
    """(vout - ref) / (vinp - vinn) at f of doc/model.md's small-signal equations, range p (8 or 1).

    hold is the model's stepping: each block reads its neighbours' values of the previous step and
    holds them over its own step, a delay of half a step for the op-amps' inputs and the lead
    capacitor's drive, and of a step more for the buffer, whose output is a register. hold = 0 gives
    the continuous-time equations. gm2 is the output stage's slope at the operating point over R2.
    """
    names = ["vi1", "xf1", "xm1", "first1", "vc1", "vb1", "v1", "vi2", "xf2", "xm2", "first2", "vc2", "vb2", "vout", "vl",
             "ref"]
    unknown = {name: numpy.eye(len(names) + 1)[k] for k, name in enumerate(names)}
    vd = numpy.eye(len(names) + 1)[-1]  # the input's column
    s = 2j * math.pi * f
    late = numpy.exp(-s * hold)
    ru = v["lad_runit"]
    v1, vout, vl, ref = unknown["v1"], unknown["vout"], unknown["vl"], unknown["ref"]
    vinp, vinn = vd / 2, -vd / 2
    # the ladder, algebraic
    fb1 = v1 + vl if p == 8 else v1 + vl / 8
    fb2 = v1 + (p / 64) * (vout - v1)
    rth1 = 1 / (1 / (64 * ru) + 1 / (56 * ru))
    vth1 = rth1 * (vout / (64 * ru) + (ref - vl) / (56 * ru))
    rth2, vth2 = 64 * ru, v1
    iref = (ref - v1 - vl) / (56 * ru)
    rin = v["rsource"] + p * (64 - p) / 64 * ru + v["lad_ron"]
    rows = []  # each a linear form that is zero
    for n, vp, vn, vth, rth, cload in (("1", vinn, fb1, vth1, rth1, v["cload_v1"]),
                                       ("2", vinp, fb2, vth2, rth2, v["cload"])):
        def g(key):
            return v[f"oa{n}_{key}"]
        vi, xf, xm = unknown["vi" + n], unknown["xf" + n], unknown["xm" + n]
        first, vc, vb = unknown["first" + n], unknown["vc" + n], unknown["vb" + n]
        out = v1 if n == "1" else vout
        vdiff = (vp - vn) * late
        co = g("c2") + cload
        ic = (first - vc - out) / g("rz")
        rows.append(s * g("cin") * vi - (vdiff - vi) / rin)
        rows.append(s * xf - 2 * math.pi * g("ff") * (vi - xf))
        rows.append(s * xm - 2 * math.pi * g("fm") * (xf - xm))
        rows.append(s * g("c1") * first - (-(g("gm1") / 2) * (xf + xm) - first / g("r1") - ic))
        rows.append(s * g("cc") * vc - ic)
        rows.append(s * vb - (g("kb") * s * out - 2 * math.pi * g("fb") * vb))
        rows.append(s * co * out - (-g("gm2") * first - out / g("r2") + ic - (out - vth * late) / rth - g("gml") * vb))
    rows.append(s * v["lad_clead"] * vl - ((ref - v1) * late / (56 * ru) - vl / (56 * ru) - vl / (8 * ru)))
    rows.append(ref + v["buf_rout"] * iref * late ** 3)
    rows = numpy.array(rows)
    x = numpy.linalg.solve(rows[:, :-1], -rows[:, -1])
    return x[names.index("vout")] - x[names.index("ref")]


def reference(v, p, hold):
    """(dc_gain, f3db_hz) of the equations in the frequency domain."""
    dc = response(1e-3, v, p, hold)
    target = abs(dc) / math.sqrt(2)
    grid = numpy.geomspace(1e3, 1e8, 2001)
    magnitude = numpy.array([abs(response(f, v, p, hold)) for f in grid])
    k = numpy.nonzero(magnitude < target)[0][0]
    low, high = grid[k - 1], grid[k]
    while high - low > 1e-9 * high:
        middle = math.sqrt(low * high)
        if abs(response(middle, v, p, hold)) < target:
            high = middle
        else:
            low = middle
    return dc.real, low


def test_reference_has_the_ideal_gain():
    # the reference's own check: G = 64/p at DC, and a bandwidth of the order of gm1/(2 pi Cc G)
    v = values()
    for g64, gain in ((1, 64), (0, 8)):
        dc_gain, f3db = reference(v, 1 if g64 else 8, 0.0)
        assert dc_gain == pytest.approx(gain, rel=1e-3)
        assert 0.5 < f3db / (v["oa2_gm1"] / (2 * math.pi * v["oa2_cc"] * gain)) < 2


@pytest.mark.parametrize("g64", [1, 0])
def test_simulators_agree(steps, g64):
    verilator, icarus = steps["verilator", g64], steps["icarus", g64]
    assert verilator[1] == pytest.approx(icarus[1], rel=1e-3)
    assert verilator[0] == pytest.approx(icarus[0], rel=1e-3)
    assert verilator[2] == icarus[2]


@pytest.mark.parametrize("simulator", ["verilator", "icarus"])
@pytest.mark.parametrize("g64", [1, 0])
def test_bandwidth_matches_the_equations(steps, simulator, g64):
    p = 1 if g64 else 8
    v = at_operating_point(values(), p)
    _, f3db_held = reference(v, p, DT / 2)
    _, f3db_continuous = reference(v, p, 0.0)
    f3db = steps[simulator, g64][1]
    assert f3db == pytest.approx(f3db_held, rel=0.01)
    # the stepping's own share stays small
    assert f3db == pytest.approx(f3db_continuous, rel=0.02)


@pytest.mark.parametrize("simulator", ["verilator", "icarus"])
@pytest.mark.parametrize("g64", [1, 0])
def test_dc_gain(steps, simulator, g64):
    assert steps[simulator, g64][0] == pytest.approx(64 if g64 else 8, rel=0.01)


@pytest.mark.parametrize("g64", [1, 0])
def test_noise_matches_the_equation(steps, g64):
    # en_in^2 = en1^2 + en2^2 + 2 x 4kT [p (64 - p)/64 Ru + Ron] at 10 kHz
    v = values()
    p = 1 if g64 else 8
    op_amps = sum(v[f"oa{n}_enw"] ** 2 * (1 + v[f"oa{n}_fc"] / 1e4) for n in (1, 2))
    taps = 2 * 4 * BOLTZMANN * (TEMP_C + 273.15) * (p * (64 - p) / 64 * v["lad_runit"] + v["lad_ron"])
    assert steps["verilator", g64][2] == pytest.approx(math.sqrt(op_amps + taps) * 1e9, rel=1e-5)


def test_sine_distortion(build, tmp_path):
    # 1 Vpp at the output at x8: 62.5 mV peak at the input; one period of 1 kHz, every 10th step
    out = tmp_path / "sine.txt"
    run(build, "verilator", out, plusargs() + [
        "+g64=0", "+record=1", "+amplitude=0.0625", "+freq=1000", "+settle_us=20", "+length_us=1000",
        "+decimate=10", f"+temp_c={TEMP_C}"])
    time, y = analysis.read_record(str(out))
    assert len(time) == 20000
    assert (y.max() - y.min()) == pytest.approx(1.0, rel=0.01)
    total, rows = analysis.thd(time, y, 1e3)
    assert math.isfinite(total)
    assert total < -40
    assert len(rows) == 9


@pytest.mark.parametrize("simulator", ["verilator", "icarus"])
@pytest.mark.parametrize("dropped", ["oa2_gm2", "oa1_cin", "oa1_ff", "oa2_kb", "oa1_tvo_40", "lad_clead", "buf_rout",
                                     "cload", "rsource", "amplitude"])
def test_missing_plusarg_fails(build, tmp_path, simulator, dropped):
    args = [arg for arg in plusargs() if not arg.startswith(f"+{dropped}=")]
    assert len(args) == len(plusargs()) - 1 or dropped == "amplitude"
    args += ["+g64=1", "+record=0", "+settle_us=1", "+length_us=1", "+decimate=1", f"+temp_c={TEMP_C}"]
    if dropped != "amplitude":
        args.append("+amplitude=0.002")
    code, output = run(build, simulator, tmp_path / "record.txt", args, expect_fail=True)
    assert code != 0, output[-3000:]
    assert f"Error: missing plusarg +{dropped}=" in output
    assert "model_done" not in output


def replaced(changes):
    """The rough plusargs with some values replaced."""
    args = []
    for arg in plusargs():
        key = arg[1:].split("=")[0]
        args.append(f"+{key}={changes[key]:.12g}" if key in changes else arg)
    return args


def failed_run(build, tmp_path, simulator, args):
    args = args + ["+record=0", "+settle_us=20", "+length_us=80", "+decimate=1", f"+temp_c={TEMP_C}"]
    code, output = run(build, simulator, tmp_path / "record.txt", args, expect_fail=True)
    assert code != 0, output[-3000:]
    assert "model_done" not in output
    return output


@pytest.mark.parametrize("simulator", ["verilator", "icarus"])
def test_output_out_of_range_fails(build, tmp_path, simulator):
    # 50 mV at x64 asks for 3.2 V above ref
    output = failed_run(build, tmp_path, simulator, plusargs() + ["+g64=1", "+amplitude=0.05"])
    assert re.search(r"(?m)^Error: vout = \S+ V at step \d+, outside 0\.\.3 V$", output), output[-3000:]


@pytest.mark.parametrize("simulator", ["verilator", "icarus"])
def test_nan_fails(build, tmp_path, simulator):
    # no nulling resistor divides by zero
    output = failed_run(build, tmp_path, simulator, replaced({"oa2_rz": 0.0}) + ["+g64=1", "+amplitude=0.002"])
    assert "Error: NaN or infinity at step" in output


def test_input_lag_moves_the_x8_bandwidth():
    # the 1% bandwidth check sees a slip in the input's lag only while the lag moves the x8 bandwidth well past 1%
    v = at_operating_point(values(), 8)
    nominal = reference(v, 8, DT / 2)[1]
    for cin in (0.0, 2 * v["oa1_cin"]):
        changed = dict(v, oa1_cin=cin, oa2_cin=cin)
        assert abs(reference(changed, 8, DT / 2)[1] / nominal - 1) > 0.05


# the fold pole and the bias port each made strong enough to move the x8 bandwidth, so that the 1%
# bandwidth check sees a slip in their equations; each slip below moves it by more than 2%
STRONG = {
    "fold": ({"ff": 2e6}, [("ff", 2.0), ("ff", 0.5)]),
    "bias": ({"kb": 0.1, "fb": 1e5}, [("gml", 2.0), ("kb", -1.0), ("fb", 2.0)]),
}


def strong(name):
    changes, _ = STRONG[name]
    return {f"oa{n}_{key}": value for key, value in changes.items() for n in (1, 2)}


@pytest.mark.parametrize("name", sorted(STRONG))
def test_strong_poles_move_the_x8_bandwidth(name):
    v = values_of(replaced(strong(name)))
    nominal = reference(at_operating_point(values(), 8), 8, DT / 2)[1]
    f3db = reference(at_operating_point(v, 8), 8, DT / 2)[1]
    assert abs(f3db / nominal - 1) > 0.1
    for key, factor in STRONG[name][1]:
        slipped = dict(v, **{f"oa{n}_{key}": factor * v[f"oa{n}_{key}"] for n in (1, 2)})
        assert abs(reference(at_operating_point(slipped, 8), 8, DT / 2)[1] / f3db - 1) > 0.02, (key, factor)


@pytest.mark.parametrize("simulator", ["verilator", "icarus"])
@pytest.mark.parametrize("name", sorted(STRONG))
def test_strong_poles_match_the_equations(build, tmp_path, simulator, name):
    args = replaced(strong(name))
    _, f3db = reference(at_operating_point(values_of(args), 8), 8, DT / 2)
    dc_gain, measured, _ = step(build, simulator, tmp_path / "record.txt", args, 0)
    assert dc_gain == pytest.approx(8, rel=0.01)
    assert measured == pytest.approx(f3db, rel=0.01)


def steep_curve():
    """The rough plusargs with ten times the rough tables' curvature."""
    v = values()
    changes = {}
    for n in (1, 2):
        v1q, voq, gain = v[f"oa{n}_v1q"], v[f"oa{n}_voq"], v[f"oa{n}_gm2"] * v[f"oa{n}_r2"]
        outputs = [0.1 + 1.6 * k / 40 for k in range(41)][::-1]
        for k, vo in enumerate(outputs):
            changes[f"oa{n}_tv1_{k}"] = v1q - (vo - voq) / gain - 0.002 * (vo - voq) ** 2
            changes[f"oa{n}_tvo_{k}"] = vo
    return replaced(changes)


@pytest.mark.parametrize("g64", [1, 0])
def test_steep_curve_is_stable(build, tmp_path, g64):
    # the load holds oa1's first node 21 mV past this table, where an explicit residual used to ring.
    # The ends' slopes also move the x8 bandwidth by 3.5% from the quiescent gm2's.
    args = steep_curve()
    p = 1 if g64 else 8
    _, f3db = reference(at_operating_point(values_of(args), p), p, DT / 2)
    results = {simulator: step(build, simulator, tmp_path / f"{simulator}.txt", args, g64)
               for simulator in ("verilator", "icarus")}
    assert results["verilator"][1] == pytest.approx(results["icarus"][1], rel=1e-3)
    for dc_gain, measured, _ in results.values():
        assert dc_gain == pytest.approx(64 / p, rel=0.01)
        assert measured == pytest.approx(f3db, rel=0.01)


@pytest.mark.parametrize("simulator", ["verilator", "icarus"])
@pytest.mark.parametrize("fault", ["unsorted", "rising"])
def test_bad_table_fails(build, tmp_path, simulator, fault):
    v = values()
    if fault == "unsorted":
        changes = {"oa2_tv1_12": v["oa2_tv1_13"], "oa2_tv1_13": v["oa2_tv1_12"]}
        expected = "Error: oa2's transfer curve is not sorted by first-node voltage at point 13"
    else:
        changes = {f"oa1_tvo_{k}": v[f"oa1_tvo_{40 - k}"] for k in range(41)}
        expected = "Error: oa1's transfer curve does not fall at v1q = 0.8 V"
    output = failed_run(build, tmp_path, simulator, replaced(changes) + ["+g64=1", "+amplitude=0.002"])
    assert expected in output, output[-3000:]
