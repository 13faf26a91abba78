"""Parameters of the real-number model from the transistor runs, and its parameter file."""

import math
import os

import numpy as np

from measure import MeasureError
from measure.compress import available_dbm
from measure.noise import noise_figure_db
from measure.wake import cycle_gains, gain_at, settling
from measure.waveform import average, fit_tone, read, window

CARRIER_195 = 1.95e9
CARRIER_214 = 2.14e9

# Ramp of benches/model/model_ramp.sp
RAMP_START = 60e-9
RAMP_LENGTH = 400e-9
RAMP_SPAN_DB = 36.0
AM_STEP_DB = 0.5
RAMP_WINDOW_PERIODS = 10

# Wake-up run of benches/model/model_wake.sp
# The sequencer's rdy rises READY_CYCLES - PRE_CYCLES = 2 clock periods after pre falls.
WAKE_WINDOW_PERIODS = 5
LOGIC_THRESHOLD = 0.5
RDY_AFTER_PRE = 2 / 26e6


def ac_gains(path):
    """Complex gain from the EMF to the mixer gate at 1.95 and 2.14 GHz."""
    table = read(path, scale="frequency")
    frequency = table.column("frequency")
    gains = []
    for carrier in (CARRIER_195, CARRIER_214):
        row = np.nonzero(np.abs(frequency - carrier) < 1e3)[0]
        if len(row) != 1:
            raise MeasureError(f"{path}: no single row at {carrier / 1e9:g} GHz")
        gains.append(complex(table.column("h_re")[row[0]], table.column("h_im")[row[0]]))
    if min(abs(gain) for gain in gains) <= 0:
        raise MeasureError(f"{path}: zero gain at a carrier")
    return gains[0], gains[1]


def ac_sweep(ac_path, noise_path):
    """Rows of frequency, gain over EMF/2, noise figure and S11 from the sweep runs."""
    ac = read(ac_path, scale="frequency")
    noise = read(noise_path, scale="frequency")
    frequency = ac.column("frequency")
    if len(frequency) != len(noise.column("frequency")) or \
            np.max(np.abs(frequency - noise.column("frequency"))) > 1e3:
        raise MeasureError(f"{ac_path} and {noise_path} have different frequencies")
    magnitude = ac.column("h_mag")
    if (magnitude <= 0).any():
        raise MeasureError(f"{ac_path}: zero gain in the sweep")
    rows = []
    for f, h, s11, sout in zip(frequency, magnitude, ac.column("s11_db"), noise.column("sout")):
        rows.append((float(f), 20 * math.log10(2 * h), noise_figure_db(sout, h), float(s11)))
    return rows


def am_table(path):
    """Rows of available input power, gain, phase and M1 current along the ramp, 0.5 dB apart."""
    waveform = read(path)
    time = waveform.time
    emf = waveform.column("v(emf)")
    out = waveform.output()
    current = waveform.column("i_m1")
    half = 0.5 * RAMP_WINDOW_PERIODS / CARRIER_195

    rows = []
    points = int(round(RAMP_SPAN_DB / AM_STEP_DB)) + 1
    for k in range(points):
        centre = RAMP_START + RAMP_LENGTH * k / (points - 1)
        span = window(time, centre - half, centre + half, CARRIER_195, minimum_samples=64)
        _, emf_phasor = fit_tone(time[span], emf[span], CARRIER_195)
        _, out_phasor = fit_tone(time[span], out[span], CARRIER_195)
        if abs(emf_phasor) <= 0 or abs(out_phasor) <= 0:
            raise MeasureError(f"{path}: no 1.95 GHz tone in the window at {centre * 1e9:.1f} ns")
        ratio = out_phasor / emf_phasor
        rows.append([available_dbm(abs(emf_phasor)), 20 * math.log10(2 * abs(ratio)),
                     math.atan2(ratio.imag, ratio.real), 1e3 * average(time, current, span)])

    # Phase unwrapped and taken from the first point, so that interpolation never crosses a wrap
    rows = np.array(rows)
    rows[:, 2] = np.degrees(np.unwrap(rows[:, 2]) - rows[0, 2])
    if (np.diff(rows[:, 0]) <= 0).any():
        raise MeasureError(f"{path}: input power does not rise along the ramp")
    return [tuple(float(value) for value in row) for row in rows]


def rising_edge(time, value, level):
    crossings = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    if len(crossings) == 0:
        return None
    i = crossings[0]
    return float(time[i] + (level - value[i]) / (value[i + 1] - value[i]) * (time[i + 1] - time[i]))


def falling_edge(time, value, level):
    return rising_edge(time, -value, -level)


def window_gains(time, emf, out, start, stop, length):
    """Complex gain over EMF/2 in consecutive windows centred from start to stop, with their centres."""
    centres = np.arange(start, stop, length)
    gains = np.empty(len(centres), dtype=complex)
    for n, centre in enumerate(centres):
        span = window(time, centre - length / 2, centre + length / 2, CARRIER_214, minimum_samples=16)
        _, emf_phasor = fit_tone(time[span], emf[span], CARRIER_214)
        _, out_phasor = fit_tone(time[span], out[span], CARRIER_214)
        if abs(emf_phasor) <= 0:
            raise MeasureError(f"no 2.14 GHz EMF in the window at {centre * 1e9:.2f} ns")
        gains[n] = 2 * out_phasor / emf_phasor
    return centres, gains


def wake_tables(path, h214):
    """Gain tables during precharge and after it, over the AC gain, and the transistors' wake figures.

    The tables are taken over the AC gain rather than over the end of the record, so that a gain
    still settling when the record ends shows up in the model as an error against H214.
    """
    waveform = read(path)
    time = waveform.time
    emf = waveform.column("v(emf)")
    out = waveform.output()
    supply = max(np.max(waveform.column("v(bias_en)")), np.max(waveform.column("v(pre)")))
    if supply < 1.0:
        raise MeasureError(f"{path}: bias_en and pre never reach a logic high")
    enable = rising_edge(time, waveform.column("v(bias_en)"), LOGIC_THRESHOLD * supply)
    release = falling_edge(time, waveform.column("v(pre)"), LOGIC_THRESHOLD * supply)
    if enable is None or release is None or release <= enable:
        raise MeasureError(f"{path}: no bias_en rise followed by a pre fall")

    length = WAKE_WINDOW_PERIODS / CARRIER_214
    stop = time[-1] - length / 2
    ready = release + RDY_AFTER_PRE
    if ready + length > stop:
        raise MeasureError(f"{path}: record ends {1e9 * (time[-1] - release):.1f} ns after pre falls, "
                           f"before the time of rdy")

    _, precharge = window_gains(time, emf, out, enable, release, length)
    _, settle = window_gains(time, emf, out, release, stop, length)

    # Wake figures by the wake bench's rule, on the gain of each RF period
    centres, gains_db = cycle_gains(time, emf, out)
    settled = settling(centres, gains_db, enable)
    return {
        "step_ns": 1e9 * length,
        "precharge": [complex(value) for value in precharge / (2 * h214)],
        "settle": [complex(value) for value in settle / (2 * h214)],
        "wake_ns": 1e9 * settled["wake_s"],
        "settled_db": settled["settled_db"],
        "drift_db": settled["drift_db"],
        "rdy_gain_error_db": gain_at(centres, gains_db, ready) - settled["settled_db"],
    }


def _check_finite(name, values):
    for value in values:
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not finite ({value})")


def write_params(path, corner, h195, h214, nf_db, am, step_ns, precharge, settle):
    """Parameter file in the order that the model reads, ending in 'end'."""
    if not corner or any(character.isspace() for character in corner):
        raise MeasureError(f"corner name {corner!r} is empty or has a space")
    _check_finite("h195", [h195.real, h195.imag])
    _check_finite("h214", [h214.real, h214.imag])
    _check_finite("nf_db", [nf_db])
    _check_finite("am", [value for row in am for value in row[:3]])
    _check_finite("wake_step_ns", [step_ns])
    _check_finite("wake tables", [part for value in list(precharge) + list(settle) for part in (value.real, value.imag)])
    if len(am) < 2 or len(precharge) < 2 or len(settle) < 2:
        raise MeasureError("every parameter table needs at least two points")
    if any(b[0] <= a[0] for a, b in zip(am, am[1:])):
        raise MeasureError("am input power does not rise")

    lines = [f"corner {corner}",
             f"h195 {h195.real:.9g} {h195.imag:.9g}",
             f"h214 {h214.real:.9g} {h214.imag:.9g}",
             f"nf_db {nf_db:.6f}",
             f"am_points {len(am)}"]
    lines += [f"am {row[0]:.6f} {row[1]:.6f} {row[2]:.6f}" for row in am]
    lines.append(f"wake_step_ns {step_ns:.6f}")
    lines.append(f"pre_points {len(precharge)}")
    lines += [f"pre {value.real:.6f} {value.imag:.6f}" for value in precharge]
    lines.append(f"settle_points {len(settle)}")
    lines += [f"settle {value.real:.6f} {value.imag:.6f}" for value in settle]
    lines.append("end")
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def write_csv(path, header, rows):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row) + "\n")


def read_csv(path, header):
    """Numeric rows of a CSV file that the model bench wrote, checked against its header."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, "r", encoding="ascii", errors="replace") as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].split(",") != list(header):
        raise MeasureError(f"{path}: header is not {','.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields for {len(header)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in row: {line}") from None
    if not rows:
        raise MeasureError(f"{path}: no rows")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise MeasureError(f"{path}: a value is not finite")
    return data
