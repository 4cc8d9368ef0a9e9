import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_margin_with_the_plate_coupling_taken_out():
    # needs build/layout/hb_opamp.gds, which .ci/run makes before the tests
    result = subprocess.run([sys.executable, "tools/miller_plates.py"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ss_hot_passives_low"):
        extracted = float(re.search(rf"^{corner} as extracted: pm_unity (\S+) deg$", result.stdout, re.MULTILINE).group(1))
        shielded = float(re.search(rf"^{corner} plates shielded: pm_unity (\S+) deg$", result.stdout, re.MULTILINE).group(1))
        coupling = float(re.search(rf"^{corner} zero to out coupling taken out: (\S+) fF in \d+ parts$", result.stdout, re.MULTILINE).group(1))
        assert shielded >= 55
        assert 0.2 < extracted - shielded < 5
        assert 500 < coupling < 1500
