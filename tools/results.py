#!/usr/bin/env python3
# =============================================================================
# results.py                     results table of a sign-off run
# =============================================================================
"""Print the results table of the last sign-off run: Markdown for the README,
or with --rst a reStructuredText table with the worst margin for the datasheet."""

import csv
import os
import sys
import tomllib

CONFIGS = ["chord", "svma", "integrator1"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def limits(name):
    rows = {}
    for path in (f"signoff/{name}.toml", f"signoff/{name}.limits.toml"):
        if not os.path.exists(path):
            continue
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def collect():
    tables = []
    for name in CONFIGS:
        path = os.path.join("build", "signoff", name, "spec", "values.csv")
        if not os.path.exists(path):
            sys.exit(f"results: no values from a sign-off run of {name} ({path})")
        specs = limits(name)
        table = {}
        with open(path, newline="") as handle:
            for entry in csv.DictReader(handle):
                corner = entry["where"].replace(",", " ").split()[0]
                corner = corner.split("_sample")[0]
                value = float(entry["value"])
                key = entry["row"]
                spec = specs.get(key, {})
                worst_is_low = "min" in spec
                cell = table.setdefault(key, {"netlist": entry["netlist"],
                                              "unit": entry["unit"]})
                old = cell.get(corner)
                if old is None or (value < old if worst_is_low else value > old):
                    cell[corner] = value
        tables.append((name, specs, table))
    return tables


def bounds_of(spec):
    bounds = []
    if "min" in spec:
        bounds.append(f">= {spec['min']:g}")
    if "max" in spec:
        bounds.append(f"<= {spec['max']:g}")
    if spec.get("stretch"):
        bounds.append("stretch")
    return " ".join(bounds)


# smallest distance to a bound over the corners; negative where missed
def margin_of(spec, cell):
    margins = []
    for corner in CORNERS:
        if corner not in cell:
            continue
        if "min" in spec:
            margins.append(cell[corner] - spec["min"])
        if "max" in spec:
            margins.append(spec["max"] - cell[corner])
    return min(margins) if margins else None


def markdown(tables):
    lines = ["| Row | Configuration | Netlist | tt | ss_hot | ss_cold | ff_cold | Limit |",
             "|---|---|---|---|---|---|---|---|"]
    for name, specs, table in tables:
        for key, cell in table.items():
            spec = specs.get(key, {})
            figures = [f"{cell[c]:.4g}" if c in cell else "" for c in CORNERS]
            lines.append(f"| {key} | {name} | {cell['netlist']} | "
                         + " | ".join(figures)
                         + f" | {bounds_of(spec)} {cell['unit']} |")
    return lines


def restructured(tables):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Netlist", "     - tt", "     - ss_hot",
             "     - ss_cold", "     - ff_cold", "     - Limit", "     - Margin"]
    for name, specs, table in tables:
        for key, cell in table.items():
            spec = specs.get(key, {})
            netlist = "layout" if name != "chord" else cell["netlist"]
            margin = margin_of(spec, cell)
            lines.append(f"   * - {key}")
            lines.append(f"     - {netlist}")
            for corner in CORNERS:
                lines.append(f"     - {cell[corner]:.4g}" if corner in cell else "     -")
            lines.append(f"     - {bounds_of(spec)} {cell['unit']}")
            lines.append(f"     - {margin:+.3g}" if margin is not None else "     -")
    return lines


def main():
    tables = collect()
    lines = restructured(tables) if "--rst" in sys.argv[1:] else markdown(tables)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
