"""Markdown table of figures that a bench printed in its ngspice logs, a row a run folder, for the record of a sweep."""

import re
import sys
from pathlib import Path


def figure(log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log.read_text(), flags=re.M)
    if len(found) != 1:
        raise SystemExit(f"{log}: {name} printed {len(found)} times, need once")
    try:
        return float(found[0])
    except ValueError:
        raise SystemExit(f"{log}: {name} is not a number: {found[0]!r}")


def main(argv):
    if len(argv) != 5:
        raise SystemExit("usage: log_table.py BENCH_FOLDER RUNS FIGURES TITLE  (RUNS and FIGURES comma-separated)")
    bench = Path(argv[1])
    runs = argv[2].split(",")
    names = argv[3].split(",")
    lines = [argv[4], "", f"| Run | {' | '.join(names)} |", "|---|" + "---|" * len(names)]
    for run in runs:
        log = bench / run / "run.log"
        if not log.is_file():
            raise SystemExit(f"{log}: no log, so the run made no figures")
        lines.append(f"| {run} | {' | '.join(f'{figure(log, name):.4g}' for name in names)} |")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
