import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# what each bench simulates; lna_core and lna_bias come from their extracted layout wherever they run
SOURCES = {
    "cal": "extracted core, whole circuit",
    "rf": "extracted core, whole circuit",
    "sweep": "extracted core, whole circuit",
    "pd": "extracted core, whole circuit",
    "iip3": "extracted core, whole circuit",
    "skip": "extracted core, whole circuit",
    "interstage": "extracted core",
    "det": "schematic detectors, extracted bias",
    "model": "model against the extracted core",
    "logic": "RTL",
    "flow": "routed layout",
}


NO_CORNERS = {"logic", "flow"}


def source(bench):
    if bench not in SOURCES:
        raise SystemExit(f"no source is given for bench {bench} in tools/datasheet_table.py")
    return SOURCES[bench]


def rows_of(config):
    """Every [[spec]] row of a configuration and the files that it includes, in order."""
    text = tomllib.loads(config.read_text())
    rows = []
    if "include" in text:
        rows += rows_of(ROOT / text["include"])
    return rows + text.get("spec", [])


def read_values(path):
    with open(path) as handle:
        table = list(csv.DictReader(handle))
    if not table or not {"row", "where", "value", "unit"} <= set(table[0]):
        raise SystemExit(f"{path}: not a signoff values table")
    values = {}
    for entry in table:
        try:
            values.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
        except ValueError as error:
            raise SystemExit(f"{path}: {entry}: {error}") from error
    return values


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    return text + (", stretch" if row.get("stretch") else "")


def number(value):
    return f"{value:.4g}" if abs(value) < 100 else f"{value:.0f}"


def table(rows, values):
    lines = ["| Figure | Unit | Limit | Min | Typical | Max | Runs | Source | Bench |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        found = values.get(row["name"])
        if not found:
            lines.append(f"| {row['about']} | {row.get('unit', '')} | {limit_text(row)} | not run | | | | "
                         f"{source(bench)} | {bench} |")
            continue
        numbers = [value for _, value in found]
        corners = list(dict.fromkeys(where.split()[0] for where, _ in found))
        samples = sum("sample" in where for where, _ in found)
        runs = ", ".join(corners) + (f", {samples // len(corners)} seeds each" if samples else "")
        if bench in NO_CORNERS:
            runs = "once, no analog corner"
        typical = [value for where, value in found if where.split()[0] == "tt" and "sample" not in where]
        lines.append(f"| {row['about']} | {row.get('unit', '')} | {limit_text(row)} | {number(min(numbers))} | "
                     f"{number(typical[0]) if typical else ''} | {number(max(numbers))} | {runs} | "
                     f"{source(bench)} | {bench} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="The datasheet's table of figures, from a signoff run")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "kuro.toml")
    parser.add_argument("--values", type=Path, default=ROOT / "build" / "signoff" / "kuro" / "spec" / "values.csv")
    arguments = parser.parse_args()
    if not arguments.values.is_file():
        sys.exit(f"missing {arguments.values}; run make check first")
    print(table(rows_of(arguments.config), read_values(arguments.values)))


if __name__ == "__main__":
    main()
