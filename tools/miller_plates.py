#!/usr/bin/env python3
"""Unity-gain margin of the drawn op-amp without the extraction's metal4-over-metal3 coupling under its MIM array.

Magic's sky130A extraction counts metal4 (the top-plate wiring, net zero) over metal3 (the bottom
plates, net out) across the Miller array, though the capm plates between them shield it. The copy
of the sign-off's unity run at ss_hot_passives_low, its lowest margin, is simulated again with that
coupling taken out of the extracted netlist. Run from the project's root after `make layout`.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CORNER = "ss_hot_passives_low"
RUN = Path("build/signoff/hb_opamp.sim.unity/spec/unity") / CORNER
COPY = Path("build/miller_plates")
PLATES = re.compile(r"^C\S+ (zero out|out zero) (\S+)\s*$", re.MULTILINE)
LIMIT_DEG = 55.0


def margin(folder, output):
    result = subprocess.run([sys.executable, "benches/lib/loopgain.py", "--single", "unity"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder.resolve())})
    found = re.findall(r"^pm_deg = (\S+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        sys.exit(f"Error: loopgain.py on {folder} gave no single margin: {(result.stdout + result.stderr)[-300:]}")
    print(f"{output}: pm_unity {float(found[0]):.2f} deg")
    return float(found[0])


def main():
    result = subprocess.run(["signoff", "sim", "signoff/hb_opamp.toml", "unity", "--corner", CORNER],
                            capture_output=True, text=True, timeout=900)
    if result.returncode != 0 or not (RUN / "run.sp").is_file():
        sys.exit(f"Error: the unity run at {CORNER} failed: {(result.stdout + result.stderr)[-300:]}")
    as_extracted = margin(RUN, "as extracted")

    shutil.rmtree(COPY, ignore_errors=True)
    shutil.copytree(RUN, COPY)
    netlist = (COPY / "cells.spice").read_text()
    plates = PLATES.findall(netlist)
    if len(plates) != 1:
        sys.exit(f"Error: expected one extracted capacitor between zero and out, found {len(plates)}")
    print(f"zero to out coupling taken out: {float(plates[0][1]) * 1e15:.0f} fF")
    (COPY / "cells.spice").write_text(PLATES.sub("", netlist))
    with open(COPY / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=COPY, stdout=log, stderr=subprocess.STDOUT, timeout=900)
    if status.returncode != 0 or re.search(r"^\s*Error", (COPY / "run.log").read_text(), re.MULTILINE):
        sys.exit(f"Error: ngspice failed on the copy, see {COPY / 'run.log'}")
    shielded = margin(COPY, "plates shielded")
    if shielded < LIMIT_DEG:
        sys.exit(f"Error: {shielded:.2f} deg is below the specification's {LIMIT_DEG:g} deg")
    if not shielded < as_extracted:
        sys.exit("Error: taking out the plate coupling did not lower the margin, so the copy did not change")


if __name__ == "__main__":
    main()
