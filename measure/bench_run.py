"""Runs shared by the command benches: the run folder, localized decks, the transistor runs behind the model's
parameters, and the model's Verilator build and runs."""

import os
import re
import shutil
import subprocess

from measure import MeasureError
from measure import model_params

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]
NGSPICE_MINUTES = 10
RF_CELLS = {os.path.join(ROOT, "spice", "lna_rf.spice"): "rf.spice",
            os.path.join(ROOT, "spice", "lna_rf_bal.spice"): "rf_bal.spice"}
MODEL_SOURCES = ["model/selkie_lna.sv", "benches/model/model_tb.sv"]
MODEL_DECKS = ["benches/model/model_ac.sp", "benches/model/model_ramp.sp", "benches/model/model_wake.sp"]


def corner_name(folder):
    """SIGNOFF_CORNER, or the corner named on the header's first line, since a no-corner bench has no SIGNOFF_CORNER."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner:
        return corner
    with open(os.path.join(folder, "header.spice"), encoding="ascii") as handle:
        words = handle.readline().split()
    if len(words) != 2 or words[0] != "*":
        raise MeasureError("the run's header does not name its corner on its first line")
    return words[1]


def write_rf(folder):
    """lna_rf and lna_rf_bal without their schematic core, since the run's netlist brings the core."""
    for cell, local in RF_CELLS.items():
        with open(cell, encoding="ascii") as handle:
            lines = handle.read().splitlines()
        kept = []
        for line in lines:
            words = line.split()
            if words[:1] == [".include"] and words[1:] == ["lna_core.spice"]:
                continue
            if words[:1] == [".include"]:
                line = f".include {os.path.join(ROOT, 'spice', words[1])}"
            kept.append(line)
        if len(kept) != len(lines) - 1:
            raise MeasureError(f"{os.path.relpath(cell, ROOT)} does not include lna_core.spice exactly once")
        with open(os.path.join(folder, local), "w", encoding="ascii") as handle:
            handle.write("\n".join(kept) + "\n")


def localize(deck, folder):
    """Copy a bench deck into the run folder with the corner's header, the run's netlist and the RF cells.

    deck is the deck's path from the project's root, and its includes are taken from the deck's own folder."""
    source = os.path.join(ROOT, deck)
    with open(source, encoding="ascii") as handle:
        lines = handle.read().splitlines()
    out = [lines[0], ".include header.spice", ".include cells.spice"]
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            path = os.path.normpath(os.path.join(os.path.dirname(source), words[1]))
            line = f".include {RF_CELLS.get(path, path)}"
        elif words[:1] == [".param"]:
            # The corner's header sets vdd
            line = " ".join(word for word in words if not word.lower().startswith("vdd="))
        out.append(line)
    with open(os.path.join(folder, os.path.basename(deck)), "w", encoding="ascii") as handle:
        handle.write("\n".join(out) + "\n")


def prepare(folder):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path or not os.path.isfile(path):
            raise MeasureError(f"{name} is not set or names no file")
    for name, path in (("header.spice", os.environ["SIGNOFF_HEADER"]), ("cells.spice", os.environ["SIGNOFF_NETLIST"])):
        target = os.path.join(folder, name)
        if os.path.abspath(path) != os.path.abspath(target):
            shutil.copyfile(path, target)
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="ascii") as handle:
        handle.write("\n".join(SPICE_INIT) + "\n")
    write_rf(folder)


def run_deck(folder, deck):
    """Run a bench deck, given by its path from the project's root, in the run folder."""
    localize(deck, folder)
    name = os.path.basename(deck)
    log = os.path.join(folder, name.replace(".sp", ".log"))
    with open(log, "w", encoding="ascii") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=60 * NGSPICE_MINUTES)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{name} ran longer than {NGSPICE_MINUTES} minutes") from None
    with open(log, encoding="ascii", errors="replace") as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise MeasureError(f"{name} failed ({detail}), see {log}")


def build_model(folder, sources, top):
    """Verilator binary of the model and its bench in the run folder, one build job."""
    folder = os.path.abspath(folder)
    objects = os.path.join(folder, "obj_" + top)
    command = ["verilator", "--binary", "--timing", "--timescale", "1ns/1fs", "-Wall", "-Wno-fatal", "-O2", "--build-jobs", "1",
               "-Mdir", objects,
               "--top-module", top] + [os.path.join(ROOT, source) for source in sources]
    log = os.path.join(folder, f"verilator_{top}.log")
    with open(log, "w", encoding="ascii") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, TMPDIR="/tmp"))
    binary = os.path.join(objects, "V" + top)
    if result.returncode != 0 or not os.path.isfile(binary):
        raise MeasureError(f"Verilator build of {top} failed, see {log}")
    return binary


def run_model(binary, folder, params, mode, extra=()):
    params = os.path.abspath(params)
    folder = os.path.abspath(folder)
    out = os.path.join(folder, f"model_{mode}.csv")
    log = os.path.join(folder, f"model_{mode}.log")
    with open(log, "w", encoding="ascii") as handle:
        result = subprocess.run([binary, f"+params={params}", f"+mode={mode}", f"+out={out}", *extra],
                                cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=600)
    if result.returncode != 0:
        with open(log, encoding="ascii", errors="replace") as handle:
            lines = [line for line in handle.read().splitlines() if "Fatal" in line or "Error" in line]
        raise MeasureError(f"model run {mode} failed: {lines[0].strip() if lines else 'exit ' + str(result.returncode)}")
    return out


def transistor_parameters(folder, corner, decks=MODEL_DECKS):
    """AC, noise, ramp and wake-up runs on the transistors, the parameter file and the data files."""
    for deck in decks:
        run_deck(folder, deck)

    h195, h214 = model_params.ac_gains(os.path.join(folder, "model_ac.txt"))
    sweep = model_params.ac_sweep(os.path.join(folder, "model_sweep_ac.txt"),
                                  os.path.join(folder, "model_sweep_noise.txt"))
    nf_db = min(sweep, key=lambda row: abs(row[0] - model_params.CARRIER_214))
    if abs(nf_db[0] - model_params.CARRIER_214) > 1e3:
        raise MeasureError("the noise sweep has no point at 2.14 GHz")
    am = model_params.am_table(os.path.join(folder, "model_ramp.txt"))
    wake = model_params.wake_tables(os.path.join(folder, "model_wake.txt"), h214)

    params = os.path.join(folder, "params.txt")
    model_params.write_params(params, corner, h195, h214, nf_db[2], am, wake["step_ns"],
                              wake["precharge"], wake["settle"])
    model_params.write_csv(os.path.join(folder, "ac_sweep.csv"), ["freq_hz", "gain_db", "nf_db", "s11_db"], sweep)
    model_params.write_csv(os.path.join(folder, "ramp.csv"), ["pin_dbm", "gain_db", "phase_deg", "i_m1_ma"], am)
    return params, {"h195": h195, "h214": h214, "nf_db": nf_db[2], "am": am, "wake": wake}
