#!/usr/bin/env python3
# =============================================================================
# results.py                     results table of a sign-off run
# =============================================================================
"""Print the README's results table from the values of the last sign-off run."""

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


def main():
    lines = ["| Row | Configuration | Netlist | tt | ss_hot | ss_cold | ff_cold | Limit |",
             "|---|---|---|---|---|---|---|---|"]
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
        for key, cell in table.items():
            spec = specs.get(key, {})
            bounds = []
            if "min" in spec:
                bounds.append(f">= {spec['min']:g}")
            if "max" in spec:
                bounds.append(f"<= {spec['max']:g}")
            if spec.get("stretch"):
                bounds.append("stretch")
            figures = [f"{cell[c]:.4g}" if c in cell else "" for c in CORNERS]
            lines.append(f"| {key} | {name} | {cell['netlist']} | "
                         + " | ".join(figures)
                         + f" | {' '.join(bounds)} {cell['unit']} |")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
