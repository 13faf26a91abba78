"""Input P1dB and gain expansion from the six-step compression transient."""

import math
import os
import re
import sys

import numpy as np

from measure import MeasureError, main
from measure.waveform import average, fit_tone, read, window

FREQUENCY = 1.95e9
STEP_LENGTH = 40e-9
STEP_COUNT = 6
WINDOW_LENGTH = 20e-9
SOURCE_OHMS = 50.0


def available_dbm(emf_peak):
    return 10 * math.log10(emf_peak ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def voltage_gain_db(out_peak, emf_peak):
    return 20 * math.log10(out_peak / (emf_peak / 2))


def p1db_from_steps(pin_dbm, gain_db):
    """Input power where the gain first falls 1 dB below the first step's.

    Weak compression grows with the square of the amplitude, so the compression in dB is
    taken against input power in mW. A parabola through the two steps around the crossing
    and the next one (the one before at the last step) reads a tanh curve within 0.06 dB
    anywhere between steps 4 dB apart, where a straight line in dBm read 0.37 dB low.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if pin.shape != gain.shape or pin.ndim != 1 or len(pin) < 2:
        raise MeasureError("need matching lists of at least two input powers and gains")
    if not (np.isfinite(pin).all() and np.isfinite(gain).all()):
        raise MeasureError("input power or gain is not finite")
    if (np.diff(pin) <= 0).any():
        raise MeasureError("input power does not rise from step to step")

    compression = gain[0] - gain
    above = np.nonzero(compression >= 1.0)[0]
    if len(above) == 0:
        raise MeasureError(f"gain never falls 1 dB below {gain[0]:.3f} dB up to {pin[-1]:.2f} dBm, "
                           "so there is no P1dB to report (we do not extrapolate)")
    k = above[0]
    power = 10 ** (pin / 10)
    low, high = power[k - 1], power[k]
    if len(pin) == 2:
        return float(10 * np.log10(low + (1.0 - compression[0]) / (compression[1] - compression[0]) * (high - low)))

    # Parabola in mW through three steps; it crosses 1 dB between k-1 and k by continuity
    picked = [k - 1, k, k + 1] if k + 1 < len(pin) else [k - 2, k - 1, k]
    scale = power[picked[-1]]
    coefficients = np.polyfit(power[picked] / scale, compression[picked], 2)
    coefficients[-1] -= 1.0
    roots = np.roots(coefficients) * scale
    span = 1e-9 * (high - low)
    inside = sorted(r.real for r in roots
                    if abs(r.imag) <= span and low - span <= r.real <= high + span)
    if not inside:
        raise MeasureError(f"no 1 dB crossing between {pin[k - 1]:.2f} and {pin[k]:.2f} dBm in the fit")
    return float(10 * np.log10(min(max(inside[0], low), high)))


def expansion_from_steps(pin_dbm, gain_db, p1db_dbm):
    pin = np.asarray(pin_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    rise = gain[pin < p1db_dbm] - gain[0]
    return float(max(0.0, rise.max(initial=0.0)))


def current_name(column):
    inner = column[2:-1] if column.endswith(")") else column[2:]
    return re.sub(r"[^a-z0-9]", "", inner.lower())


def measure(folder):
    waveform = read(os.path.join(folder, "compress.txt"))
    time = waveform.time
    emf = waveform.column("v(emf)")
    out = waveform.output()
    currents = {}
    for column in waveform.names:
        if column.lower().startswith(("i(", "i_")):
            name = current_name(column)
            if not name or name in currents:
                raise MeasureError(f"current column {column} gives an empty or repeated figure name")
            currents[name] = waveform.column(column)

    pin = []
    gain = []
    step_figures = {}
    for k in range(1, STEP_COUNT + 1):
        stop = k * STEP_LENGTH
        span = window(time, stop - WINDOW_LENGTH, stop, FREQUENCY, minimum_samples=64)
        _, emf_phasor = fit_tone(time[span], emf[span], FREQUENCY)
        _, out_phasor = fit_tone(time[span], out[span], FREQUENCY)
        if abs(emf_phasor) <= 0:
            raise MeasureError(f"step {k} has no 1.95 GHz EMF")
        if abs(out_phasor) <= 0:
            raise MeasureError(f"step {k} has no 1.95 GHz output")
        pin.append(available_dbm(abs(emf_phasor)))
        gain.append(voltage_gain_db(abs(out_phasor), abs(emf_phasor)))
        step_figures[f"step{k}_pin_dbm"] = pin[-1]
        step_figures[f"step{k}_gain_db"] = gain[-1]
        for name, current in currents.items():
            step_figures[f"step{k}_{name}_ma"] = 1e3 * average(time, current, span)

    p1db = p1db_from_steps(pin, gain)
    figures = {"p1db_dbm": p1db, "expansion_db": expansion_from_steps(pin, gain, p1db)}
    figures.update(step_figures)
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
