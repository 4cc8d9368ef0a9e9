#!/usr/bin/env python3
"""The model's x64 bandwidth at tt against the specification's 80 kHz, from a fresh model bench run.

Run from the project's root: python3 model/check_bandwidth.py
"""

import re
import subprocess
import sys
from pathlib import Path

LIMIT_KHZ = 80.0
LOG = Path("build/signoff/hydrobridge.sim.model/spec/model/tt/command.log")


def main():
    LOG.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "sim", "signoff/hydrobridge.toml", "model", "--corner", "tt"],
                            capture_output=True, text=True, timeout=1800)
    print(result.stdout[-2000:], end="")
    try:
        text = LOG.read_text()
    except OSError as error:
        sys.exit(f"Error: the model bench wrote no log: {error}")
    found = re.findall(r"^bw64_khz = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        sys.exit(f"Error: the model bench printed {len(found)} bw64_khz figures, not one")
    bandwidth = float(found[0])
    if bandwidth < LIMIT_KHZ:
        print(f"model x64 bandwidth below 80 kHz: {bandwidth:.4g} kHz at tt")
        sys.exit(1)
    print(f"model x64 bandwidth {bandwidth:.4g} kHz at tt, at least 80")


if __name__ == "__main__":
    main()
