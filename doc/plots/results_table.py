#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# results_table.py: datasheet results table from a sign-off run
# ---------------------------------------------------------------------------

# Prints a table of every row in RUN/spec/values.csv (default
# build/signoff/gibfold), with its limit from the configurations, as an RST
# list-table or (--markdown) a Markdown table. The datasheet's and the
# README's results tables are this script's output.

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent

# Benches that simulate the drawn core, and what each figure comes from
CORE_BENCHES = {"zc", "trim", "noise", "adc", "agreement", "core_zc", "stability", "startup", "bias"}
SOURCES = {"model": "model", "encoder": "logic", "flow": "logic"}


def limits():
    """Every row's figure, bounds and flags, from the configurations and their includes."""
    rows = {}
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            rows[spec["name"]] = spec
    return rows


def bound(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    text = " and ".join(parts)
    if spec.get("unit"):
        text += f" {spec['unit']}"
    if spec.get("statistic"):
        text = f"{spec['statistic']} {text}"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def source(spec, netlist):
    bench = spec["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if bench in CORE_BENCHES and netlist != "extracted":
        return "schematic, extracted core"
    return netlist


def corners(places):
    names = []
    for place in places:
        name = place.split()[0].rstrip(",")
        if name not in names:
            names.append(name)
    return ", ".join(names)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "gibfold")
    parser.add_argument("--markdown", action="store_true")
    parser.add_argument("--rows", nargs="*", help="only these rows, in the run's order")
    options = parser.parse_args()
    path = options.run / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"{path} is missing: give the folder of a whole signoff run")

    values, places, units, netlists = defaultdict(list), defaultdict(list), {}, {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            values[record["row"]].append(float(record["value"]))
            places[record["row"]].append(record["where"])
            units[record["row"]] = record["unit"]
            netlists[record["row"]] = record["netlist"]

    specs = limits()
    header = ("Row", "Limit", "Figure", "Runs", "Corners", "Source")
    table = []
    for row, found in values.items():
        if row not in specs:
            sys.exit(f"{path}: row {row} is in no configuration")
        if options.rows and row not in options.rows:
            continue
        spec = specs[row]
        unit = f" {units[row]}" if units[row] else ""
        low, high = min(found), max(found)
        figure = f"{low:.4g}{unit}" if low == high else f"{low:.4g} to {high:.4g}{unit}"
        table.append((row, bound(spec), figure, str(len(found)), corners(places[row]),
                      source(spec, netlists[row])))

    if options.markdown:
        print("| " + " | ".join(header) + " |")
        print("|" + "---|" * len(header))
        for cells in table:
            print("| " + " | ".join(cells) + " |")
        return
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for cells in [header, *table]:
        print(f"   * - {cells[0]}")
        for cell in cells[1:]:
            print(f"     - {cell}")

if __name__ == "__main__":
    main()
