"""Results tables for the README and the datasheet"""

import argparse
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


def netlist_source(path):
    """What the run simulated, from the netlists beside its spec folder.
    signoff writes a schematic cell as CELL.schematic.spice and an extracted one
    as CELL.spice, and its values.csv says "schematic" while any cell is one."""
    folder = path.parent.parent / "netlists"
    if not folder.is_dir():
        sys.exit(f"results_table: {folder} is missing, so the netlists of the run are unknown")
    extracted = sorted(item.name[:-len(".spice")] for item in folder.glob("*.spice")
                       if not item.name.endswith(".schematic.spice"))
    return "extracted " + ", ".join(extracted) if extracted else "schematic"


def row_source(row, sources):
    """The model's rows come from the model, whose tables the run simulated."""
    simulated = ", ".join(sorted(sources.get(row["name"], ()))) or "none"
    if row["figure"].startswith("model.") and simulated != "none":
        return f"model, tables from {simulated}"
    return simulated


def limit_text(row):
    unit = row.get("unit", "")
    return (f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}") + f" {unit}".rstrip()


def repeats(row, every_row):
    """A row that holds another row's figure and limit at fewer corners."""
    return "corners" in row and any(other is not row and "corners" not in other and other["figure"] == row["figure"]
                                    and other.get("min") == row.get("min") and other.get("max") == row.get("max")
                                    for other in every_row)


def datasheet(table, sources):
    """Least, typical and greatest value of each row over its corners and samples."""
    print("| Figure | Conditions | Min | Typ | Max | Limit | Source |")
    print("|---|---|---|---|---|---|---|")
    every_row = rows()
    for row in every_row:
        measured = table.get(row["name"], {})
        if not measured or repeats(row, every_row):
            continue
        every = [value for values in measured.values() for value in values]
        typical = measured.get("tt")
        typ = f"{typical[0]:.3g}" if typical and len(typical) == 1 else ""
        limit = limit_text(row) + (" (stretch)" if row.get("stretch") else "")
        print(f"| {row['name']} | {row['about']} | {min(every):.3g} | {typ} | {max(every):.3g} | {limit} | "
              f"{row_source(row, sources)} |")


def read(path):
    """Values by row and corner, and the netlists that each row was simulated on."""
    if not path.exists():
        sys.exit(f"results_table: {path} is missing; run signoff first")
    print("results_table: reading", path, file=sys.stderr)
    source = netlist_source(path)
    table, sources = {}, {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0]
            table.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
            sources.setdefault(entry["row"], set()).add(source if entry["netlist"] == "schematic" else entry["netlist"])
    return table, sources


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results table for the README.")
    parser.add_argument("--values", type=Path, default=VALUES, help="values.csv of the sign-off run")
    parser.add_argument("--schematic", type=Path, help="values.csv of a run on the schematic, shown in parentheses")
    parser.add_argument("--datasheet", action="store_true", help="least, typical and greatest value of each row")
    arguments = parser.parse_args(argv)
    table, sources = read(arguments.values)
    if arguments.datasheet:
        datasheet(table, sources)
        return
    schematic = read(arguments.schematic)[0] if arguments.schematic else {}

    print("| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Met | Source |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows():
        name = row["name"]
        limit = limit_text(row)
        measured = table.get(name, {})
        cells, held = [], True
        for corner in CORNERS:
            if corner not in measured:
                cells.append("")
                continue
            value = worst(row, measured[corner])
            held &= value >= row["min"] if "min" in row else value <= row["max"]
            cell = f"{value:.3g}"
            if corner in schematic.get(name, {}) and sources.get(name) != {"schematic"}:
                cell += f" ({worst(row, schematic[name][corner]):.3g})"
            cells.append(cell)
        if not measured:
            status = "not built"
        elif row.get("stretch"):
            status = "stretch, " + ("met" if held else "missed")
        else:
            status = "yes" if held else "no"
        source = row_source(row, sources)
        print(f"| {name} | {limit} | " + " | ".join(cells) + f" | {status} | {source} |")


if __name__ == "__main__":
    main()
