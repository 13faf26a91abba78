"""Reading a sign-off run for the datasheet: the configuration, signoff's tables and the benches' files."""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, compress  # noqa: E402
from measure.waveform import average, read, window  # noqa: E402

MODEL_FILES = {
    "ac_sweep.csv": ["freq_hz", "gain_db", "nf_db", "s11_db"],
    "ramp.csv": ["pin_dbm", "gain_db", "phase_deg", "i_m1_ma"],
    "model_sweep.csv": ["pin_dbm", "gain_db", "phase_deg"],
}
MODEL_FIGURES = ["p1db_error_db", "model_p1db_dbm", "steps_p1db_dbm", "model_steps_p1db_dbm", "model_gain_db",
                 "gain_db", "model_nf_db", "nf_db", "model_wake_ns", "wake_ns"]
SUPPLY_COLUMN = "vdd#branch"
PRE_COLUMN = "v(xdut.pre)"


class DatasheetError(Exception):
    pass


# Numbers and the worst-corner pick

def number(value, what):
    """A finite float from a number or its text, or a DatasheetError naming what it was."""
    try:
        if isinstance(value, bool) or not isinstance(value, (int, float, str)):
            raise ValueError
        result = float(value)
    except ValueError:
        raise DatasheetError(f"{what} is not a number: {value!r}") from None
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
        if path.is_file():
            with open(path, encoding="ascii", errors="replace") as handle:
                header = handle.readline().lower().split()
            if all(column.lower() in header for column in columns):
                return run, path
    return None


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
    time = waveform.time
    current = -waveform.column(SUPPLY_COLUMN)
    steps = {"pin": [], "gain": [], "m1": [], "supply": []}
    for k in range(1, compress.STEP_COUNT + 1):
        steps["pin"].append(figures[f"step{k}_pin_dbm"])
        steps["gain"].append(figures[f"step{k}_gain_db"])
        steps["m1"].append(figures[f"step{k}_m1_ma"])
        stop = k * compress.STEP_LENGTH
        span = window(time, stop - compress.WINDOW_LENGTH, stop, compress.FREQUENCY, minimum_samples=64)
        steps["supply"].append(1e3 * average(time, current, span))
    steps["run"], steps["netlist"] = run, netlist_word([folder])[0]
    return steps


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


