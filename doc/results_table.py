#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results_table.py  README results table from sign-off runs
# ------------------------------------------------------------------------------
"""Print the README's results table (Markdown) from the figures of sign-off runs.

    python3 doc/results_table.py build/signoff [sar10 sar10_dac sar10_comp]

Reads NAME/report.json and NAME/spec/values.csv under the folder for each
configuration, and the rows' limits from signoff/NAME.toml and the files it
includes. One line a row: its limit, the figure at tt, ss_cold and ff_hot (the
range over mismatch samples or swept points where there are several), which of
the bench's subcircuits were extracted from their layout (read from the first
run's cells.spice), how its whole-converter decks ran the control (their Xdut
line) and the status that the run gave. Rows the run could not
measure are printed with its text.
"""
import csv
import json
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]

# benches whose figures are not a transistor simulation of the netlist alone
SOURCE = {
    "model_sndr": "model, from block runs on: ",
    "model_ladder": "model, from block runs on: ",
    "agreement": "model against transistors on: ",
    "logic_bench": "RTL of the control in Icarus, around the model",
    "logic_flow": "the control through the OpenROAD flow",
}


def spec_rows(config):
    """Row name -> its [[spec]] table, from a configuration and the files it includes."""
    data = tomllib.loads(Path(config).read_text())
    found = {}
    include = data.get("include", [])
    for each in [include] if isinstance(include, str) else include:
        found.update(spec_rows(each))
    found.update({row["name"]: row for row in data.get("spec", [])})
    return found


def limit_text(low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if high is not None:
        return f"<= {high:g}{unit}"
    if low is not None:
        return f">= {low:g}{unit}"
    return ""


def drawn_cells(config):
    """Cells that a configuration simulates from their extracted layout."""
    data = tomllib.loads(Path(config).read_text())
    library = data.get("library", {})
    if "layout" in library:
        return set(library.get("cells", []))
    return {cell["name"] for cell in data.get("cell", []) if "layout" in cell}


def netlist_of(folder, bench, drawn):
    """Which of a bench's subcircuits are extracted, from its first run's netlist."""
    runs = sorted(p for p in (folder / "spec" / bench).glob("*") if (p / "cells.spice").exists())
    if not runs:
        return ""
    names = {line.split()[1] for line in (runs[0] / "cells.spice").read_text().splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1}
    extracted = sorted(names & drawn)
    if not extracted:
        return "schematic"
    if names - drawn:
        return "extracted " + ", ".join(extracted) + "; rest schematic"
    return "extracted"


def control_view(folder, bench):
    """How the whole-converter decks of a bench ran the control, corner by corner: kit
    cells (sar10) or event-driven (sar10_evt), read from each run's Xdut line; empty
    where no deck instantiates the converter."""
    views = {}
    for run in sorted((folder / "spec" / bench).glob("*")):
        for deck in run.rglob("*.sp"):
            for line in deck.read_text().splitlines():
                words = line.split()
                if words and words[0].lower() == "xdut" and words[-1] in ("sar10", "sar10_evt"):
                    views.setdefault(words[-1], set()).add(run.name.split("_sample")[0])
    if not views:
        return ""
    names = {"sar10": "kit cells", "sar10_evt": "event-driven"}
    if len(views) == 1:
        return names[next(iter(views))]
    return ", ".join(f"{names[view]} at {', '.join(sorted(corners, key=CORNERS.index))}"
                     for view, corners in sorted(views.items()))


def figure(values):
    values = sorted(values)
    text = lambda v: f"{v:.4g}"
    if len(values) == 1 or values[0] == values[-1]:
        return text(values[0])
    return f"{text(values[0])} to {text(values[-1])}"


def table(folder, names):
    lines = ["| Configuration | Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |",
             "|---|---|---|---|---|---|---|---|"]
    areas = []
    for name in names:
        config = f"signoff/{name}.toml"
        report = json.loads((folder / name / "report.json").read_text())
        rows = spec_rows(config)
        drawn = drawn_cells(config)
        values = {}
        path = folder / name / "spec" / "values.csv"
        if path.exists():
            with path.open() as handle:
                for record in csv.DictReader(handle):
                    corner = record["where"].split()[0]
                    values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
        netlists = {}

        def line(row, status):
            """One row's line: its figure at each corner, the netlist its bench took."""
            bench = row["figure"].split(".")[0]
            if bench not in netlists:
                source = SOURCE.get(bench, "")
                view = control_view(folder / name, bench)
                netlists[bench] = (source if source and not source.endswith(": ")
                                   else source + netlist_of(folder / name, bench, drawn)) \
                    + (f"; control {view}" if view else "")
            found = values.get(row["name"], {})
            cells = [figure(found[c]) if c in found else "" for c in CORNERS]
            label = f"{row['name']} (stretch)" if row.get("stretch", False) else row["name"]
            limit = limit_text(row.get("min"), row.get("max"), row.get("unit", ""))
            return f"| {name} | {label} | {limit} | " + " | ".join(cells) + f" | {netlists[bench]} | {status} |"

        for item in report["checks"].get("spec", {}).get("items", []):
            row = rows.get(item["name"])
            if row is None:
                continue
            found = values.get(row["name"], {})
            lines.append(line(row, item["status"] if found else f"{item['status']}: {item['text']}"))
        # stretch rows are printed by the run but judged nowhere: met or missed here
        for row in rows.values():
            found = values.get(row["name"], {})
            if not row.get("stretch", False) or not found:
                continue
            low, high = row.get("min"), row.get("max")
            met = all((low is None or v >= low) and (high is None or v <= high)
                      for every in found.values() for v in every)
            lines.append(line(row, f"{'met' if met else 'missed'} (stretch, gates nothing)"))
        areas += [f"\nArea {key.split('.')[0]}: {value:,.1f} um2 ({name} run)."
                  for key, value in sorted(report.get("figures", {}).items()) if key.endswith("area_um2")]
    return "\n".join(lines + areas)


def main():
    if len(sys.argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = Path(sys.argv[1])
    names = sys.argv[2:] or ["sar10", "sar10_dac", "sar10_comp"]
    print(table(folder, names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
