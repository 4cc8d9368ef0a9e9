import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import results  # noqa: E402

LIMITS = """
[[spec]]
name = "pm_oa1"
figure = "loop.pm_oa1_deg"
min = 55
unit = "deg"

[[spec]]
name = "noise_x64"
figure = "noise.en_10k_nv"
max = 20
unit = "nV/rtHz"

[[spec]]
name = "model_bw_x64"
figure = "model.bw64_err_pct"
max = 10
unit = "%"
"""

EXTRACTED = "* The cells of bench {bench}\n* hb_bias\n.subckt hb_bias a b\n.ends\n* hb_opamp, extracted by Magic\n.subckt hb_opamp a b\n.ends\n"
SCHEMATIC = "* The cells of bench {bench}\n* hb_bias\n.subckt hb_bias a b\n.ends\n* hb_opamp\n.subckt hb_opamp a b\n.ends\n"


def make_run(root, values, cells):
    """A run tree as signoff leaves it: spec/values.csv and one cells.spice for each run folder."""
    (root / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},u,schematic" for row, where, value in values]
    (root / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for (bench, folder), text in cells.items():
        (root / "spec" / bench / folder).mkdir(parents=True)
        if text is not None:
            (root / "spec" / bench / folder / "cells.spice").write_text(text.format(bench=bench))
    limits = root / "limits.toml"
    limits.write_text(LIMITS)
    return limits


def row_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_source_of_each_row(tmp_path, order):
    values = [("pm_oa1", "tt g64=1", 80.5), ("pm_oa1", "ss_hot_passives_low g64=1", 61.2)][::order]
    values += [("noise_x64", "tt g64=1", 13.2), ("noise_x64", "ss_hot g64=1", 14.5)][::order]
    limits = make_run(tmp_path, values, {
        ("loop", "tt_g64_1"): SCHEMATIC,
        ("loop", "ss_hot_passives_low_g64_1"): EXTRACTED,
        ("noise", "tt_g64_1"): EXTRACTED,
        ("noise", "ss_hot_g64_1"): SCHEMATIC,
    })
    text = results.table(tmp_path, limits, "hydrobridge")
    margin = row_line(text, "pm_oa1")
    assert "61.2 deg" in margin and "ss_hot_passives_low g64=1" in margin
    assert "| extracted hb_opamp |" in margin
    assert "spec/loop/ss_hot_passives_low_g64_1" in margin
    noise = row_line(text, "noise_x64")
    assert "14.5 nV/rtHz" in noise and "| schematic |" in noise
    assert "not measured" in row_line(text, "model_bw_x64")


def test_sample_folder_name(tmp_path):
    limits = make_run(tmp_path, [("noise_x64", "tt g64=1 sample 7", 3.0)], {("noise", "tt_g64_1_sample_7"): SCHEMATIC})
    assert "spec/noise/tt_g64_1_sample_7" in row_line(results.table(tmp_path, limits, "hydrobridge"), "noise_x64")


def test_missing_cell_listing_fails(tmp_path):
    limits = make_run(tmp_path, [("pm_oa1", "tt g64=1", 80.5)], {("loop", "tt_g64_1"): None})
    with pytest.raises(results.ResultsError, match="no cells.spice"):
        results.table(tmp_path, limits, "hydrobridge")


def test_missing_values_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    with pytest.raises(results.ResultsError):
        results.table(tmp_path, limits, "hydrobridge")


def test_garbled_value_fails(tmp_path):
    limits = make_run(tmp_path, [("pm_oa1", "tt g64=1", "eighty")], {("loop", "tt_g64_1"): SCHEMATIC})
    with pytest.raises(results.ResultsError, match="unreadable"):
        results.table(tmp_path, limits, "hydrobridge")


def test_foreign_listing_fails(tmp_path):
    limits = make_run(tmp_path, [("pm_oa1", "tt g64=1", 80.5)], {("loop", "tt_g64_1"): "garbage\n"})
    with pytest.raises(results.ResultsError, match="not a cell listing"):
        results.table(tmp_path, limits, "hydrobridge")


def test_model_row_is_the_models(tmp_path):
    # the model bench's folder lists hb_opamp as extracted, since it characterises the drawn core,
    # but its figures are the model's
    limits = make_run(tmp_path, [("model_bw_x64", "tt", 1.1), ("model_bw_x64", "ss_cold", 2.7)], {
        ("model", "tt"): EXTRACTED,
        ("model", "ss_cold"): EXTRACTED,
    })
    line = row_line(results.table(tmp_path, limits, "hydrobridge"), "model_bw_x64")
    assert "2.7 %" in line and "| ss_cold |" in line and "| model |" in line


WIRED = ("* The cells of bench {bench}\n* hb_opamp, extracted by Magic\n.subckt hb_opamp a b\n"
         "Rw0 a__1 a__2 12.5\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
         "* hb_ladder\n.subckt hb_ladder a b\nR1 a b 1k\n.ends\n")


def test_wire_resistance_is_named(tmp_path):
    # the ladder's plain resistor after the extracted cell must not mark the extraction as resistive
    limits = make_run(tmp_path, [("pm_oa1", "tt g64=1", 80.5), ("noise_x64", "tt g64=1", 13.0)], {
        ("loop", "tt_g64_1"): WIRED,
        ("noise", "tt_g64_1"): EXTRACTED + "* hb_ladder\n.subckt hb_ladder a b\nR1 a b 1k\n.ends\n",
    })
    text = results.table(tmp_path, limits, "hydrobridge_rc", "rc/hydrobridge_rc.toml")
    assert "| extracted hb_opamp with wire resistance |" in row_line(text, "pm_oa1")
    assert "`signoff run rc/hydrobridge_rc.toml`" in row_line(text, "pm_oa1")
    assert "| extracted hb_opamp |" in row_line(text, "noise_x64")
