"""Model bench: transistor runs at one corner, the model's parameters, and the model against the steps."""

import math
import os
import re
import shutil
import subprocess
import sys

from measure import MeasureError, main
from measure import compress, model_params
from measure.compress import p1db_from_steps
from measure.wake import settling

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]
NGSPICE_MINUTES = 10
MODEL_SOURCES = ["model/selkie_lna.sv", "tb/model_tb.sv"]

# Read-back tolerances between the model's output and its parameter file
GAIN_TOLERANCE_DB = 0.05
PHASE_TOLERANCE_DEG = 0.5
NF_TOLERANCE_DB = 0.1

STEP_LEVELS_DBM = [-40.0, -20.0, -16.0, -12.0, -8.0, -4.0]

# bias_en edge of the model's wake mode, as in benches/model_wake.sp
MODEL_WAKE_EDGE = 5e-9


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
    """lna_rf without its schematic core, since the run's netlist brings the core."""
    with open(os.path.join(ROOT, "spice", "lna_rf.spice"), encoding="ascii") as handle:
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
        raise MeasureError("spice/lna_rf.spice does not include lna_core.spice exactly once")
    with open(os.path.join(folder, "rf.spice"), "w", encoding="ascii") as handle:
        handle.write("\n".join(kept) + "\n")


def localize(deck, folder):
    """Copy a bench deck into the run folder with the corner's header, the run's netlist and rf.spice."""
    with open(os.path.join(ROOT, "benches", deck), encoding="ascii") as handle:
        lines = handle.read().splitlines()
    out = [lines[0], ".include header.spice", ".include cells.spice"]
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            if words[1] == "../spice/lna_rf.spice":
                line = ".include rf.spice"
            else:
                line = f".include {os.path.join(ROOT, 'benches', words[1])}"
        elif words[:1] == [".param"]:
            # The corner's header sets vdd
            line = " ".join(word for word in words if not word.lower().startswith("vdd="))
        out.append(line)
    with open(os.path.join(folder, deck), "w", encoding="ascii") as handle:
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
    localize(deck, folder)
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(log, "w", encoding="ascii") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=60 * NGSPICE_MINUTES)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{deck} ran longer than {NGSPICE_MINUTES} minutes") from None
    with open(log, encoding="ascii", errors="replace") as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise MeasureError(f"{deck} failed ({detail}), see {log}")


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


def transistor_parameters(folder, corner):
    """AC, noise, ramp and wake-up runs on the transistors, the parameter file and the data files."""
    for deck in ("model_ac.sp", "model_ramp.sp", "model_wake.sp"):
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


def read_back(gain_csv, sweep_csv, transistors):
    """Model gain, NF and 1.95 GHz gain checked against the file it read, with the transistors' 2.14 GHz gain."""
    gain_row = model_params.read_csv(gain_csv, ["gain_db", "nf_db"])[0]
    sweep = model_params.read_csv(sweep_csv, ["pin_dbm", "gain_db", "phase_deg"])
    expected_214 = 20 * math.log10(2 * abs(transistors["h214"]))
    expected_195 = 20 * math.log10(2 * abs(transistors["h195"]))
    phase_195 = math.degrees(math.atan2(transistors["h195"].imag, transistors["h195"].real))
    checks = [
        ("gain at 2.14 GHz", gain_row[0], expected_214, GAIN_TOLERANCE_DB),
        ("gain at 1.95 GHz", sweep[0, 1], expected_195, GAIN_TOLERANCE_DB),
        ("noise figure", gain_row[1], transistors["nf_db"], NF_TOLERANCE_DB),
    ]
    for name, got, want, tolerance in checks:
        if not abs(got - want) <= tolerance:
            raise MeasureError(f"model {name} reads {got:.3f} against {want:.3f} in its parameter file")
    phase_error = (sweep[0, 2] - phase_195 + 180) % 360 - 180
    if not abs(phase_error) <= PHASE_TOLERANCE_DEG:
        raise MeasureError(f"model phase at 1.95 GHz is {phase_error:.2f} degrees off its parameter file")
    return gain_row[0], gain_row[1], sweep, expected_214


def measure(folder):
    folder = os.path.abspath(folder)
    prepare(folder)
    corner = corner_name(folder)

    params, transistors = transistor_parameters(folder, corner)
    run_deck(folder, "compress.sp")
    steps = compress.measure(folder)

    binary = build_model(folder, MODEL_SOURCES, "model_tb")
    gain_csv = run_model(binary, folder, params, "gain")
    sweep_csv = run_model(binary, folder, params, "sweep", ["+from=-40", "+to=-4", "+step=0.25"])
    wake_csv = run_model(binary, folder, params, "wake")
    model_gain, model_nf, sweep, gain_db = read_back(gain_csv, sweep_csv, transistors)

    # Model P1dB from its own 0.25 dB sweep, and at the six step levels for comparison
    model_p1db = p1db_from_steps(sweep[:, 0], sweep[:, 1])
    at_steps = [row for row in sweep if any(abs(row[0] - level) < 1e-6 for level in STEP_LEVELS_DBM)]
    if len(at_steps) != len(STEP_LEVELS_DBM):
        raise MeasureError("the model sweep misses a step level")
    model_steps_p1db = p1db_from_steps([row[0] for row in at_steps], [row[1] for row in at_steps])
    am = transistors["am"]
    ramp_p1db = p1db_from_steps([row[0] for row in am], [row[1] for row in am])

    model_wake = model_params.read_csv(wake_csv, ["time_ns", "gain_db"])
    model_settled = settling(model_wake[:, 0] * 1e-9, model_wake[:, 1], MODEL_WAKE_EDGE)

    return {
        "p1db_error_db": model_p1db - steps["p1db_dbm"],
        "model_p1db_dbm": model_p1db,
        "steps_p1db_dbm": steps["p1db_dbm"],
        "model_steps_p1db_dbm": model_steps_p1db,
        "ramp_p1db_dbm": ramp_p1db,
        "model_gain_db": model_gain,
        "gain_db": gain_db,
        "model_nf_db": model_nf,
        "nf_db": transistors["nf_db"],
        "model_wake_ns": 1e9 * model_settled["wake_s"],
        "wake_ns": transistors["wake"]["wake_ns"],
        "wake_drift_db": transistors["wake"]["drift_db"],
        "rdy_gain_error_db": transistors["wake"]["rdy_gain_error_db"],
    }


if __name__ == "__main__":
    sys.exit(main(measure))
