"""Gain of the wanted tone under a blocker, from a fit of every tone that the record holds."""

import math
import os
import sys

import numpy as np

from measure import MeasureError, main
from measure.waveform import read, window

WANTED = 2.14e9
BLOCKER = 1.95e9
WINDOW_START = 300e-9
WINDOW_STOP = 400e-9

# A blocker under this floor counts as none. The bench's lowest is -60 dBm, and a
# record with v(mid) held at zero fits to far less.
BLOCKER_FLOOR_DBM = -150.0


def tones():
    """Wanted, blocker, their harmonics and third-order products, which the window holds whole."""
    frequencies = [WANTED, BLOCKER, 2 * BLOCKER - WANTED, 2 * WANTED - BLOCKER, 2 * WANTED, 2 * BLOCKER,
                   WANTED + BLOCKER, WANTED - BLOCKER, 3 * BLOCKER, 2 * BLOCKER + WANTED]
    return frequencies


def fit(time, value, frequencies):
    """Least-squares DC and complex amplitude of each frequency; returns the amplitudes."""
    centre = 0.5 * (time[0] + time[-1])
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * (time - centre)
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, value, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError(f"the tone fit is singular over {len(time)} samples")
    return [complex(coefficients[1 + 2 * k], -coefficients[2 + 2 * k]) for k in range(len(frequencies))]


def measure(folder):
    waveform = read(os.path.join(folder, "blocker.txt"))
    time = waveform.time
    span = window(time, WINDOW_START, WINDOW_STOP, 2 * WANTED + BLOCKER, minimum_samples=2000)
    wanted_emf = waveform.column("v(emf)")[span] - waveform.column("v(mid)")[span]
    blocker_emf = waveform.column("v(mid)")[span]
    frequencies = tones()
    wanted_in = fit(time[span], wanted_emf, [WANTED])[0]
    blocker_in = fit(time[span], blocker_emf, [BLOCKER])[0]
    out = fit(time[span], waveform.column("v(out)")[span], frequencies)
    if abs(wanted_in) <= 0 or abs(out[0]) <= 0:
        raise MeasureError("no wanted tone in the fit window")
    if abs(blocker_in) <= 0 or 10 * math.log10(abs(blocker_in) ** 2 / 0.4) < BLOCKER_FLOOR_DBM:
        raise MeasureError(f"no blocker at {BLOCKER / 1e9:g} GHz in v(mid) in the fit window")
    return {
        "wanted_gain_db": 20 * math.log10(abs(out[0]) / (abs(wanted_in) / 2)),
        "blocker_in_dbm": 10 * math.log10(abs(blocker_in) ** 2 / 0.4),
    }


if __name__ == "__main__":
    sys.exit(main(measure))
