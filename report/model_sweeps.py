"""Blocker and two-tone records on the model at every corner, with the transistor blocker runs beside them.

Writes a Markdown record to stdout. Usage:
    model_sweeps.py MODEL_RUN/spec/model BLOCKER_RUN/spec WORK_FOLDER
"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, bench_run, model_params  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
WANTED_DBM = -50.0
COMPARED_DBM = [-27.0, -13.0]
INTERCEPT_FIT_DBM = (-40.0, -30.0)
RIPPLE_TOP_DBM = -30.0


def read_blocker_csv(path):
    """Blocker CSV: a first row 'none' for the wanted tone alone, then one row a blocker level."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0] != "blocker_dbm,gain_db" or len(lines) < 3 or not lines[1].startswith("none,"):
        raise MeasureError(f"{path}: not a blocker record")
    alone = float(lines[1].split(",")[1])
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected two fields")
        rows.append((float(fields[0]), float(fields[1])))
    return alone, rows


def intercept(rows):
    """Input third-order intercept from the points inside the fit range, with the product's slope there."""
    points = sorted(row for row in rows if INTERCEPT_FIT_DBM[0] <= row[0] <= INTERCEPT_FIT_DBM[1])
    if len(points) < 2:
        raise MeasureError("fewer than two two-tone points in the intercept fit range")

    # Small-signal gain from a line in power taken back to zero drive. A low
    # intercept compresses the fundamental inside the range (0.5 dB at -30 dBm
    # for -13 dBm), and the line is exact for a third-order device.
    power = [10 ** (pin / 10) for pin, _, _ in points]
    gain = [10 ** (fundamental / 20) for _, fundamental, _ in points]
    _, zero_drive = np.polyfit(power, gain, 1)
    if not zero_drive > 0:
        raise MeasureError(f"fundamental gain does not extrapolate to a positive value ({zero_drive:g})")
    linear_gain = 20 * math.log10(zero_drive)
    estimates = [pin + (linear_gain - product) / 2 for pin, _, product in points]
    slope = ((points[-1][2] - points[0][2]) / (points[-1][0] - points[0][0])) + 1.0
    return sum(estimates) / len(estimates), slope


def am_ripple(params):
    """Largest departure of the AM-AM table's gain from a straight line, over its points up to RIPPLE_TOP_DBM."""
    rows = []
    for number, line in enumerate(Path(params).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "am":
            continue
        if len(fields) != 4:
            raise MeasureError(f"{params}:{number}: expected power, gain and phase on an am row")
        try:
            rows.append((float(fields[1]), float(fields[2])))
        except ValueError:
            raise MeasureError(f"{params}:{number}: not a number in an am row") from None
    flat = [row for row in rows if row[0] <= RIPPLE_TOP_DBM]
    if len(flat) < 3:
        raise MeasureError(f"{params}: fewer than three am rows at or under {RIPPLE_TOP_DBM:.0f} dBm")
    power, gain = np.array(flat).T
    if not np.isfinite(gain).all() or not np.isfinite(power).all():
        raise MeasureError(f"{params}: an am row at or under {RIPPLE_TOP_DBM:.0f} dBm is not finite")
    residual = gain - np.polyval(np.polyfit(power, gain, 1), power)
    return float(np.max(np.abs(residual)))


def transistor_blocker(spec):
    """Wanted-tone gain of the transistor runs at tt, by blocker level, from the run's values and logs."""
    found = {}
    for log in sorted(Path(spec).glob("blocker/*/post.log")):
        figures = {}
        for line in log.read_text().splitlines():
            if " = " in line:
                name, value = line.split(" = ", 1)
                figures[name.strip()] = float(value)
        if "wanted_gain_db" not in figures or "blocker_in_dbm" not in figures:
            raise MeasureError(f"{log}: no wanted_gain_db or blocker_in_dbm")
        found[round(figures["blocker_in_dbm"], 1)] = figures["wanted_gain_db"]
    return found


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    model_run, blocker_run, work = Path(argv[1]), Path(argv[2]), Path(argv[3])
    work.mkdir(parents=True, exist_ok=True)
    binary = bench_run.build_model(str(work), bench_run.MODEL_SOURCES, "model_tb")

    blocker_lines = ["| Blocker (dBm) | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    intercept_lines = ["| Corner | IIP3 (dBm) | Product slope | Gain alone (dB) |", "|---|---|---|---|"]
    tables = {}
    alone = {}
    ripple = {}
    for corner in CORNERS:
        params = model_run / corner / "params.txt"
        if not params.is_file():
            raise MeasureError(f"{params}: no parameter file for {corner}")
        ripple[corner] = am_ripple(params)
        folder = work / corner
        folder.mkdir(parents=True, exist_ok=True)
        path = bench_run.run_model(binary, str(folder), str(params), "blocker",
                                     [f"+wanted={WANTED_DBM}", "+from=-40", "+to=-10", "+step=1"])
        alone[corner], tables[corner] = read_blocker_csv(path)
        path = bench_run.run_model(binary, str(folder), str(params), "twotone", ["+from=-40", "+to=-20", "+step=2"])
        rows = model_params.read_csv(path, ["pin_dbm", "fundamental_db", "product_db"])
        iip3, slope = intercept([tuple(row) for row in rows])
        intercept_lines.append(f"| {corner} | {iip3:.1f} | {slope:.2f} | {alone[corner]:.2f} |")

    levels = [level for level, _ in tables[CORNERS[0]]]
    for index, level in enumerate(levels):
        cells = [f"{tables[corner][index][1] - alone[corner]:+.2f}" for corner in CORNERS]
        blocker_lines.append(f"| {level:.0f} | " + " | ".join(cells) + " |")

    transistors = transistor_blocker(blocker_run)
    reference = transistors.get(-60.0)
    compare_lines = ["| Blocker (dBm) | Transistors (dB) | Model (dB) |", "|---|---|---|"]
    for level in COMPARED_DBM:
        if level not in transistors or reference is None:
            raise MeasureError(f"no transistor blocker run at {level} dBm and -60 dBm at tt in {blocker_run}")
        model = dict(tables["tt"])[level] - alone["tt"]
        compare_lines.append(f"| {level:.0f} | {transistors[level] - reference:+.2f} | {model:+.2f} |")

    roughest = max(CORNERS, key=ripple.get)
    print("\n".join([
        "# Blocker and intercept on the model",
        "",
        "Made by `make model-sweeps` with report/model_sweeps.py, from the parameter files of "
        f"`signoff sim signoff/selkie_lna.toml model` in {model_run} and the transistor runs of "
        f"`signoff sim sweeps/model.toml blocker --corner tt` in {blocker_run}. "
        "Every parameter file was written from the extracted core at its corner.",
        "",
        "## Gain under a 1.95 GHz blocker",
        "",
        f"Change of the gain of a {WANTED_DBM:.0f} dBm wanted tone at 2.14 GHz against the blocker's available "
        "power, on the model, relative to the wanted tone alone.",
        "",
        *blocker_lines,
        "",
        "The change follows the slope of the model's AM-AM table, whose points come from the transistor ramp "
        f"{model_params.AM_STEP_DB:g} dB apart. Up to {RIPPLE_TOP_DBM:.0f} dBm the table's gain departs from a "
        f"straight line by up to {ripple[roughest]:.3f} dB ({roughest}), so the columns step unevenly from one "
        "level to the next. A held blocker is also slower than the ramp that the table came from.",
        "",
        "## Against the transistors at tt",
        "",
        "The same change on the extracted core (a 300 ns hold, then a 100 ns fit), with the wanted tone under a "
        "-60 dBm blocker as the reference, beside the model's.",
        "",
        *compare_lines,
        "",
        "## Two-tone intercept",
        "",
        "Equal tones at 1.95 and 1.931 GHz, the product at 1.969 GHz. The intercept is the mean of the "
        f"extrapolations from {INTERCEPT_FIT_DBM[0]:.0f} to {INTERCEPT_FIT_DBM[1]:.0f} dBm a tone, each from the "
        "product against the small-signal gain, which a straight line of the fundamental's gain in power gives "
        "at zero drive. The slope is the product's over that range (3 for a pure third-order product).",
        "",
        *intercept_lines,
    ]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
