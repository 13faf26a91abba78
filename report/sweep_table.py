"""Markdown table of one signoff sim run's spec/values.csv, a column a corner, for the record of a sweep."""

import argparse
import csv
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


def span_line(rows, name):
    """The row's greatest less its least over every corner, with where each lies."""
    found = [(value, corner) for (row, unit), values in rows.items() if row == name
             for corner, readings in values.items() for value in readings]
    if not found:
        raise SystemExit(f"no values of row {name} for its span")
    unit = next(unit for row, unit in rows if row == name)
    least, greatest = min(found), max(found)
    return (f"Span of {name} over these corners: {greatest[0] - least[0]:.2f} {unit}, "
            f"from {least[0]:.4g} at {least[1]} to {greatest[0]:.4g} at {greatest[1]}.")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the run folder's spec folder")
    parser.add_argument("title")
    parser.add_argument("--span", action="append", default=[], help="a row whose span over the corners is printed")
    arguments = parser.parse_args(argv)
    spec = Path(arguments.spec)
    rows, corners, netlists = pivot(spec / "values.csv")
    lines = [f"| Row | Unit | {' | '.join(corners)} |", "|---|---|" + "---|" * len(corners)]
    for (name, unit), values in rows.items():
        cells = [" / ".join(f"{v:.4g}" for v in values[c]) if c in values else "no value" for c in corners]
        lines.append(f"| {name} | {unit} | {' | '.join(cells)} |")
    print(f"{arguments.title}\n\nNetlists: {', '.join(sorted(netlists))}. A missed or unmeasured row shows in the second table.\n")
    print("\n".join(lines))
    for name in arguments.span:
        print(f"\n{span_line(rows, name)}")
    print("\nEach row against its limit, as signoff printed it:\n")
    print((spec / "table.md").read_text().rstrip())


if __name__ == "__main__":
    main()
