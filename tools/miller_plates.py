#!/usr/bin/env python3
"""Unity-gain margin of the drawn op-amp without the extraction's metal4-over-metal3 coupling under its MIM array.

The kit's Magic tech file puts capm on plane cap1, ordered after metal5, so Magic's extraction counts
metal4 (the top-plate wiring, net zero) over metal3 (the bottom plates, net out) across the Miller
array, though the capm plates between them shield it. A copy of the sign-off's unity run at each
corner is simulated again with that coupling taken out of the extracted netlist. With wire
resistance extracted, zero and out come in pieces (zero__a_61473_n2845n4), and every capacitor between a piece of
one and a piece of the other is taken out. Run from the project's root after `make layout`.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ss_hot_passives_low"]
RUNS = Path("build/miller_plates/runs")
COPY = Path("build/miller_plates")
PLATES = re.compile(r"^C\S+ (?:zero(?:__\S+)? out(?:__\S+)?|out(?:__\S+)? zero(?:__\S+)?) (\S+)\s*$", re.MULTILINE)
LIMIT_DEG = 55.0


def margin(folder, output):
    result = subprocess.run([sys.executable, "benches/lib/loopgain.py", "--single", "unity"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder.resolve())})
    found = re.findall(r"^pm_deg = (\S+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        sys.exit(f"Error: loopgain.py on {folder} gave no single margin: {(result.stdout + result.stderr)[-300:]}")
    print(f"{output}: pm_unity {float(found[0]):.2f} deg")
    return float(found[0])


def shielded_margin(corner):
    result = subprocess.run(["signoff", "sim", "signoff/hb_opamp.toml", "unity", "--corner", corner, "--out", str(RUNS / corner)],
                            capture_output=True, text=True, timeout=900)
    run = RUNS / corner / "spec" / "unity" / corner
    if result.returncode != 0 or not (run / "run.sp").is_file():
        sys.exit(f"Error: the unity run at {corner} failed: {(result.stdout + result.stderr)[-300:]}")
    as_extracted = margin(run, f"{corner} as extracted")

    copy = COPY / corner
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(run, copy)
    netlist = (copy / "cells.spice").read_text()
    plates = PLATES.findall(netlist)
    if not plates:
        sys.exit("Error: no extracted capacitor between zero and out")
    print(f"{corner} zero to out coupling taken out: {sum(float(value) for value in plates) * 1e15:.0f} fF in {len(plates)} parts")
    (copy / "cells.spice").write_text(PLATES.sub("", netlist))
    with open(copy / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=copy, stdout=log, stderr=subprocess.STDOUT, timeout=900)
    if status.returncode != 0 or re.search(r"^\s*Error", (copy / "run.log").read_text(), re.MULTILINE):
        sys.exit(f"Error: ngspice failed on the copy, see {copy / 'run.log'}")
    shielded = margin(copy, f"{corner} plates shielded")
    if shielded < LIMIT_DEG:
        sys.exit(f"Error: {shielded:.2f} deg at {corner} is below the specification's {LIMIT_DEG:g} deg")
    if not shielded < as_extracted:
        sys.exit(f"Error: taking out the plate coupling at {corner} did not lower the margin, so the copy did not change")
    return shielded


def main():
    worst = min((shielded_margin(corner), corner) for corner in CORNERS)
    print(f"worst with the plates shielded: pm_unity {worst[0]:.2f} deg at {worst[1]}")


if __name__ == "__main__":
    main()
