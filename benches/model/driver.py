"""Model bench: transistor runs at one corner, the model's parameters, and the model against the steps."""

import math
import os
import sys

from measure import MeasureError, main
from measure import compress, model_params
from measure.compress import p1db_from_steps
from measure.bench_run import MODEL_DECKS, MODEL_SOURCES, build_model, corner_name, prepare, run_deck, \
    run_model, transistor_parameters
from measure.wake import settling

# Read-back tolerances between the model's output and its parameter file
GAIN_TOLERANCE_DB = 0.05
PHASE_TOLERANCE_DEG = 0.5
NF_TOLERANCE_DB = 0.1

STEP_LEVELS_DBM = [-40.0, -20.0, -16.0, -12.0, -8.0, -4.0]

# bias_en edge of the model's wake mode, as in benches/model/model_wake.sp
MODEL_WAKE_EDGE = 5e-9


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


def measure(folder, decks=MODEL_DECKS, compress_deck="benches/compress/compress.sp"):
    folder = os.path.abspath(folder)
    prepare(folder)
    corner = corner_name(folder)

    params, transistors = transistor_parameters(folder, corner, decks)
    run_deck(folder, compress_deck)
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
