import json
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "datasheet.py"

EXTRACTED = "* The cells of bench {bench}\n* hb_bias\n.subckt hb_bias a b\n.ends\n* hb_opamp, extracted by Magic\n.subckt hb_opamp a b\n.ends\n"
SCHEMATIC = "* The cells of bench {bench}\n* hb_bias\n.subckt hb_bias a b\n.ends\n* hb_opamp\n.subckt hb_opamp a b\n.ends\n"

MODEL_LOG = """characterising hb_opamp at {corner}
bw64_khz = 101.2
bw64_spice_khz = 99.8
bw64_err_pct = 1.4
bw8_khz = 951
bw8_spice_khz = 938.7
noise_10k_nv = 13.05
noise_spice_10k_nv = 13.19
thd_x8_dbc = -71.5
sim_diff_pct = 0.6
"""


def limits(config):
    with open(ROOT / "signoff" / f"{config}.limits.toml", "rb") as handle:
        return tomllib.load(handle)


def spec_rows(config):
    """Every row that the configuration judges: the channel's include the chopped mode's own."""
    rows = limits(config)["spec"]
    if config == "hydrobridge":
        rows = rows + limits("chop")["spec"]
    return rows


CORNERS = [corner["name"] for corner in limits("hydrobridge")["corner"]]


def folder_name(where):
    return where.replace(" ", "_").replace("=", "_")


def make_run(root, config, values, listings):
    """A run tree as signoff leaves it: values.csv, report.json and a cells.spice in each run folder."""
    (root / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},u,schematic" for row, where, value in values]
    (root / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for (bench, where), text in listings.items():
        folder = root / "spec" / bench / folder_name(where)
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "cells.spice").write_text(text.format(bench=bench))

    # report figures are each row's worst value, as signoff gives them
    figures, items = {}, []
    for row in spec_rows(config):
        found = [value for name, _, value in values if name == row["name"]]
        if found:
            figures[f"spec.{row['name']}"] = max(found) if "max" in row else min(found)
        if not row.get("stretch"):
            items.append({"name": row["name"], "status": "pass"} if found else
                         {"name": row["name"], "status": "fail", "text": "no bench", "pending": "not built yet"})
    report = {"name": config, "verdict": "OPEN", "figures": figures, "checks": {"spec": {"items": items}}}
    (root / "report.json").write_text(json.dumps(report))


def make_model(root, corners=CORNERS, text=MODEL_LOG):
    for corner in corners:
        folder = root / "spec" / "model" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(EXTRACTED.format(bench="model"))
        (folder / "command.log").write_text(text.format(corner=corner))


def channel_values(order=1):
    values = [("noise_x64", "tt g64=1", 13.2), ("noise_x64", "ss_hot g64=1", 14.5), ("noise_x64", "ff_cold g64=1", 11.5)]
    values += [("pm_oa1", "tt g64=0", 91.4), ("pm_oa1", "tt g64=1", 77.6),
               ("pm_oa1", "ss_hot_passives_low g64=1", 68.1), ("pm_oa1", "ff_cold g64=0", 89.0)]
    values += [("gain_error", "tt g64=0", 0.012), ("gain_error", "tt g64=1", 0.089),
               ("gain_error", "ss_hot_passives_low g64=1", 0.144), ("gain_error", "ff_cold g64=0", 0.011)]
    values += [("bw_x8", "ss_cold g64=0", 743.5), ("bw_x8", "ss_hot g64=0", 774.3)]
    values += [("model_bw_x64", "tt", 1.4), ("model_bw_x64", "ss_cold", 2.9)]
    return values[::order]


CHANNEL_LISTINGS = {
    ("noise", "tt g64=1"): SCHEMATIC,
    ("noise", "ss_hot g64=1"): SCHEMATIC,
    ("noise", "ff_cold g64=1"): SCHEMATIC,
    ("loop", "tt g64=0"): EXTRACTED,
    ("loop", "tt g64=1"): EXTRACTED,
    ("loop", "ss_hot_passives_low g64=1"): EXTRACTED,
    ("loop", "ff_cold g64=0"): EXTRACTED,
    ("dcgain", "tt g64=0"): EXTRACTED,
    ("dcgain", "tt g64=1"): EXTRACTED,
    ("dcgain", "ss_hot_passives_low g64=1"): EXTRACTED,
    ("dcgain", "ff_cold g64=0"): EXTRACTED,
    ("ac", "ss_cold g64=0"): EXTRACTED,
    ("ac", "ss_hot g64=0"): EXTRACTED,
}


RANGE_LOG = """step_mv = 111.6
settle_1pct_us = {one}
settle_01pct_us = {tenth}
"""


def make_range_change(root, text=RANGE_LOG):
    for start, one, tenth in ((0, 7.19, 11.21), (1, 0.73, 1.23)):
        folder = root / "spec" / "range_change" / f"ss_cold_g64_{start}.0"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(EXTRACTED.format(bench="range_change"))
        (folder / "run.log").write_text(text.format(one=one, tenth=tenth))


@pytest.fixture
def runs(tmp_path):
    channel, opamp = tmp_path / "hydrobridge", tmp_path / "hb_opamp"
    make_run(channel, "hydrobridge", channel_values(), CHANNEL_LISTINGS)
    make_model(channel)
    make_range_change(tmp_path / "range_change")
    make_run(opamp, "hb_opamp", [("pm_unity", "tt", 72.3), ("pm_unity", "ss_hot_passives_low", 64.0)],
             {("unity", "tt"): EXTRACTED, ("unity", "ss_hot_passives_low"): EXTRACTED})
    return channel, opamp


def run_script(channel, opamp):
    output = channel.parent / "datasheet.md"
    done = subprocess.run([sys.executable, str(SCRIPT), "--run", str(channel), "--opamp-run", str(opamp),
                           "--range-run", str(channel.parent / "range_change"), str(output)],
                          capture_output=True, text=True, cwd=channel.parent)
    return done, output


def generate(channel, opamp):
    done, output = run_script(channel, opamp)
    assert done.returncode == 0, done.stderr
    return output.read_text()


def fails(channel, opamp, *words):
    done, output = run_script(channel, opamp)
    assert done.returncode != 0
    assert done.stderr.startswith("Error:")
    for word in words:
        assert word in done.stderr
    assert not output.exists()


def cells(text, name):
    """The cells of one row of a generated table: row, parameter, limit, typical, worst, where, status, source, run."""
    line = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def test_source_and_run_of_each_kind(runs):
    text = generate(*runs)
    noise = cells(text, "noise_x64")
    assert noise[7] == "schematic"
    assert noise[8].startswith("`signoff run signoff/hydrobridge.toml`, spec/noise/ss_hot_g64_1")
    margin = cells(text, "pm_oa1")
    assert margin[7] == "extracted hb_opamp"
    assert "spec/loop/ss_hot_passives_low_g64_1 (worst)" in margin[8]
    model = cells(text, "model_bw_x64")
    assert model[4] == "2.9 %" and model[5] == "ss_cold" and model[7] == "model"
    assert model[8] == "`signoff run signoff/hydrobridge.toml`, spec/model/ss_cold (worst), spec/model/tt (typical)"
    unity = cells(text, "pm_unity")
    assert unity[7] == "extracted hb_opamp"
    assert unity[8].startswith("`signoff run signoff/hb_opamp.toml`, spec/unity/ss_hot_passives_low")


def test_every_row_is_listed(runs):
    text = generate(*runs)
    for config in ("hydrobridge", "hb_opamp"):
        for row in spec_rows(config):
            name = row["name"] + (" (stretch)" if row.get("stretch") else "")
            assert cells(text, name)[2].startswith(("at most", "at least"))
    assert cells(text, "thd_x8 (stretch)")[4] == "not measured"
    assert cells(text, "noise_x64_typ (stretch)")[4] == "not measured"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_typical(tmp_path, order):
    channel, opamp = tmp_path / "hydrobridge", tmp_path / "hb_opamp"
    make_run(channel, "hydrobridge", channel_values(order), CHANNEL_LISTINGS)
    make_model(channel)
    make_range_change(tmp_path / "range_change")
    make_run(opamp, "hb_opamp", [("pm_unity", "ss_cold", 74.4), ("pm_unity", "tt", 72.3)][::order],
             {("unity", "tt"): EXTRACTED, ("unity", "ss_cold"): EXTRACTED})
    text = generate(channel, opamp)

    # max rows
    noise = cells(text, "noise_x64")
    assert noise[3:6] == ["13.2 nV/rtHz", "14.5 nV/rtHz", "ss_hot g64=1"]
    gain = cells(text, "gain_error")
    assert gain[3:6] == ["0.089 %", "0.144 %", "ss_hot_passives_low g64=1"]
    assert "spec/dcgain/tt_g64_1 (typical)" in gain[8]

    # min rows
    margin = cells(text, "pm_oa1")
    assert margin[3:6] == ["77.6 deg", "68.1 deg", "ss_hot_passives_low g64=1"]
    unity = cells(text, "pm_unity")
    assert unity[3:6] == ["72.3 deg", "72.3 deg", "tt"]
    bandwidth = cells(text, "bw_x8")
    assert bandwidth[3:6] == ["", "743.5 kHz", "ss_cold g64=0"]


def test_model_table(runs):
    text = generate(*runs)
    spice = cells(text, "bw64_spice_khz")
    assert spice[2] == "transistors, extracted hb_opamp"
    assert spice[3:] == ["99.8 kHz"] * len(CORNERS)
    assert cells(text, "thd_x8_dbc")[2:4] == ["model", "-71.5 dBc"]
    assert cells(text, "Run")[3:] == [f"spec/model/{corner}" for corner in CORNERS]


def test_missing_listing_fails(runs):
    channel, opamp = runs
    (channel / "spec" / "loop" / "ss_hot_passives_low_g64_1" / "cells.spice").unlink()
    fails(channel, opamp, "cells.spice")


def test_missing_values_fail(runs):
    channel, opamp = runs
    (channel / "spec" / "values.csv").unlink()
    fails(channel, opamp, "values.csv")


def test_missing_report_fails(runs):
    channel, opamp = runs
    (opamp / "report.json").unlink()
    fails(channel, opamp, "report.json")


def test_missing_run_fails(runs):
    channel, opamp = runs
    fails(channel, opamp.parent / "absent", "no run folder")


def test_report_of_another_run_fails(runs):
    channel, opamp = runs
    report = json.loads((channel / "report.json").read_text())
    report["figures"]["spec.noise_x64"] = 13.0
    (channel / "report.json").write_text(json.dumps(report))
    fails(channel, opamp, "noise_x64", "not of the same run")


def test_missing_model_figure_fails(runs):
    channel, opamp = runs
    make_model(channel, ["ss_hot"], MODEL_LOG.replace("bw8_spice_khz = 938.7\n", ""))
    fails(channel, opamp, "bw8_spice_khz", "ss_hot")


def test_garbled_model_figure_fails(runs):
    channel, opamp = runs
    make_model(channel, ["tt"], MODEL_LOG.replace("bw64_khz = 101.2", "bw64_khz = fast"))
    fails(channel, opamp, "unreadable", "bw64_khz = fast")


def test_missing_model_corner_fails(runs):
    channel, opamp = runs
    (channel / "spec" / "model" / "ff_cold" / "command.log").unlink()
    (channel / "spec" / "model" / "ff_cold" / "cells.spice").unlink()
    (channel / "spec" / "model" / "ff_cold").rmdir()
    fails(channel, opamp, "spec/model/ff_cold")


def test_missing_model_listing_fails(runs):
    channel, opamp = runs
    (channel / "spec" / "model" / "tt" / "cells.spice").unlink()
    fails(channel, opamp, "cells.spice")


def test_range_change_table(runs):
    text = generate(*runs)
    line = next(line for line in text.splitlines() if line.startswith("| x64 to x8 |"))
    assert "0.73 us" in line and "1.23 us" in line and "extracted hb_opamp" in line
    line = next(line for line in text.splitlines() if line.startswith("| x8 to x64 |"))
    assert "7.19 us" in line and "11.21 us" in line and "spec/range_change/ss_cold_g64_0.0" in line


def test_missing_range_change_run_fails(runs):
    channel, opamp = runs
    (channel.parent / "range_change" / "spec" / "range_change" / "ss_cold_g64_1.0" / "run.log").unlink()
    fails(channel, opamp, "run.log")


def test_garbled_range_change_figure_fails(runs):
    channel, opamp = runs
    make_range_change(channel.parent / "range_change", RANGE_LOG.replace("step_mv = 111.6", "step_mv = large"))
    fails(channel, opamp, "unreadable", "step_mv = large")
