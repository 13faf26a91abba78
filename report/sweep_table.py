"""Markdown table of one signoff sim run's spec/values.csv, a column a corner, for the record of a sweep."""

import csv
import sys
from pathlib import Path


def pivot(values_csv):
    rows = {}
    corners = []
    netlists = set()
    with open(values_csv, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise SystemExit(f"{values_csv}: no column {', '.join(sorted(missing))}")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise SystemExit(f"{values_csv}: {record['row']} at {record['where']} is not a number: {record['value']!r}")
            corner = record["where"]
            if corner not in corners:
                corners.append(corner)
            rows.setdefault((record["row"], record["unit"]), {}).setdefault(corner, []).append(value)
            netlists.add(record["netlist"])
    if not rows:
        raise SystemExit(f"{values_csv}: no values")
    return rows, corners, netlists


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: sweep_table.py RUN_FOLDER/spec TITLE")
    spec = Path(argv[1])
    rows, corners, netlists = pivot(spec / "values.csv")
    lines = [f"| Row | Unit | {' | '.join(corners)} |", "|---|---|" + "---|" * len(corners)]
    for (name, unit), values in rows.items():
        cells = [" / ".join(f"{v:.4g}" for v in values[c]) if c in values else "no value" for c in corners]
        lines.append(f"| {name} | {unit} | {' | '.join(cells)} |")
    print(f"{argv[2]}\n\nNetlists: {', '.join(sorted(netlists))}. A missed or unmeasured row shows in the second table.\n")
    print("\n".join(lines))
    print("\nEach row against its limit, as signoff printed it:\n")
    print((spec / "table.md").read_text().rstrip())


if __name__ == "__main__":
    main(sys.argv)
