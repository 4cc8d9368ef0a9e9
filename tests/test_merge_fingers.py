import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "fingers.spice").read_text()


def transistors(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xf")]


def parameters(tokens):
    return {key: float(value) for key, value in (token.split("=") for token in tokens[6:])}


def test_parallel_fingers_become_one_device():
    merged = transistors(merge_fingers.merge(CASE))
    assert len(merged) == 4
    pair = next(tokens for tokens in merged if tokens[5].endswith("lvt") and "l=2.5" in tokens)
    assert parameters(pair)["w"] == pytest.approx(78)
    assert parameters(pair)["nf"] == 3
    assert parameters(pair)["as"] == pytest.approx(3.77 + 7.54 + 3.77)
    assert parameters(pair)["ps"] == pytest.approx(26.29 + 52.58 + 26.29)


def test_other_length_and_other_gate_stay_apart():
    merged = transistors(merge_fingers.merge(CASE))
    short = [tokens for tokens in merged if "l=2" in tokens]
    assert len(short) == 1 and parameters(short[0])["w"] == pytest.approx(10)
    switches = sorted(tokens[2] for tokens in merged if tokens[5].endswith("nfet_01v8"))
    assert switches == ["ph1", "ph2"]


def test_wiring_and_other_elements_are_kept():
    text = merge_fingers.merge(CASE)
    for line in ("X6 zero out sky130_fd_pr__cap_mim_m3_1 l=30 w=30", "Cw0 fold1 vss 12.5f", "Cw1 gp1 ph1 0.8f", "Rtie0 inp inp 1m"):
        assert line in text.splitlines()
    assert re.search(r"(?m)^\* 6 extracted transistors merged into 4 ", text)


def test_wire_resistance_is_refused():
    with pytest.raises(merge_fingers.MergeError, match="wire resistance"):
        merge_fingers.merge(CASE.replace("Cw0 fold1 vss 12.5f", "Rw0 fold1 fold1__2 3.2"))


@pytest.mark.parametrize("damage", [("w=26 l=2.5", "l=2.5"), ("w=10", "w=ten"), (".subckt hb_opamp", ".subckt other")])
def test_garbled_netlist_fails(tmp_path, damage):
    path = tmp_path / "garbled.spice"
    path.write_text(CASE.replace(*damage))
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stderr.startswith("Error:")


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(tmp_path / "absent.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and done.stderr.startswith("Error:")
