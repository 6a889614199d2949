"""Results table for the README"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "build" / "signoff" / "ikastack" / "spec" / "values.csv"
CONFIGS = [ROOT / "signoff" / "ikastack.limits.toml", ROOT / "signoff" / "ikastack.toml"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def rows():
    """Every row of the specification, in the order of the configurations."""
    found = []
    for path in CONFIGS:
        found += tomllib.loads(path.read_text()).get("spec", [])
    return found


def worst(row, values):
    """The value nearest its limit, or the one that misses it most."""
    if "min" in row:
        return min(values)
    return max(values)


def main():
    if not VALUES.exists():
        sys.exit(f"results_table: {VALUES} is missing; run signoff first")
    print("results_table: reading", VALUES.relative_to(ROOT), file=sys.stderr)
    table, sources = {}, {}
    with VALUES.open() as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0]
            table.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
            sources.setdefault(entry["row"], set()).add(entry["netlist"])

    print("| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Met | Source |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows():
        name = row["name"]
        unit = row.get("unit", "")
        limit = (f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}") + f" {unit}".rstrip()
        measured = table.get(name, {})
        cells, held = [], True
        for corner in CORNERS:
            if corner not in measured:
                cells.append("")
                continue
            value = worst(row, measured[corner])
            held &= value >= row["min"] if "min" in row else value <= row["max"]
            cells.append(f"{value:.3g}")
        if not measured:
            status = "not built"
        elif row.get("stretch"):
            status = "stretch, " + ("met" if held else "missed")
        else:
            status = "yes" if held else "no"
        source = ", ".join(sorted(sources.get(name, ()))) or "none"
        print(f"| {name} | {limit} | " + " | ".join(cells) + f" | {status} | {source} |")


if __name__ == "__main__":
    main()
