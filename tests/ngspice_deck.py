"""Runs a deck in ngspice the way the benches run, for the tests of the benches' own measurements."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run(folder, text):
    """ngspice's output for a deck written into folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the bench measurement cannot be checked")
    folder = Path(folder)
    (folder / ".spiceinit").write_text(INIT)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    return done.stdout + done.stderr


def value(output, name):
    """The last number printed as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)", output)
    assert found, f"{name} was not printed:\n{output[-3000:]}"
    return float(found[-1])


def bench(name, bias=None, top=None, params=""):
    """A bench deck with its includes resolved to whole paths, the kit's tt models and the cells in front.

    top replaces hb_top and all the leaves with a stand-in; params are .param lines that come last, as signoff's do.
    """
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not kit.is_file():
        pytest.fail(f"the sky130A PDK is not at {kit}")
    lines = (ROOT / "benches" / f"{name}.sp").read_text().split("\n")
    body = "\n".join(lines[1:])
    body = re.sub(r"(?m)^\.include (\S+)", lambda match: f".include {(ROOT / 'benches' / match[1]).resolve()}", body)
    if top:
        body = body.replace(f".include {ROOT / 'cells' / 'hb_top.spice'}", f".include {top}")
        cells = []
    else:
        cells = [ROOT / "cells" / f"{cell}.spice" for cell in ("hb_opamp", "hb_ladder", "hb_refbuf", "hb_clkgen")]
        cells.append(bias or ROOT / "cells" / "hb_bias.spice")
    head = [f"{lines[0]}", f".lib {kit} tt", ".temp 25", ".param vdd=1.8"] + [f".include {path}" for path in cells]
    body = re.sub(r"(?m)^\.end\s*$", params + "\n.end", body)
    return "\n".join(head) + "\n" + body
