#!/usr/bin/env python3
"""Results table of a sign-off run, with each figure's source taken from the run that made it.

Run from the project's root after `signoff run signoff/NAME.toml`: python3 tools/results.py NAME [LIMITS],
where LIMITS names another limits file that the configuration includes (chop for the chopped rows).
A configuration outside signoff/ is named by its path (rc/hydrobridge_rc.toml hydrobridge).

The worst value of each row comes from the run's spec/values.csv. Its source comes from the
cells.spice of the run folder that gave that value, where signoff marks every cell that Magic
extracted (`* CELL, extracted by Magic`, or `extracted by the project` for the project's own netlist
of a drawn cell). values.csv's own netlist column is not used, because it
reads schematic whenever any cell of a bench has no layout. A figure named model.* is the
behavioural model's, whatever its run folder's cells.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

EXTRACTED = re.compile(r"^\* (\S+), extracted by (?:Magic|the project)\s*$", re.MULTILINE)


class ResultsError(Exception):
    pass


def load_limits(limits_path):
    try:
        with open(limits_path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{limits_path}: {error}") from None


def load_rows(limits_path):
    rows = load_limits(limits_path).get("spec", [])
    if not rows:
        raise ResultsError(f"{limits_path}: no [[spec]] rows")
    return rows


def load_values(run_root):
    path = Path(run_root, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise ResultsError(str(error)) from None
    values = {}
    for record in records:
        try:
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
        except (KeyError, TypeError, ValueError):
            raise ResultsError(f"{path}: unreadable record {record}") from None
    return values


def run_folder(run_root, bench, where):
    """The folder of one run, named as signoff names it: 'tt g64=1 sample 7' is tt_g64_1_sample_7."""
    return Path(run_root, "spec", bench, re.sub(r"[ =]", "_", where))


def has_wire_resistance(text, cell):
    """True when the listed netlist of an extracted cell holds plain R elements, which only wires give,
    since the kit's resistors are subcircuits."""
    block = text.split(f"* {cell}, extracted by", 1)[1].split("\n* ", 1)[0]
    return re.search(r"^R\S*\s", block, re.MULTILINE) is not None


def source_of(folder):
    path = Path(folder, "cells.spice")
    try:
        text = path.read_text()
    except OSError as error:
        raise ResultsError(f"no cells.spice for the run: {error}") from None
    if not text.startswith("* The cells of bench"):
        raise ResultsError(f"{path}: not a cell listing written by signoff")
    extracted = sorted(set(EXTRACTED.findall(text)))
    if not extracted:
        return "schematic"
    return "extracted " + ", ".join(
        cell + (" with wire resistance" if has_wire_resistance(text, cell) else "") for cell in extracted)


def worst(row, entries):
    if "max" in row:
        return max(entries, key=lambda entry: entry[1])
    if "min" in row:
        return min(entries, key=lambda entry: entry[1])
    raise ResultsError(f"row {row['name']} has no limit")


def limit_text(row):
    return f"{row['max']} max" if "max" in row else f"{row['min']} min"


def table(run_root, limits_path, config, config_path=None):
    rows = load_rows(limits_path)
    values = load_values(run_root)
    lines = ["| Row | Limit | Worst | Where | Source | Run |", "|---|---|---|---|---|---|"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        entries = values.get(row["name"])
        if not entries:
            lines.append(f"| {name} | {limit_text(row)} {row.get('unit', '')} | not measured | | | |")
            continue
        where, value = worst(row, entries)
        folder = run_folder(run_root, bench, where)
        run = f"`signoff run {config_path or f'signoff/{config}.toml'}`, {folder.relative_to(run_root)}"
        source = "model" if row["figure"].startswith("model.") else source_of(folder)
        lines.append(f"| {name} | {limit_text(row)} {row.get('unit', '')} | {value:.4g} {row.get('unit', '')} "
                     f"| {where} | {source} | {run} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: results.py NAME|CONFIG.toml [LIMITS] (after signoff run signoff/NAME.toml or CONFIG.toml; "
                 "LIMITS names signoff/LIMITS.limits.toml, NAME by default)")
    config_path = sys.argv[1] if sys.argv[1].endswith(".toml") else None
    config = Path(config_path).stem if config_path else sys.argv[1]
    limits = sys.argv[2] if len(sys.argv) == 3 else config
    try:
        print(table(Path("build/signoff", config), Path("signoff", f"{limits}.limits.toml"), config, config_path))
    except ResultsError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
