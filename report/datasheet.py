#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from a sign-off run of selkie_lna."""

import argparse
import hashlib
import json
import os
import re
import string
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from datasheet_plots import balance_plot, compression_plot, frequency_plot, stability_plot, wake_plot  # noqa: E402
from measure import MeasureError, wake  # noqa: E402
from measure.waveform import read  # noqa: E402
from signoff_run import (PRE_COLUMN, SUPPLY_COLUMN, DatasheetError, Run, Spec, compress_steps,  # noqa: E402
                         fmt, load_config, locate, model_data, netlist_word, number, read_figures,
                         read_status_table, read_values, sim_command, worst_corner)

TEMPLATE = ROOT / "report" / "datasheet.md.in"

# Command benches print figures that no deck simulates, so each one is named by what it runs
COMMAND_SOURCES = {"model": "model", "logic": "model", "flow": "routed gate layout", "gate_noise": "extracted"}
# The reset row is the Icarus run of the RTL inside the logic bench
ROW_SOURCES = {"logic_reset": "RTL"}
# The flow bench runs once: its slacks are the worse of the slow and fast Liberty, and
# its violations belong to the routed layout
ROW_PLACES = {"flow_setup": "slow and fast Liberty", "flow_hold": "slow and fast Liberty",
              "flow_violations": "routed layout"}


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
    bench = spec.rows[row]["figure"].split(".")[0]
    if "command" in spec.benches.get(bench, {}):
        if bench not in COMMAND_SOURCES:
            raise DatasheetError(f"row {row}: bench {bench} is a command with no entry in COMMAND_SOURCES")
        return COMMAND_SOURCES[bench], None
    if len(netlists) != 1:
        raise DatasheetError(f"row {row}: values.csv gives netlists {sorted(netlists)}")
    netlist = netlists.pop()
    # A row's place is its corner, with the parameters of its at table after a space
    # ("ss_cold en_delay_ns=36.46"), which signoff's run folder joins with underscores.
    # Mismatch samples have a folder each (tt_sample_7).
    folder_names = {re.sub(r"[ =]", "_", place.split(",")[0].strip()) for place in places}
    folders = [run.folder / "spec" / bench / name for name in run.bench_corners(bench)
               if name in folder_names or re.sub(r"_sample_\d+$", "", name) in folder_names]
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
    names = ["idd_pd_ua", "iref_pd_ua", "standby_ua"]
    figures, sources = {}, {}
    for corner in corners:
        found = locate(runs, "supply", corner, "run.log")
        if found is None:
            raise DatasheetError(f"no supply bench run at {corner} in {', '.join(str(run.folder) for run in runs)}")
        run, path = found
        figures[corner] = read_figures(path, names)
        sources[corner] = (run, netlist_word([path.parent])[0])
    standby = worst_corner({c: figures[c]["standby_ua"] for c in corners}, corners, "high", what="standby_ua")
    lines = ["| Corner | vdd current | iref current | Together | Netlist | Run |", "|---|---|---|---|---|---|"]
    for corner in corners:
        run, word = sources[corner]
        values = " | ".join(f"{fmt(figures[corner][name])} uA" for name in names)
        lines.append(f"| {corner} | {values} | {word} | {run.letter} |")
    run, word = sources[standby[0]]
    text = (f"With `en` low and `clk` running at 26 MHz, the IP draws at most {fmt(standby[1])} uA at {fmt(hottest)} C "
            f"from vdd and into the iref pin together ({standby[0]}, run {run.letter}, {word}). "
            "The supply bench simulates the whole circuit with its sequencer and averages from 0.7 to 1 us after `en` falls. "
            "The sequencer's cells carry no wiring capacitance in this run, so the clock's share of these figures is understated.")
    return text + "\n\n" + "\n".join(lines)


def supply_table(spec, steps):
    with_supply = [corner for corner in spec.corners if corner in steps]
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
    steps = {}
    for corner in spec.corners:
        if found := locate(runs, "compress", corner, "compress.txt", [SUPPLY_COLUMN]):
            steps[corner] = compress_steps(found)
    need_tt(steps, f"the compress bench's {SUPPLY_COLUMN} column")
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
                           "vdd": float(spec.corner_settings[corner]["vdd"]), "netlist": netlist_word([wave.parent]),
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
            try:
                records[corner] = read(str(found[1]), scale="frequency")
            except MeasureError as error:
                raise DatasheetError(str(error)) from None
            used.append(found[0])
            words.append(netlist_word([found[1].parent])[0])
    need_tt(records, "the stability bench's stability.txt")
    stability_plot(records, path)
    return (image(path, "Rollett K and B1 against frequency") + "\n\n" +
            caption(used, words, f"K and B1 from 0.1 to 10 GHz at {', '.join(records)}, port 2 at rf_out with "
                                 "the mixer removed."))


def whole_run(folder, letter, name):
    report = Path(folder) / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: missing, so {folder} is no whole sign-off run")
    return Run(folder, letter, name, json.loads(report.read_text()))


def whole_run_row(run, what):
    return (f"| {run.letter} | {run.command} | {what}, verdict SIGNOFF {run.report.get('verdict', '?')} "
            f"(signoff {run.report.get('version', '?')}) |")


def runs_table(runs, balanced=None):
    lines = ["| Run | Command | Kind |", "|---|---|---|", whole_run_row(runs[0], "whole sign-off")]
    lines += [f"| {run.letter} | {run.command} | benches outside the sign-off |" for run in runs[1:]]
    if balanced is not None:
        lines.append(whole_run_row(balanced, "whole sign-off of the balanced output"))
    return "\n".join(lines)


def balanced_section(args, letter, plots):
    """Figures of the balanced output from its own sign-off run, and its balance plot."""
    if args.balanced is None:
        return None, ("This datasheet was written without a sign-off run of the balanced output, "
                      "so it gives none of its figures.")
    spec = Spec(load_config(ROOT / args.balanced_config))
    run = whole_run(args.balanced, letter, args.balanced_name)
    lines, details, _ = figure_rows(spec, [run], read_values(run), read_status_table(run))
    notes = [f"The rows marked schematic simulate {detail}." for detail in details]

    records, words = {}, []
    for corner in spec.corners:
        path = run.path("ac", corner, "balance.txt")
        if not path.is_file():
            raise DatasheetError(f"{path}: missing, so the balance plot has no {corner}")
        try:
            records[corner] = read(str(path), scale="frequency")
            records[corner].column("balance_db")
            records[corner].column("balance_deg")
        except MeasureError as error:
            raise DatasheetError(str(error)) from None
        words.append(netlist_word([path.parent])[0])
    path = plots / "datasheet_balance.png"
    balance_plot(spec, records, path)
    first = records[spec.corners[0]]
    text = ("\n".join(lines) + "\n\n" + " ".join(notes) + "\n\n" + image(path, "Balance against frequency") + "\n\n" +
            caption([run], words, f"out_p over out_n in amplitude and phase from {fmt(first.column('frequency')[0] / 1e9)} "
                                  f"to {fmt(first.column('frequency')[-1] / 1e9)} GHz at every corner, from the ac bench. "
                                  "Dashed lines are the limits of the balance rows, dotted lines the two carriers."))
    return run, text


def make(args):
    spec = Spec(load_config(ROOT / args.config))
    runs = [whole_run(args.run, "A", args.name)]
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

    balanced_run, balanced = balanced_section(args, chr(ord("B") + len(args.also)), plots)

    fields = {
        "runs": runs_table(runs, balanced_run),
        "balanced": balanced,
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
    parser.add_argument("--balanced", help="folder of a whole signoff run of the balanced output")
    parser.add_argument("--balanced-config", default="signoff/selkie_lna_bal.toml")
    parser.add_argument("--balanced-name", default="`signoff run signoff/selkie_lna_bal.toml`")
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
