import math
import os
import re
import subprocess
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "lib"))
import loopgain  # noqa: E402
from ngspice_deck import run  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "two_pole_loop.sp")


def expected(gm1, r1, c1, gm2, r2, c2, rout, rin):
    """Phase margin and unity frequency of the test loop, from its transfer function on a fine grid."""
    frequency = numpy.logspace(0, 10, 400001)
    s = 2j * math.pi * frequency
    # the break's own resistors load the second stage
    second = 1 / (1 / r2 + s * c2 + 1 / (rout + rin))
    ratio = gm1 * r1 / (1 + s * r1 * c1) * gm2 * second * rin / (rout + rin)
    k = numpy.nonzero(numpy.abs(ratio) < 1)[0][0]
    return 180 + math.degrees(numpy.unwrap(numpy.angle(ratio))[k]), frequency[k]


def simulate(tmp_path, **values):
    deck = open(CASE).read()
    line = ".param " + " ".join(f"{name}={value}" for name, value in values.items())
    output = run(tmp_path, deck.replace(".control", line + "\n.control", 1))
    assert "Error" not in output, output
    return loopgain.loop_figures(str(tmp_path), "test")


# the slow pole in either stage, and two margins far from 180 deg apart
CASES = [
    dict(gm1=1e-3, r1=100e3, c1=1e-9, gm2=1e-3, r2=10e3, c2=10e-12, rout=2e3, rin=8e3),
    dict(gm1=1e-3, r1=100e3, c1=10e-12, gm2=1e-3, r2=10e3, c2=100e-9, rout=2e3, rin=8e3),
    dict(gm1=1e-3, r1=100e3, c1=1e-9, gm2=1e-3, r2=10e3, c2=60e-12, rout=500, rin=20e3),
]


@pytest.mark.parametrize("values", CASES)
def test_tian_matches_known_loop(tmp_path, values):
    margin, unity = simulate(tmp_path, **values)
    margin_true, unity_true = expected(**values)
    assert margin == pytest.approx(margin_true, abs=1.0)
    assert unity == pytest.approx(unity_true, rel=0.03)


def test_poles_in_either_order_give_one_margin(tmp_path):
    first = simulate(tmp_path, **CASES[0])
    # r2 meets rout + rin in parallel, 5 kohm, so these capacitors exchange the two poles exactly
    swapped = dict(CASES[0], c1=0.5e-12, c2=20e-9)
    second = simulate(tmp_path, **swapped)
    assert first[0] == pytest.approx(second[0], abs=0.5)


def test_swapped_sign_is_refused():
    frequency = numpy.logspace(1, 9, 200)
    ratio = 1e3 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 2e6)
    margin, _ = loopgain.phase_margin(frequency, ratio)
    assert 40 < margin < 80
    with pytest.raises(loopgain.MeasureError):
        loopgain.phase_margin(frequency, -ratio)


def test_margin_past_180_is_not_wrapped():
    # three poles put the unity crossing below -180 deg, an unstable loop of negative margin
    frequency = numpy.logspace(1, 9, 2000)
    ratio = 1e4 / (1 + 1j * frequency / 1e2) / (1 + 1j * frequency / 1e5) ** 2
    margin, unity = loopgain.phase_margin(frequency, ratio)
    s = 1j * unity
    true = 180 + math.degrees(-math.atan(unity / 1e2) - 2 * math.atan(unity / 1e5))
    assert margin < 0
    assert margin == pytest.approx(true, abs=1.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(loopgain.MeasureError):
        loopgain.loop_figures(str(tmp_path), "oa1")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "loop_oa1_v.txt").write_text("1 2 3 4 5 6\n10 2 x 4 5 6\n")
    (tmp_path / "loop_oa1_i.txt").write_text("1 2 3\n10 2 3\n")
    with pytest.raises(loopgain.MeasureError):
        loopgain.loop_figures(str(tmp_path), "oa1")


def test_short_file_fails(tmp_path):
    (tmp_path / "loop_oa1_v.txt").write_text("1 2 3 4 5 6\n")
    (tmp_path / "loop_oa1_i.txt").write_text("1 2 3\n")
    with pytest.raises(loopgain.MeasureError):
        loopgain.loop_figures(str(tmp_path), "oa1")


SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "lib", "loopgain.py")


def command(arguments, folder=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, SCRIPT] + arguments, env=environment, capture_output=True, text=True,
                          timeout=60)


def printed(output):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", output))


def two_loops(tmp_path):
    """The files of two known loops, named a and b, in one folder."""
    for name, values in (("a", CASES[0]), ("b", CASES[2])):
        simulate(tmp_path, **values)
        for run_name in ("v", "i"):
            os.replace(tmp_path / f"loop_test_{run_name}.txt", tmp_path / f"loop_{name}_{run_name}.txt")


def test_command_single_loop(tmp_path):
    two_loops(tmp_path)
    done = command(["--single", "b"], tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = printed(done.stdout)
    assert set(figures) == {"pm_deg", "ugf_mhz"}
    margin, unity = expected(**CASES[2])
    assert float(figures["pm_deg"]) == pytest.approx(margin, abs=1.0)
    assert float(figures["ugf_mhz"]) == pytest.approx(unity / 1e6, rel=0.03)


def test_command_names_each_loop(tmp_path):
    two_loops(tmp_path)
    done = command(["a", "b"], tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = printed(done.stdout)
    assert set(figures) == {"pm_a_deg", "ugf_a_mhz", "pm_b_deg", "ugf_b_mhz"}
    for name, values in (("a", CASES[0]), ("b", CASES[2])):
        margin, unity = expected(**values)
        assert float(figures[f"pm_{name}_deg"]) == pytest.approx(margin, abs=1.0)
        assert float(figures[f"ugf_{name}_mhz"]) == pytest.approx(unity / 1e6, rel=0.03)


@pytest.mark.parametrize("arguments, folder", [
    (["oa1"], None),
    ([], "here"),
    (["--single"], "here"),
    (["--single", "a", "b"], "here"),
])
def test_command_without_folder_or_name_fails(tmp_path, arguments, folder):
    done = command(arguments, tmp_path if folder else None)
    assert done.returncode != 0
    assert "usage" in done.stderr
    assert not printed(done.stdout)


def test_command_with_a_missing_loop_fails(tmp_path):
    two_loops(tmp_path)
    done = command(["a", "oa1"], tmp_path)
    assert done.returncode == 1
    assert "Error: loop oa1:" in done.stdout
    assert "pm_a_deg" in printed(done.stdout)
