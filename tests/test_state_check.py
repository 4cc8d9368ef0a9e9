import shutil
import subprocess

import pytest

from ngspice_deck import ROOT, bench, run, value


def dead_bias(tmp_path):
    """hb_bias with the planted start-up fault, so the reference stays at zero current after the ramp."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "hb_bias.spice", tmp_path / "cells")
    with open(ROOT / "tests" / "faults" / "startup_branch_open.patch") as patch:
        subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path)], stdin=patch, check=True)
    return tmp_path / "cells" / "hb_bias.spice"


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
