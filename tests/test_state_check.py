import shutil
import subprocess

import pytest

from ngspice_deck import ROOT, bench, run, value


def patched_bias(tmp_path, fault):
    """A copy of hb_bias with one planted fault of tests/faults applied."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "hb_bias.spice", tmp_path / "cells")
    with open(ROOT / "tests" / "faults" / fault) as patch:
        subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path)], stdin=patch, check=True)
    return tmp_path / "cells" / "hb_bias.spice"


def dead_bias(tmp_path):
    """The start-up fault leaves the reference at zero current after the ramp."""
    return patched_bias(tmp_path, "startup_branch_open.patch")


def test_live_reference_passes_the_check(tmp_path):
    output = run(tmp_path, bench("power"))
    assert "Error" not in output
    assert 7 < value(output, "ib_oa1_ua") < 13
    assert 0.5 < value(output, "p_mw") < 2.5


def test_dead_reference_voids_the_power_run(tmp_path):
    output = run(tmp_path, bench("power", bias=dead_bias(tmp_path)))
    assert "Error: a bias current is more than 30% from the design value" in output
    assert value(output, "ib_oa1_ua") < 1


def test_dead_reference_fails_the_startup_figure(tmp_path):
    output = run(tmp_path, bench("startup", bias=dead_bias(tmp_path)))
    assert value(output, "t_ref_us") == 100


def test_runaway_reference_voids_the_power_run(tmp_path):
    # xr1 at half its length about doubles the current, against a design value that follows the full resistor
    output = run(tmp_path, bench("power", bias=patched_bias(tmp_path, "bias_resistor_halved.patch")))
    assert "Error: a bias current is more than 30% from the design value" in output
    assert 1.6 < value(output, "ib_oa1_ua") / value(output, "ib_design_ua") < 2.4
