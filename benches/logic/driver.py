"""Logic bench: the sequencer around the model at typical, and the Icarus reset test."""

import os
import re
import subprocess
import sys

from measure import MeasureError, main
from measure import bench_run

LOGIC_SOURCES = ["rtl/lna_wake.sv", "model/selkie_lna.sv", "benches/logic/logic_tb.sv"]


def count(text, name, source):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{source}: no single '{name} = N' line")
    return int(found[0])


def measure(folder):
    folder = os.path.abspath(folder)
    bench_run.prepare(folder)
    corner = bench_run.corner_name(folder)
    params, _ = bench_run.transistor_parameters(folder, corner)

    binary = bench_run.build_model(folder, LOGIC_SOURCES, "logic_tb")
    log = os.path.join(folder, "logic_tb.log")
    with open(log, "w", encoding="ascii") as handle:
        result = subprocess.run([binary, f"+params={params}"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=600)
    with open(log, encoding="ascii", errors="replace") as handle:
        text = handle.read()
    if result.returncode != 0 or "$finish" not in text:
        raise MeasureError(f"the logic bench did not run to its end, see {log}")
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)

    reset = subprocess.run(["bash", os.path.join(bench_run.ROOT, "benches", "logic", "reset_test.sh"),
                            os.path.join(folder, "reset")], capture_output=True, text=True, timeout=600)
    if reset.returncode != 0:
        raise MeasureError(f"the reset test did not run: {reset.stderr.strip().splitlines()[-1:]}")

    return {
        "failures": count(text, "failures", log),
        "checks": count(text, "checks", log),
        "reset_unknowns": count(reset.stdout, "reset_unknowns", "reset test"),
    }


if __name__ == "__main__":
    sys.exit(main(measure))
