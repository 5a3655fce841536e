#!/usr/bin/env python3
"""The README's table of results, from a signoff run's own output.

Reads the rows and their limits from the configuration (signoff/sram.toml and the locked
limits it includes), each row's worst figure and status from build/signoff/NAME/report.json,
the corner of that worst figure from spec/values.csv, and the reasons of open rows from
signoff/pending. Prints a Markdown table: row, limit, worst, corner, state.

Usage: results_table.py signoff/sram.toml [build/signoff/sram]
"""

import csv
import json
import sys
import tomllib
from pathlib import Path


def rows_of(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += rows_of(name)
    return rows + data.get("spec", [])


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = f"{' and '.join(parts)} {unit}".strip() if parts else "no limit"
    stat = f" ({row['statistic']} of {row['samples']} samples)" if row.get("statistic") else ""
    return text + stat + (" (stretch)" if row.get("stretch") else "")


def worst_places(values_csv):
    """{row: [(where, value, netlist), ...]} from spec/values.csv."""
    places = {}
    if Path(values_csv).exists():
        with open(values_csv, newline="") as handle:
            for line in csv.DictReader(handle):
                try:
                    places.setdefault(line["row"], []).append((line["where"], float(line["value"]), line["netlist"]))
                except (KeyError, ValueError):
                    continue
    return places


def pending_reasons(path):
    reasons = {}
    if Path(path).exists():
        for line in Path(path).read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                key, _, reason = line.partition(" ")
                reasons[key] = reason.strip()
    return reasons


def stretch_state(row, notes):
    """A stretch row's state, from the spec check's note 'stretch row NAME, STATE: ...'."""
    prefix = f"stretch row {row['name']}, "
    for note in notes:
        if note.startswith(prefix):
            return "stretch, " + note[len(prefix):].split(":")[0]
    return "stretch, not measured"


# signoff's word for a figure whose every cell was simulated from its configured netlist:
# here the drawn cells' extractions; "layout" is its word in a configuration of drawn cells
NETLISTS = {"schematic": "schematic", "configured": "extracted", "layout": "extracted"}

# The project's command benches judge no netlist of their own, whatever signoff's label
COMMANDS = {"model": "model, from block runs", "seq_sim": "RTL and model in Icarus",
            "seq_flow": "stock flow, routed gates"}


def state_of(row, item, reasons, name, notes=(), netlist="schematic"):
    status = (item or {}).get("status", "")
    key = f"{name}:spec:{row['name']}"
    if status == "pass":
        return f"met ({NETLISTS.get(netlist, netlist)})"
    if key in reasons:
        return "pending: " + reasons[key]
    if row.get("stretch"):
        return stretch_state(row, notes)
    return (item or {}).get("text", "not run") or status


def table(config, out):
    name = tomllib.loads(Path(config).read_text()).get("name", Path(config).stem)
    report = json.loads((Path(out) / "report.json").read_text())
    figures = report.get("figures", {})
    spec = report.get("checks", {}).get("spec", {})
    items = {item["name"]: item for item in spec.get("items", [])}
    notes = spec.get("notes", [])
    places = worst_places(Path(out) / "spec" / "values.csv")
    reasons = pending_reasons(Path(config).parent / "pending")
    lines = ["| row | limit | worst | corner | state |", "|---|---|---|---|---|"]
    for row in rows_of(config):
        value = figures.get(f"spec.{row['name']}")
        where, netlist = "", "schematic"
        if value is not None:
            where, netlist = next(((w, n) for w, v, n in places.get(row["name"], [])
                                   if abs(v - value) <= 1e-9 * max(1, abs(value))), ("", "schematic"))
        netlist = COMMANDS.get(row["figure"].split(".")[0], netlist)
        worst = "" if value is None else f"{value:.4g} {row.get('unit', '')}".strip()
        lines.append(f"| {row['name']} | {limit_text(row)} | {worst} | {where} | {state_of(row, items.get(row['name']), reasons, name, notes, netlist)} |")
    return "\n".join(lines)


if __name__ == "__main__":
    config = sys.argv[1]
    out = sys.argv[2] if len(sys.argv) > 2 else f"build/signoff/{Path(config).stem}"
    print(table(config, out))
