#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from a sign-off run of selkie_lna."""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import string
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, compress, wake  # noqa: E402
from measure.waveform import average, read, window  # noqa: E402

TEMPLATE = ROOT / "scripts" / "datasheet.md.in"
PLOT_SIZE = (6.4, 4.0)
PLOT_DPI = 100
PLOT_BYTES = 100_000

MODEL_FILES = {
    "ac_sweep.csv": ["freq_hz", "gain_db", "nf_db", "s11_db"],
    "ramp.csv": ["pin_dbm", "gain_db", "phase_deg", "i_m1_ma"],
    "model_sweep.csv": ["pin_dbm", "gain_db", "phase_deg"],
}
MODEL_FIGURES = ["p1db_error_db", "model_p1db_dbm", "steps_p1db_dbm", "model_steps_p1db_dbm", "model_gain_db",
                 "gain_db", "model_nf_db", "nf_db", "model_wake_ns", "wake_ns"]

# Command benches print figures that no deck simulates, so each one is named by what it runs
COMMAND_SOURCES = {"model": "model", "logic": "model", "flow": "routed gate layout"}
# The reset row is the Icarus run of the RTL inside the logic bench
ROW_SOURCES = {"logic_reset": "RTL"}
# The flow bench runs once: its slacks are the worse of the slow and fast Liberty, and
# its violations belong to the routed layout
ROW_PLACES = {"flow_setup": "slow and fast Liberty", "flow_hold": "slow and fast Liberty",
              "flow_violations": "routed layout"}

SUPPLY_COLUMN = "vdd#branch"
PRE_COLUMN = "v(xdut.pre)"


class DatasheetError(Exception):
    pass


# Numbers and the worst-corner pick

def number(value, what):
    """A finite float from a number or its text, or a DatasheetError naming what it was."""
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        result = float(value)
    elif isinstance(value, str):
        try:
            result = float(value.strip())
        except ValueError:
            raise DatasheetError(f"{what} is not a number: {value!r}") from None
    else:
        raise DatasheetError(f"{what} is not a number: {value!r}")
    if not math.isfinite(result):
        raise DatasheetError(f"{what} is not finite: {value!r}")
    return result


def worst_of(pairs, sense, low=None, high=None):
    """(where, value) of the worst pair. Ties go to the first pair.

    sense is "high" (a larger value is worse), "low", "abs" (farther from zero) or
    "margin" (nearest to low or high, whichever are given)."""
    if not pairs:
        raise DatasheetError("no values to pick the worst of")
    values = [value for _, value in pairs]
    if sense == "high":
        badness = values
    elif sense == "low":
        badness = [-value for value in values]
    elif sense == "abs":
        badness = [abs(value) for value in values]
    elif sense == "margin":
        if low is None and high is None:
            raise DatasheetError("a margin needs a low or a high limit")
        badness = [-min(value - low if low is not None else math.inf,
                        high - value if high is not None else math.inf) for value in values]
    else:
        raise DatasheetError(f"unknown sense {sense!r}")
    return pairs[max(range(len(pairs)), key=badness.__getitem__)]


def worst_corner(values, corners, sense, low=None, high=None, what="figure"):
    """(corner, value) of the worst of values[corner] over every corner listed."""
    if not corners:
        raise DatasheetError(f"{what}: no corners to pick from")
    missing = [corner for corner in corners if corner not in values or values[corner] is None]
    if missing:
        raise DatasheetError(f"{what}: no value at {', '.join(missing)}")
    pairs = [(corner, number(values[corner], f"{what} at {corner}")) for corner in corners]
    return worst_of(pairs, sense, low, high)


def fmt(value, digits=4):
    text = f"{value:.{digits}g}"
    return "0" if float(text) == 0 else text


# Configuration and runs

def load_config(path):
    """The configuration with its included files added up (lists joined, tables merged)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    merged = {}
    for include in [data.pop("include")] if isinstance(data.get("include"), str) else data.pop("include", []):
        _merge(merged, load_config(ROOT / include))
    _merge(merged, data)
    return merged


def _merge(into, data):
    for key, value in data.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            into[key] = {**into[key], **value}
        else:
            into[key] = value


class Spec:
    def __init__(self, config):
        self.corners = [corner["name"] for corner in config.get("corner", [])]
        self.corner_settings = {corner["name"]: corner for corner in config.get("corner", [])}
        self.rows = {row["name"]: row for row in config.get("spec", [])}
        self.benches = {bench["name"]: bench for bench in config.get("bench", [])}
        if not self.corners or not self.rows:
            raise DatasheetError("the configuration has no corners or no [[spec]] rows")

    def bench_of(self, row):
        return self.rows[row]["figure"].split(".")[0]

    def limit_text(self, row):
        entry = self.rows[row]
        unit = f" {entry['unit']}" if entry.get("unit") else ""
        if "min" in entry and "max" in entry:
            text = f"{fmt(entry['min'])} to {fmt(entry['max'])}{unit}"
        elif "min" in entry:
            text = f"at least {fmt(entry['min'])}{unit}"
        elif "max" in entry:
            text = f"at most {fmt(entry['max'])}{unit}"
        else:
            text = "none"
        return text + " (stretch)" * bool(entry.get("stretch"))


class Run:
    def __init__(self, folder, letter, command, report=None):
        self.folder = Path(folder)
        self.letter = letter
        self.command = command
        self.report = report
        if not (self.folder / "spec").is_dir():
            raise DatasheetError(f"{self.folder}: no spec folder, so it is no signoff run")

    def path(self, bench, corner, name):
        return self.folder / "spec" / bench / corner / name

    def bench_corners(self, bench):
        folder = self.folder / "spec" / bench
        return sorted(entry.name for entry in folder.iterdir() if entry.is_dir()) if folder.is_dir() else []


def sim_command(folder, config_path, spec):
    """The signoff sim command that made a run folder named NAME.sim.BENCH+BENCH."""
    match = re.fullmatch(r"(\w+)\.sim\.([\w+]+)", Path(folder).name)
    if not match or match[1] != Path(config_path).stem:
        raise DatasheetError(f"{folder}: not a folder of `signoff sim {config_path}`")
    benches = match[2].split("+")
    found = {corner for bench in benches for corner in Run(folder, "", "").bench_corners(bench)}
    corners = [corner for corner in spec.corners if corner in found]
    return f"signoff sim {config_path} {' '.join(benches)} --corner {','.join(corners)}"


def locate(runs, bench, corner, name, columns=()):
    """(run, path) of the first run that has this file with these columns, or None."""
    for run in runs:
        path = run.path(bench, corner, name)
        if path.is_file() and all(column.lower() in header(path) for column in columns):
            return run, path
    return None


def header(path):
    with open(path, encoding="ascii", errors="replace") as handle:
        return [name.lower() for name in re.split(r"[\s,]+", handle.readline().strip()) if name]


# What each run simulated

def cells_of(folder):
    """(extracted cells, cells from their SPICE netlists) of one bench run, from its cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing, so the netlist of this run is unknown")
    extracted, plain, region = [], [], None
    for line in path.read_text(errors="replace").splitlines():
        if match := re.fullmatch(r"\* (\S+), extracted by the project", line.strip()):
            extracted.append(match[1])
            region = match[1].lower()
            continue
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and region is None:
            plain.append(words[1])
        elif len(words) > 1 and words[0].lower() == ".ends" and words[1].lower() == region:
            region = None
    if not extracted and not plain:
        raise DatasheetError(f"{path}: defines no cell")
    return extracted, plain


def netlist_word(folders):
    """extracted or schematic, with what was simulated, for the bench runs behind one figure."""
    kinds = set()
    for folder in folders:
        extracted, plain = cells_of(folder)
        kinds.add((tuple(extracted), tuple(sorted(plain))))
    if len(kinds) != 1:
        raise DatasheetError(f"the runs of one figure simulated different netlists: {sorted(kinds)}")
    extracted, plain = kinds.pop()
    if not plain:
        return "extracted", f"{', '.join(extracted)} extracted"
    kit = [cell for cell in plain if cell.startswith("sky130_fd_sc_")]
    own = [cell for cell in plain if cell not in kit]
    parts = [f"{', '.join(extracted)} extracted"] if extracted else []
    if own:
        parts.append(f"{', '.join(own)} from the schematic")
    if kit:
        parts.append(f"{len(kit)} standard cells from the kit's SPICE netlists")
    return "schematic", " and ".join(parts)


# Files that runs write

def read_figures(path, names=None):
    """{name: value} of the 'name = number' lines of a log; the last line of a name wins."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if match := re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line):
            found[match[1].lower()] = match[2]
    if names is None:
        return found
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return {name: number(found[name], f"{path}: {name}") for name in names}


def read_table(path, columns):
    """Columns of a CSV file with this exact header, every field a finite number."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [name.strip() for name in rows[0]] != columns:
        raise DatasheetError(f"{path}: header is {rows[0] if rows else 'missing'}, expected {','.join(columns)}")
    data = []
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise DatasheetError(f"{path}:{line}: {len(row)} fields for {len(columns)} columns")
        data.append([number(field, f"{path}:{line}") for field in row])
    if len(data) < 2:
        raise DatasheetError(f"{path}: fewer than two rows")
    table = np.array(data)
    if (np.diff(table[:, 0]) <= 0).any():
        raise DatasheetError(f"{path}: {columns[0]} does not rise from row to row")
    return {name: table[:, index] for index, name in enumerate(columns)}


def read_frequency_file(path, columns):
    """A wrdata file of a frequency sweep (frequency first), as {column: array}."""
    names = header(path)
    if not names or names[0] != "frequency" or any(column not in names for column in columns):
        raise DatasheetError(f"{path}: header {' '.join(names)} lacks frequency or {' '.join(columns)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if data.shape[1] != len(names) or len(data) < 2 or not np.isfinite(data).all():
        raise DatasheetError(f"{path}: rows do not match the header or are not finite")
    return {name: data[:, names.index(name)] for name in ["frequency", *columns]}


def read_values(run):
    """Rows of the run's values.csv in order, as {row: [(where, value, netlist)]}."""
    path = run.folder / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header is {reader.fieldnames}")
        for record in reader:
            value = number(record["value"], f"{path}: {record['row']} at {record['where']}")
            rows.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    if not rows:
        raise DatasheetError(f"{path}: no values")
    return rows


def read_status_table(run):
    """{about: {column: text}} of the run's spec/table.md."""
    path = run.folder / "spec" / "table.md"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    lines = path.read_text().splitlines()
    names = [name.strip() for name in lines[0].strip("|").split("|")]
    table = {}
    for line in lines[2:]:
        cells = [cell.strip().replace("\0", "|") for cell in line.replace(r"\|", "\0").strip().strip("|").split("|")]
        if len(cells) != len(names):
            raise DatasheetError(f"{path}: row {line!r} has {len(cells)} cells for {len(names)} columns")
        table[cells[0]] = dict(zip(names, cells))
    return table


# Parts of the datasheet

def figure_rows(spec, runs, values, status):
    """Markdown rows of every row the run measured, with Worst, Where and Status as signoff printed them."""
    main = runs[0]
    lines = ["| Figure | Limit | Worst (corner) | Range | Netlist | Status | Run |", "|---|---|---|---|---|---|---|"]
    details, worst = {}, {}
    for row, found in values.items():
        if row not in spec.rows:
            raise DatasheetError(f"values.csv has row {row}, which the configuration does not list")
        entry = spec.rows[row]
        about = entry.get("about", row)
        record = status.get(about)
        if record is None:
            raise DatasheetError(f"table.md has no row {about!r}")
        for column in ("Worst", "Where", "Least", "Greatest", "Status"):
            if not record.get(column):
                raise DatasheetError(f"table.md row {about!r} has no {column}")
        value = number(record["Worst"], f"row {row}: Worst")
        least = number(record["Least"], f"row {row}: Least")
        greatest = number(record["Greatest"], f"row {row}: Greatest")
        where = record["Where"]
        worst[row] = where.split(",")[0].strip()
        word, detail = row_netlist(spec, main, row, {netlist for *_, netlist in found}, [w for w, _, _ in found])
        if detail:
            details.setdefault(detail, []).append(row)
        unit = f" {entry['unit']}" if entry.get("unit") else ""
        span = fmt(least) if least == greatest else f"{fmt(least)} to {fmt(greatest)}"
        place = ROW_PLACES.get(row, where)
        lines.append(f"| {about[0].upper() + about[1:]} | {spec.limit_text(row)} | {fmt(value)}{unit} ({place}) "
                     f"| {span}{unit} | {ROW_SOURCES.get(row, word)} | {record['Status']} | {main.letter} |")
    return lines, details, worst


def row_netlist(spec, run, row, netlists, places):
    bench = spec.bench_of(row)
    if "command" in spec.benches.get(bench, {}):
        if bench not in COMMAND_SOURCES:
            raise DatasheetError(f"row {row}: bench {bench} is a command with no entry in COMMAND_SOURCES")
        return COMMAND_SOURCES[bench], None
    if len(netlists) != 1:
        raise DatasheetError(f"row {row}: values.csv gives netlists {sorted(netlists)}")
    netlist = netlists.pop()
    corners = {place.split(",")[0].strip() for place in places}
    folders = [run.folder / "spec" / bench / name for name in run.bench_corners(bench)
               if any(name == corner or name.startswith(corner + "_") for corner in corners)]
    if not folders:
        raise DatasheetError(f"row {row}: run {run.letter} has no folder of bench {bench}")
    word, detail = netlist_word(folders)
    # In kind models signoff writes configured for a row whose cells all ran from their
    # configured netlists (here the extracted core), and layout in kind analog.
    expected = {"configured": "extracted", "layout": "extracted", "schematic": "schematic"}.get(netlist)
    if expected is None:
        raise DatasheetError(f"row {row}: unknown netlist {netlist!r} in values.csv")
    if word != expected:
        raise DatasheetError(f"row {row}: values.csv says {netlist}, but the bench simulated {detail}")
    return word, detail if word == "schematic" else None


def unmeasured_rows(spec, values, run):
    missing = [row for row in spec.rows if row not in values]
    if not missing:
        return ""
    lines = [f"These rows have no value in run {run.letter}:", ""]
    lines += [f"- {spec.rows[row].get('about', row)} ({spec.limit_text(row)})" for row in missing]
    return "\n".join(lines)


def conditions_table(spec):
    lines = ["| Corner | Transistors | Supply | Temperature | Resistors and capacitors |", "|---|---|---|---|---|"]
    for name in spec.corners:
        corner = spec.corner_settings[name]
        passives = corner.get("res", "typical") if corner.get("res") == corner.get("cap") else \
            f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        lines.append(f"| {name} | {corner['process']} | {fmt(corner['vdd'])} V | {fmt(corner['temp'])} C | {passives} |")
    return "\n".join(lines)


def power_down(spec, runs):
    hottest = max(spec.corner_settings[name]["temp"] for name in spec.corners)
    corners = [name for name in spec.corners if spec.corner_settings[name]["temp"] == hottest]
    figures, sources = {}, {}
    for corner in corners:
        found = locate(runs, "supply", corner, "run.log")
        if found is None:
            raise DatasheetError(f"no supply bench run at {corner} in {', '.join(str(run.folder) for run in runs)}: "
                                 f"run `signoff sim signoff/selkie_lna.toml supply --corner {','.join(corners)}` "
                                 "and pass its folder with --also")
        run, path = found
        figures[corner] = read_figures(path, ["idd_pd_ua", "iref_pd_ua"])
        sources[corner] = (run, netlist_word([path.parent])[0])
    idd = worst_corner({c: figures[c]["idd_pd_ua"] for c in corners}, corners, "high", what="idd_pd_ua")
    iref = worst_corner({c: figures[c]["iref_pd_ua"] for c in corners}, corners, "high", what="iref_pd_ua")
    lines = ["| Corner | vdd current | iref current | Netlist | Run |", "|---|---|---|---|---|"]
    for corner in corners:
        run, word = sources[corner]
        lines.append(f"| {corner} | {fmt(figures[corner]['idd_pd_ua'])} uA | {fmt(figures[corner]['iref_pd_ua'])} uA "
                     f"| {word} | {run.letter} |")
    def source(corner):
        return f"{corner}, run {sources[corner][0].letter}, {sources[corner][1]}"

    text = (f"With `bias_en` low the IP draws at most {fmt(idd[1])} uA from vdd at {fmt(hottest)} C ({source(idd[0])}), "
            f"and the reference keeps {fmt(iref[1])} uA flowing into the iref pin ({source(iref[0])}). "
            "Both come from the supply bench, averaged from 0.7 to 1 us after `bias_en` falls.")
    return text + "\n\n" + "\n".join(lines)


def compress_steps(found):
    """Steps of one compress run: the bench's own extraction, checked against what it printed, and the supply current."""
    run, path = found
    folder = path.parent
    try:
        figures = compress.measure(str(folder))
        waveform = read(str(path))
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    printed = read_figures(folder / "post.log")
    for name, value in figures.items():
        if name not in printed or abs(number(printed[name], f"{folder}/post.log: {name}") - value) > 6e-5:
            raise DatasheetError(f"{folder}: {name} from compress.txt is {value:.4f}, "
                                 f"but the bench printed {printed.get(name)}")
    steps = {"pin": [], "gain": [], "m1": [], "supply": None}
    for k in range(1, compress.STEP_COUNT + 1):
        steps["pin"].append(figures[f"step{k}_pin_dbm"])
        steps["gain"].append(figures[f"step{k}_gain_db"])
        steps["m1"].append(figures[f"step{k}_m1_ma"])
    if SUPPLY_COLUMN in waveform:
        time = waveform.time
        current = -waveform.column(SUPPLY_COLUMN)
        steps["supply"] = []
        for k in range(1, compress.STEP_COUNT + 1):
            stop = k * compress.STEP_LENGTH
            span = window(time, stop - compress.WINDOW_LENGTH, stop, compress.FREQUENCY, minimum_samples=64)
            steps["supply"].append(1e3 * average(time, current, span))
    steps["run"], steps["netlist"] = run, netlist_word([folder])[0]
    return steps


def supply_table(spec, steps):
    with_supply = [corner for corner in spec.corners if corner in steps and steps[corner]["supply"] is not None]
    first = steps[with_supply[0]]
    lines = ["| Input power | Gain | M1 current | " + " | ".join(f"Supply current, {c}" for c in with_supply) + " |",
             "|---" * (3 + len(with_supply)) + "|"]
    for k, pin in enumerate(first["pin"]):
        currents = " | ".join(f"{steps[c]['supply'][k]:.2f} mA" for c in with_supply)
        lines.append(f"| {pin:.0f} dBm | {first['gain'][k]:.2f} dB | {first['m1'][k]:.2f} mA | {currents} |")
    runs = letters([steps[c]["run"] for c in with_supply], "run")
    words = sorted({steps[c]["netlist"] for c in with_supply})
    rise = first["supply"][-1] - first["supply"][0]
    text = (f"The supply current rises by {rise:.2f} mA from the first step to the last at {with_supply[0]}, "
            f"while M1's own current rises by {first['m1'][-1] - first['m1'][0]:.2f} mA. "
            f"Gain and M1 current are the compress bench's printed step figures at {with_supply[0]}. "
            "The supply current is the current of the IP's vdd source in the same waveform, averaged over "
            f"each step's 20 ns fit window in the same way ({runs}, {' and '.join(words)}).")
    return text + "\n\n" + "\n".join(lines)


def model_data(spec, run, allow_missing):
    """{corner: {file: table, 'figures': {...}}} of the model bench, or None where allowed and absent."""
    folder = run.folder / "spec" / "model"
    if not folder.is_dir():
        if allow_missing:
            return None
        raise DatasheetError(f"{folder}: missing, so run {run.letter} has no model bench. Run the model bench, "
                             "or pass --allow-missing-model to write the datasheet without it")
    data = {}
    for corner in spec.corners:
        place = folder / corner
        data[corner] = {name: read_table(place / name, columns) for name, columns in MODEL_FILES.items()}
        figures = read_figures(place / "command.log", MODEL_FIGURES)
        difference = figures["model_p1db_dbm"] - figures["steps_p1db_dbm"]
        if abs(difference - figures["p1db_error_db"]) > 2e-3:
            raise DatasheetError(f"{place}/command.log: p1db_error_db {figures['p1db_error_db']} is not "
                                 f"model_p1db_dbm less steps_p1db_dbm ({difference:.4f})")
        data[corner]["figures"] = figures
        data[corner]["netlist"] = netlist_word([place])
    return data


def model_section(spec, run, data):
    if data is None:
        return (f"Run {run.letter} has no model bench yet, so this datasheet gives no model figures, "
                "no frequency sweep and no ramp. They will come from the model bench of a later sign-off run.")
    lines = ["| Corner | P1dB, model | P1dB, steps | Error | P1dB, model at the steps | Gain, model | Gain "
             "| NF, model | NF | Wake, model | Wake |",
             "|---" * 11 + "|"]
    for corner in spec.corners:
        f = data[corner]["figures"]
        lines.append(f"| {corner} | {f['model_p1db_dbm']:.2f} dBm | {f['steps_p1db_dbm']:.2f} dBm | "
                     f"{f['p1db_error_db']:+.2f} dB | {f['model_steps_p1db_dbm']:.2f} dBm | "
                     f"{f['model_gain_db']:.2f} dB | {f['gain_db']:.2f} dB | "
                     f"{f['model_nf_db']:.2f} dB | {f['nf_db']:.2f} dB | {f['model_wake_ns']:.1f} ns | {f['wake_ns']:.1f} ns |")
    worst = []
    for label, model, transistors, unit in [("P1dB", "model_p1db_dbm", "steps_p1db_dbm", "dB"),
                                            ("gain", "model_gain_db", "gain_db", "dB"),
                                            ("noise figure", "model_nf_db", "nf_db", "dB"),
                                            ("wake time", "model_wake_ns", "wake_ns", "ns")]:
        differences = {c: data[c]["figures"][model] - data[c]["figures"][transistors] for c in spec.corners}
        corner, value = worst_corner(differences, spec.corners, "abs", what=f"model {label} error")
        worst.append(f"{label} {value:+.3g} {unit} ({corner})")
    netlists = sorted({data[c]["netlist"][1] for c in spec.corners})
    text = (f"The model bench of run {run.letter} sets the model's parameters from the transistors "
            f"({'; '.join(netlists)}) at each corner, runs the model, and prints its figures beside the transistors'. "
            f"The model columns are the model's own output, and the others are transistor runs of the same bench. "
            f"The largest differences are: {', '.join(worst)}.")
    note = ("The error is the model's P1dB from its own 0.25 dB sweep less the P1dB of the six 40 ns steps. "
            "The model picked at the same six levels is given beside it, so the difference between that column "
            "and the steps is the part of the error that the two curves make. The wake columns come from the model bench's own "
            "transient of the core with its coils, with `bias_en` and `pre` driven as the sequencer makes them "
            "and `pre` falling 153.8 ns after `bias_en`, and count from the `bias_en` edge. The whole circuit's "
            "wake time, with its sequencer, is the wake row above. Blocker and two-tone records on the model, "
            "with transistor runs of the blocker beside them, are in the model sweeps record (`make model-sweeps`).")
    return text + "\n\n" + "\n".join(lines) + "\n\n" + note


def core_area(gds, python, run):
    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"{gds}: missing; run make layout")
    if not python:
        raise DatasheetError("PYTHON_EXE is not set, so KLayout's Python module can't read the GDS")
    code = ("import sys, klayout.db as db\n"
            "layout = db.Layout(); layout.read(sys.argv[1])\n"
            "tops = layout.top_cells()\n"
            "box = tops[0].dbbox()\n"
            "print(len(tops), tops[0].name, box.width(), box.height())\n")
    done = subprocess.run([python, "-c", code, str(gds)], capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise DatasheetError(f"KLayout could not read {gds}: {done.stderr.strip()[-400:]}")
    count, top, width, height = done.stdout.split()
    if count != "1" or top != "lna_core":
        raise DatasheetError(f"{gds}: top cell is {top} of {count}, expected lna_core alone")
    width, height = float(width), float(height)
    digest = hashlib.sha256(gds.read_bytes()).hexdigest()
    inputs = (run.report or {}).get("inputs", {})
    simulated = any(Path(name).name == gds.name and value == digest for name, value in inputs.items())
    shown = gds.relative_to(ROOT) if gds.is_relative_to(ROOT) else gds
    origin = (f"the GDS that run {run.letter} extracted ({shown})" if simulated else
              f"{shown} as `make layout` wrote it. That file is not byte for byte the GDS that run {run.letter} read")
    return (f"The core `lna_core` covers {width * height:,.0f} um^2, a bounding box of {width:.1f} x {height:.1f} um "
            f"read with KLayout from {origin}. No inductor is drawn, so the area holds no coil.")


# Plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed: python3 -m pip install matplotlib") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0})
    return plt


def save(figure, path):
    plt = pyplot()
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    plt.close(figure)
    size = path.stat().st_size
    if size > PLOT_BYTES:
        raise DatasheetError(f"{path}: {size} bytes, over {PLOT_BYTES}")


def frequency_plot(spec, data, path):
    plt = pyplot()
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=PLOT_SIZE)
    for corner in spec.corners:
        sweep = data[corner]["ac_sweep.csv"]
        for axis, column in zip(axes, ["gain_db", "nf_db", "s11_db"]):
            axis.plot(sweep["freq_hz"] / 1e9, sweep[column], label=corner)
    for axis, label, row in zip(axes, ["Gain (dB)", "NF (dB)", "S11 (dB)"], ["gain", "nf", "s11"]):
        axis.set_ylabel(label)
        axis.axvline(2.14, color="0.5", linestyle=":")
        for key in ("min", "max"):
            if key in spec.rows.get(row, {}):
                axis.axhline(spec.rows[row][key], color="r", linestyle="--", linewidth=0.8)
    axes[0].legend(ncol=5, fontsize=7, loc="lower center")
    axes[-1].set_xlabel("Frequency (GHz)")
    save(figure, path)


def compression_plot(spec, corners, steps, model, path):
    plt = pyplot()
    figure, (gain_axis, current_axis) = plt.subplots(2, 1, sharex=True, figsize=PLOT_SIZE)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, corner in enumerate(corners):
        colour = colours[index % len(colours)]
        step = steps[corner]
        gain_axis.plot(step["pin"], step["gain"], "o", color=colour, label=f"{corner}, steps")
        current_axis.plot(step["pin"], step["m1"], "o", color=colour, label=f"{corner}, M1, steps")
        if step["supply"] is not None:
            current_axis.plot(step["pin"], step["supply"], "s", color=colour, fillstyle="none",
                              label=f"{corner}, supply, steps")
        if model is not None:
            ramp, sweep = model[corner]["ramp.csv"], model[corner]["model_sweep.csv"]
            gain_axis.plot(ramp["pin_dbm"], ramp["gain_db"], "-", color=colour, label=f"{corner}, ramp")
            gain_axis.plot(sweep["pin_dbm"], sweep["gain_db"], "--", color=colour, label=f"{corner}, model")
            current_axis.plot(ramp["pin_dbm"], ramp["i_m1_ma"], "-", color=colour, label=f"{corner}, M1, ramp")
    for row, label in (("p1db", "P1dB limit"), ("p1db_stretch", "P1dB stretch")):
        if "min" in spec.rows.get(row, {}):
            gain_axis.axvline(spec.rows[row]["min"], color="r", linestyle="--" if row == "p1db" else ":",
                              linewidth=0.8, label=label)
    gain_axis.set_ylabel("Gain (dB)")
    current_axis.set_ylabel("Current (mA)")
    current_axis.set_xlabel("Available input power at 1.95 GHz (dBm)")
    gain_axis.legend(fontsize=6, ncol=2)
    current_axis.legend(fontsize=6, ncol=2)
    save(figure, path)


def wake_plot(records, path):
    plt = pyplot()
    figure, (gain_axis, logic_axis) = plt.subplots(2, 1, sharex=True, figsize=PLOT_SIZE,
                                                   gridspec_kw={"height_ratios": [2, 1]})
    settled = []
    for corner, record in records.items():
        centres, gains = record["cycles"]
        gain_axis.plot(centres * 1e9, gains, label=corner)
        settled.append(record["figures"]["gain_db"])
        gain_axis.axvline(record["edge"] * 1e9 + record["figures"]["wake_ns"], color="0.5", linestyle=":")
    gain_axis.set_ylim(min(settled) - 20, max(settled) + 3)
    gain_axis.set_ylabel("Gain per RF period (dB)")
    gain_axis.legend(fontsize=7)
    corner, record = next(iter(records.items()))
    waveform = record["waveform"]
    vdd = record["vdd"]
    for offset, (label, column) in enumerate([("rdy", "v(rdy)"), ("pre", PRE_COLUMN), ("en", "v(en)")]):
        logic_axis.plot(waveform.time * 1e9, waveform.column(column) / vdd + 1.4 * offset, color="k")
    logic_axis.set_yticks([0.5, 1.9, 3.3], ["rdy", "pre", "en"])
    logic_axis.set_xlabel(f"Time (ns); logic at {corner}")
    save(figure, path)


def stability_plot(records, path):
    plt = pyplot()
    figure, (k_axis, b1_axis) = plt.subplots(2, 1, sharex=True, figsize=PLOT_SIZE)
    for corner, sweep in records.items():
        k_axis.loglog(sweep["frequency"] / 1e9, sweep["k"], label=corner)
        b1_axis.semilogx(sweep["frequency"] / 1e9, sweep["b1"], label=corner)
    k_axis.axhline(1, color="r", linestyle="--", linewidth=0.8)
    b1_axis.axhline(0, color="r", linestyle="--", linewidth=0.8)
    k_axis.set_ylabel("Rollett K")
    b1_axis.set_ylabel("B1")
    b1_axis.set_xlabel("Frequency (GHz)")
    k_axis.legend(fontsize=7, ncol=5)
    save(figure, path)


def vdd_of(spec, corner):
    return float(spec.corner_settings[corner]["vdd"])


# Sections of the datasheet

def image(path, alt):
    return f"![{alt}]({path.name})"


def letters(runs_used, word="Run"):
    names = sorted({run.letter for run in runs_used})
    return f"{word} {names[0]}" if len(names) == 1 else f"{word}s {', '.join(names[:-1])} and {names[-1]}"


def caption(runs_used, words, what):
    return f"{what} {letters(runs_used)}, {' and '.join(sorted(set(words)))}."


def need_tt(found, what):
    if "tt" not in found:
        raise DatasheetError(f"no run given has {what} at tt")


def compression_section(spec, runs, worst, model, path):
    # A run with the supply current wins, so that one file gives gain, M1 and supply current alike
    steps = {}
    for corner in spec.corners:
        found = locate(runs, "compress", corner, "compress.txt", [SUPPLY_COLUMN]) or \
            locate(runs, "compress", corner, "compress.txt")
        if found:
            steps[corner] = compress_steps(found)
    need_tt({c for c in steps if steps[c]["supply"] is not None}, f"the compress bench's {SUPPLY_COLUMN} column")
    least = worst.get("p1db", "tt")
    if least not in steps:
        raise DatasheetError(f"no compress bench run at {least}, the corner of the least P1dB")
    shown = ["tt"] + [least] * (least != "tt")
    compression_plot(spec, shown, steps, model, path)

    where = (f"at tt and at {least}, the corner of the least P1dB" if least != "tt" else
             "at tt, which is also the corner of the least P1dB")
    sources = ", ".join(f"{c} from run {steps[c]['run'].letter} ({steps[c]['netlist']})" for c in shown)
    text = (f"Gain and current against input power {where}. Dots are the compress bench's six 40 ns steps, "
            "with M1's average current below and the IP's supply current as open squares where the run "
            f"recorded it. The steps at {sources}.")
    if model is None:
        text += f" Run {runs[0].letter} has no model bench, so the transistor ramp and the model's own curve are not drawn."
    else:
        text += (" Solid lines are the model bench's slow ramp on the transistors, and dashed lines the model's "
                 f"output in 0.25 dB steps (run {runs[0].letter}, model).")
    return image(path, "Gain and current against input power") + "\n\n" + text, supply_table(spec, steps)


def frequency_section(spec, run, model, path):
    if model is None:
        path.unlink(missing_ok=True)
        return (f"The frequency sweep comes from the model bench's AC run, which run {run.letter} does not have, "
                "so it is not drawn.")
    frequency_plot(spec, model, path)
    words = " and ".join(sorted({model[c]["netlist"][0] for c in spec.corners}))
    return (image(path, "Gain, noise figure and S11 against frequency") + "\n\n" +
            "Gain, noise figure and S11 from 0.5 to 4 GHz at every corner, from the transistor AC sweep of the "
            f"model bench (run {run.letter}, {words}). Dashed lines are the limits at 2.14 GHz.")


def wake_section(spec, runs, path):
    records = {}
    for corner in spec.corners:
        found = locate(runs, "wake", corner, "wake.txt", [PRE_COLUMN])
        if not found:
            continue
        run, wave = found
        try:
            waveform = read(str(wave))
            cycles = wake.cycle_gains(waveform.time, waveform.column("v(emf)"), waveform.column("v(out)"))
        except MeasureError as error:
            raise DatasheetError(str(error)) from None
        edge = wake.rising_edge(waveform.time, waveform.column("v(en)"))
        if edge is None:
            raise DatasheetError(f"{wave}: en never rises")
        records[corner] = {"run": run, "waveform": waveform, "cycles": cycles, "edge": edge,
                           "vdd": vdd_of(spec, corner), "netlist": netlist_word([wave.parent]),
                           "figures": read_figures(wave.parent / "post.log", ["wake_ns", "gain_db"])}
    need_tt(records, f"the wake bench's wake.txt with {PRE_COLUMN}")
    wake_plot(records, path)
    first = next(iter(records.values()))
    return (image(path, "Wake-up transient") + "\n\n" +
            caption([r["run"] for r in records.values()], [r["netlist"][0] for r in records.values()],
                    f"Gain over each 2.14 GHz period after `en` rises at {', '.join(records)}, with `en`, `pre` and "
                    "`rdy` below. The dotted line is the wake time that the bench printed. "
                    f"The bench simulates {first['netlist'][1]}."))


def stability_section(spec, runs, path):
    records, used, words = {}, [], []
    for corner in spec.corners:
        if found := locate(runs, "stability", corner, "stability.txt"):
            records[corner] = read_frequency_file(found[1], ["k", "b1"])
            used.append(found[0])
            words.append(netlist_word([found[1].parent])[0])
    need_tt(records, "the stability bench's stability.txt")
    stability_plot(records, path)
    return (image(path, "Rollett K and B1 against frequency") + "\n\n" +
            caption(used, words, f"K and B1 from 0.1 to 10 GHz at {', '.join(records)}, port 2 at rf_out with "
                                 "the mixer removed."))


def runs_table(runs):
    main = runs[0]
    lines = ["| Run | Command | Kind |", "|---|---|---|",
             f"| {main.letter} | {main.command} | whole sign-off, verdict SIGNOFF {main.report.get('verdict', '?')} "
             f"(signoff {main.report.get('version', '?')}) |"]
    lines += [f"| {run.letter} | {run.command} | benches outside the sign-off |" for run in runs[1:]]
    return "\n".join(lines)


def make(args):
    spec = Spec(load_config(ROOT / args.config))
    report = Path(args.run) / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: missing, so {args.run} is no whole sign-off run")
    runs = [Run(args.run, "A", args.name, json.loads(report.read_text()))]
    for index, folder in enumerate(args.also):
        runs.append(Run(folder, chr(ord("B") + index), f"`{sim_command(folder, args.config, spec)}`"))
    main_run = runs[0]
    out = Path(args.out)
    plots = out.parent

    values = read_values(main_run)
    figure_lines, details, worst = figure_rows(spec, runs, values, read_status_table(main_run))
    notes = [f"The rows marked schematic simulate {detail}. signoff calls a row schematic "
             "whenever any cell of its bench has no extracted layout." for detail in details]
    model = model_data(spec, main_run, args.allow_missing_model)
    compression, supply = compression_section(spec, runs, worst, model, plots / "datasheet_compression.png")

    fields = {
        "runs": runs_table(runs),
        "conditions": conditions_table(spec),
        "figures": "\n".join(figure_lines),
        "figure_notes": "\n\n".join(notes),
        "unmeasured": unmeasured_rows(spec, values, main_run),
        "frequency": frequency_section(spec, main_run, model, plots / "datasheet_frequency.png"),
        "compression": compression,
        "supply": supply,
        "wake": wake_section(spec, runs, plots / "datasheet_wake.png"),
        "stability": stability_section(spec, runs, plots / "datasheet_stability.png"),
        "area": core_area(args.gds, args.klayout_python, main_run),
        "power_down": power_down(spec, runs),
        "model": model_section(spec, main_run, model),
    }
    template = string.Template(Path(args.template).read_text())
    try:
        text = template.substitute(fields)
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"{args.template}: bad placeholder {error}") from None
    out.write_text(re.sub(r"\n{3,}", "\n\n", text))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/selkie_lna", help="folder of a whole signoff run")
    parser.add_argument("--name", default="`signoff run signoff/selkie_lna.toml`", help="the run's name in the datasheet")
    parser.add_argument("--also", action="append", default=[],
                        help="folder of a signoff sim run for what the main run lacks (repeatable)")
    parser.add_argument("--config", default="signoff/selkie_lna.toml")
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "lna_core.gds"))
    parser.add_argument("--klayout-python", default=os.environ.get("PYTHON_EXE"))
    parser.add_argument("--template", default=str(TEMPLATE))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--allow-missing-model", action="store_true",
                        help="write the datasheet when the run has no model bench, and say so in it")
    args = parser.parse_args(argv)
    try:
        out = make(args)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
