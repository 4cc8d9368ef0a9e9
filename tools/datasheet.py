#!/usr/bin/env python3
"""Datasheet of hydrobridge-amp, filled from the last sign-off runs of both configurations.

Run from the project's root after `signoff run signoff/hydrobridge.toml`,
`signoff run signoff/hb_opamp.toml` and `make range-change`: python3 tools/datasheet.py doc/datasheet.md
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import results
from results import ResultsError

ROOT = Path(__file__).resolve().parent.parent
CHANNEL_LIMITS = [ROOT / "signoff" / "hydrobridge.limits.toml", ROOT / "signoff" / "chop.limits.toml"]
TEMPLATE = ROOT / "tools" / "datasheet_template.md"
MODEL_NOTES = ROOT / "doc" / "model.md"
PENDING = ROOT / "signoff" / "pending"
PLACEHOLDER = re.compile(r"^\{\{(\w+)\}\}$", re.MULTILINE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# figure, quantity, unit, simulated on transistors
MODEL_FIGURES = [
    ("bw64_khz", "x64 bandwidth", "kHz", False),
    ("bw64_spice_khz", "x64 bandwidth", "kHz", True),
    ("bw64_err_pct", "x64 bandwidth error of the model", "%", False),
    ("bw8_khz", "x8 bandwidth", "kHz", False),
    ("bw8_spice_khz", "x8 bandwidth", "kHz", True),
    ("noise_10k_nv", "input-referred noise at 10 kHz", "nV/rtHz", False),
    ("noise_spice_10k_nv", "input-referred noise at 10 kHz", "nV/rtHz", True),
    ("thd_x8_dbc", "THD, 1 Vpp at 1 kHz, x8", "dBc", False),
    ("sim_diff_pct", "bandwidth, Verilator against Icarus Verilog", "%", False),
]


def number(value):
    return f"{value:.4g}"


def corner_of(where):
    return where.split()[0]


def limit_text(row):
    unit = row.get("unit", "")
    if "max" in row:
        return f"at most {row['max']} {unit}".strip()
    return f"at least {row['min']} {unit}".strip()


def command(config):
    return f"`signoff run signoff/{config}.toml`"


def check_run(run_root, config):
    run_root = Path(run_root)
    if not run_root.is_dir():
        raise ResultsError(f"no run folder {run_root}: run `signoff run signoff/{config}.toml` first")
    for name in ("report.json", "spec/values.csv"):
        if not (run_root / name).is_file():
            raise ResultsError(f"{run_root} has no {name}: the run of signoff/{config}.toml did not finish")


def load_report(run_root, config):
    path = Path(run_root, "report.json")
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        figures = report["figures"]
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ResultsError(f"{path}: no verdict, figures or spec items ({error})") from None
    if report.get("name") != config:
        raise ResultsError(f"{path} is the report of {report.get('name')}, not of {config}")
    return verdict, figures, items


def model_figures(folder, names):
    """The figures that a command bench printed as 'name = value' lines in its command.log."""
    return figures_from(Path(folder, "command.log"), names)


def figures_from(path, names):
    """The figures printed as 'name = value' lines in a log, each once or always with the same value."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ResultsError(f"no log {path.name} of the run: {error}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise ResultsError(f"{path}: unreadable figure line '{line.strip()}'") from None
        if not math.isfinite(value):
            raise ResultsError(f"{path}: {match[1]} is {match[2]}")
        if match[1] in found and found[match[1]] != value:
            raise ResultsError(f"{path}: {match[1]} is printed twice, as {found[match[1]]:g} and {value:g}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ResultsError(f"{path} has no figure {', '.join(missing)}")
    return found


def pick(row, entries, run_root):
    """The worst value of a row, with its where, source and run folder."""
    where, value = results.worst(row, entries)
    bench = row["figure"].split(".")[0]
    folder = results.run_folder(run_root, bench, where)
    if bench == "model":
        source = "model"
        if not folder.is_dir():
            raise ResultsError(f"no run folder {folder} for {row['name']} at {where}")
    else:
        source = results.source_of(folder)
    return {"where": where, "value": value, "source": source, "folder": folder.relative_to(run_root)}


def status(row, item, worst):
    if row.get("stretch"):
        if worst is None:
            return "not measured"
        value = worst["value"]
        met = value <= row["max"] if "max" in row else value >= row["min"]
        return "met" if met else "missed"
    if item is None:
        raise ResultsError(f"the report has no spec item for row {row['name']}")
    if item.get("status") == "pass":
        return "met"
    if item.get("pending"):
        return "open"
    return item.get("status", "unknown")


def characteristics(run_root, limits_path, config):
    rows = results.load_rows(limits_path)
    values = results.load_values(run_root)
    verdict, figures, items = load_report(run_root, config)
    lines = ["| Row | Parameter | Limit | Typical | Worst | Where | Status | Source | Run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if "statistic" in row:
            raise ResultsError(f"row {row['name']} is judged on a statistic, which this datasheet does not compute")
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        unit = row.get("unit", "")
        entries = values.get(row["name"], [])
        reported = figures.get(f"spec.{row['name']}")

        # worst and typical
        worst = pick(row, entries, run_root) if entries else None
        typical_entries = [entry for entry in entries if corner_of(entry[0]) == "tt"]
        typical = pick(row, typical_entries, run_root) if typical_entries else None

        # the report must agree with values.csv, or the two are of different runs
        if worst is None and reported is not None:
            raise ResultsError(f"report.json gives {row['name']} as {reported}, but values.csv has no value for it")
        if worst is not None and (reported is None or not math.isclose(reported, worst["value"], rel_tol=1e-4)):
            raise ResultsError(f"values.csv gives {row['name']} as {worst['value']:g} at {worst['where']}, "
                               f"but report.json as {reported}: the two are not of the same run")

        state = status(row, items.get(row["name"]), worst)
        if worst is None:
            lines.append(f"| {name} | {row.get('about', '')} | {limit_text(row)} | | not measured | | {state} | | |")
            continue
        typical_text = f"{number(typical['value'])} {unit}" if typical else ""
        source = worst["source"]
        run = f"{command(config)}, {worst['folder']}"
        if typical and typical["folder"] != worst["folder"]:
            run += f" (worst), {typical['folder']} (typical)"
            if typical["source"] != source:
                source = f"{source} (worst), {typical['source']} (typical)"
        lines.append(f"| {name} | {row.get('about', '')} | {limit_text(row)} | {typical_text} "
                     f"| {number(worst['value'])} {unit} | {worst['where']} | {state} | {source} | {run} |")
    return "\n".join(lines), verdict


def corners_table(limits_path):
    corners = results.load_limits(limits_path).get("corner", [])
    if not corners:
        raise ResultsError(f"{limits_path}: no [[corner]] entries")
    lines = ["| Corner | Process | Supply | Temperature | Passives |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {passives} |")
    return "\n".join(lines), [corner["name"] for corner in corners]


def model_table(run_root, corners):
    names = [figure for figure, *_ in MODEL_FIGURES]
    figures, sources = {}, {}
    for corner in corners:
        folder = Path(run_root, "spec", "model", corner)
        if not folder.is_dir():
            raise ResultsError(f"no run folder {folder}: the model bench did not run at {corner}")
        figures[corner] = model_figures(folder, names)
        sources[corner] = results.source_of(folder)

    # the transistor channel's source, grouped by corner where it differs
    grouped = {}
    for corner in corners:
        grouped.setdefault(sources[corner], []).append(corner)
    if len(grouped) == 1:
        transistors = "transistors, " + next(iter(grouped))
    else:
        transistors = ", ".join(f"transistors, {source} ({', '.join(where)})" for source, where in grouped.items())

    lines = ["| Figure | Quantity | Source | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    for figure, quantity, unit, spice in MODEL_FIGURES:
        cells = " | ".join(f"{number(figures[corner][figure])} {unit}" for corner in corners)
        lines.append(f"| {figure} | {quantity} | {transistors if spice else 'model'} | {cells} |")
    folders = " | ".join(f"spec/model/{corner}" for corner in corners)
    lines.append(f"| Run | {command('hydrobridge')} | | {folders} |")
    return "\n".join(lines)


def range_change_table(run_root):
    """Settling after a range change at ss_cold in both directions, from the runs of `make range-change`."""
    lines = ["| Change | Output step | Settled to 1% | Settled to 0.1% | Source | Run |", "|---|---|---|---|---|---|"]
    for start, change in ((1, "x64 to x8"), (0, "x8 to x64")):
        found = sorted(Path(run_root, "spec", "range_change").glob(f"ss_cold_g64_{start}*"))
        if len(found) != 1:
            raise ResultsError(f"no single range_change run at ss_cold with g64 starting at {start} in {run_root}: "
                               f"run `make range-change` first")
        figures = figures_from(found[0] / "run.log", ["step_mv", "settle_1pct_us", "settle_01pct_us"])
        lines.append(f"| {change} | {number(figures['step_mv'])} mV | {number(figures['settle_1pct_us'])} us "
                     f"| {number(figures['settle_01pct_us'])} us | {results.source_of(found[0])} "
                     f"| `make range-change`, {found[0].relative_to(run_root)} |")
    return "\n".join(lines)


def runs_table(runs):
    lines = ["| Configuration | Command | Run folder | Verdict |", "|---|---|---|---|"]
    for config, run_root, verdict in runs:
        lines.append(f"| {config} | {command(config)} | {run_root} | {verdict} |")
    return "\n".join(lines)


def not_modelled():
    try:
        text = MODEL_NOTES.read_text()
    except OSError as error:
        raise ResultsError(f"no model description: {error}") from None
    match = re.search(r"^## What is not modelled\s*$(.*?)(?=^#|\Z)", text, re.MULTILINE | re.DOTALL)
    items = [line for line in match[1].splitlines() if line.startswith("- ")] if match else []
    if not items:
        raise ResultsError(f"{MODEL_NOTES} has no list under 'What is not modelled'")
    return "\n".join(items)


def pending_table():
    try:
        text = PENDING.read_text()
    except OSError as error:
        raise ResultsError(f"no pending list: {error}") from None
    lines = ["| Item | Reason |", "|---|---|"]
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise ResultsError(f"{PENDING}: the row {key} gives no reason")
        lines.append(f"| {key} | {reason.strip()} |")
    return "\n".join(lines)


def fill(template, parts):
    used = PLACEHOLDER.findall(template)
    if sorted(used) != sorted(parts):
        raise ResultsError(f"{TEMPLATE}: placeholders {sorted(used)} do not match the parts {sorted(parts)}")
    return PLACEHOLDER.sub(lambda match: parts[match[1]], template)


def datasheet(channel_root, opamp_root, range_root):
    check_run(channel_root, "hydrobridge")
    check_run(opamp_root, "hb_opamp")
    corners, corner_names = corners_table(CHANNEL_LIMITS[0])
    electrical, channel_verdict = characteristics(channel_root, CHANNEL_LIMITS[0], "hydrobridge")
    chopped, _ = characteristics(channel_root, CHANNEL_LIMITS[1], "hydrobridge")
    opamp, opamp_verdict = characteristics(opamp_root, ROOT / "signoff" / "hb_opamp.limits.toml", "hb_opamp")
    parts = {
        "corners": corners,
        "runs": runs_table([("hydrobridge", channel_root, channel_verdict), ("hb_opamp", opamp_root, opamp_verdict)]),
        "electrical": electrical,
        "chopped": chopped,
        "range_change": range_change_table(range_root),
        "opamp": opamp,
        "model": model_table(channel_root, corner_names),
        "not_modelled": not_modelled(),
        "pending": pending_table(),
    }
    try:
        template = TEMPLATE.read_text()
    except OSError as error:
        raise ResultsError(f"no template: {error}") from None
    return fill(template, parts)


def main():
    parser = argparse.ArgumentParser(description="datasheet of hydrobridge-amp from the last sign-off runs")
    parser.add_argument("output", nargs="?", help="file to write (default: standard output)")
    parser.add_argument("--run", default="build/signoff/hydrobridge", help="run folder of signoff/hydrobridge.toml")
    parser.add_argument("--opamp-run", default="build/signoff/hb_opamp", help="run folder of signoff/hb_opamp.toml")
    parser.add_argument("--range-run", default="build/signoff/range_change", help="run folder of make range-change")
    arguments = parser.parse_args()
    try:
        text = datasheet(Path(arguments.run), Path(arguments.opamp_run), Path(arguments.range_run))
    except ResultsError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
    if arguments.output:
        Path(arguments.output).write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
