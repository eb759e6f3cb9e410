#!/usr/bin/env python3
"""Writes doc/results.md from the values.csv that a signoff run leaves."""

import argparse
import csv
import sys
from pathlib import Path

MODEL_BENCHES = ("model.", "agree.")
COMMAND_BENCHES = {"logic.": "Icarus", "flow.": "OpenROAD flow"}


def source(figure, netlist, drawn=()):
    cells = "schematic" + "".join(f", extracted {cell}" for cell in drawn)
    if figure.startswith(MODEL_BENCHES):
        return f"model, parameters from {cells} block runs" if figure.startswith("model.") \
            else f"model against {cells}"
    for prefix, name in COMMAND_BENCHES.items():
        if figure.startswith(prefix):
            return name
    if netlist == "layout":
        return "extracted layout"
    return cells if netlist in ("", "schematic") else netlist


def drawn_cells(config):
    """Cells whose layout replaces their schematic in the macro's runs."""
    import tomllib

    data = tomllib.loads(Path(config).read_text())
    return [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]


def read_rows(values_files, config):
    """Rows of each values.csv with the figure and limits of each row from the configurations."""
    import tomllib

    specs = {}
    for path in config:
        data = tomllib.loads(Path(path).read_text())
        for spec in data.get("spec", []):
            specs[spec["name"]] = spec
    rows = []
    for values in values_files:
        if not Path(values).is_file():
            raise SystemExit(f"results_table: no {values}")
        count = len(rows)
        with open(values, newline="") as handle:
            for record in csv.DictReader(handle):
                for key in ("row", "where", "value", "unit", "netlist"):
                    if key not in record:
                        raise SystemExit(f"results_table: {values} has no column {key}")
                spec = specs.get(record["row"])
                if spec is None:
                    raise SystemExit(f"results_table: row {record['row']} is in no configuration")
                rows.append((record, spec))
        if len(rows) == count:
            raise SystemExit(f"results_table: {values} holds no row")
    return rows


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = " and ".join(parts) or "reported"
    if spec.get("statistic"):
        text += f" ({spec['statistic']} of {spec.get('samples')})"
    if spec.get("stretch"):
        text += ", stretch"
    return text


def run_minutes(spec_folder):
    """Wall minutes of every bench run under a signoff spec folder, as
    {(bench, run): minutes}, from the time its command file was written to the last
    write of its log."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise SystemExit(f"results_table: no run folder {spec_folder}")
    times = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            for log in ("run.log", "command.log"):
                start, end = run / f"{log}.cmd", run / log
                if start.is_file() and end.is_file():
                    minutes = (end.stat().st_mtime - start.stat().st_mtime) / 60
                    if minutes < 0:
                        raise SystemExit(f"results_table: {end} is older than its command file")
                    times[(bench.name, run.name)] = minutes
                    break
            else:
                raise SystemExit(f"results_table: {run} holds no log with its command file")
    if not times:
        raise SystemExit(f"results_table: no bench run under {spec_folder}")
    return times


def time_lines(times):
    """Per-bench table of wall minutes at each corner; samples are summed."""
    table = {}
    for (bench, run), minutes in times.items():
        corner = run.split("_sample_")[0]
        entry = table.setdefault(bench, {})
        entry[corner] = entry.get(corner, 0.0) + minutes
    corners = sorted({corner for entry in table.values() for corner in entry})
    lines = ["| Bench | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for bench, entry in sorted(table.items()):
        cells = [f"{entry[c]:.1f}" if c in entry else "" for c in corners]
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", action="append",
                        help="a values.csv of a signoff run; give it once for each configuration run")
    parser.add_argument("--run", required=True, help="how the run is named in the table's heading")
    parser.add_argument("--out", default="doc/results.md")
    parser.add_argument("--runs", help="the run's spec folder, for the bench times")
    parser.add_argument("--note", default="", help="a sentence on the run, printed under the heading")
    args = parser.parse_args(argv)

    values = args.values or ["build/signoff/daptwostep/spec/values.csv"]
    configs = [path for path in ("signoff/daptwostep.limits.toml", "signoff/daptwostep.toml",
                                 "signoff/dac_array.toml") if Path(path).is_file()]
    rows = read_rows(values, configs)
    drawn = drawn_cells("signoff/daptwostep.toml")
    if drawn:
        extracted = (f"Transistor rows run the extracted layout of {', '.join(drawn)} with the other "
                     "cells from their schematics.")
    else:
        extracted = "No figure comes from an extracted layout yet."
    lines = [
        "# Results",
        "",
        f"Written by scripts/results_table.py from the values of {args.run}. Do not edit.",
        "Each value is the one signoff judged at that corner. A row of 30 samples shows its",
        "statistic. " + extracted,
        *([args.note] if args.note else []),
        "",
        "| Row | Limit | Corner | Value | Unit | Source |",
        "|---|---|---|---|---|---|",
    ]
    for record, spec in rows:
        lines.append(f"| {record['row']} | {limit(spec)} | {record['where']} | {record['value']} | "
                     f"{record['unit']} | {source(spec['figure'], record['netlist'], drawn)} |")
    if args.runs:
        lines += [
            "",
            "## Run times",
            "",
            "Wall minutes of each bench run in the same run, from its command file to the last",
            "write of its log, with up to eight runs side by side on 8 cores. Samples of a mismatch",
            "row are added up.",
            "",
        ] + time_lines(run_minutes(args.runs))
    Path(args.out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
