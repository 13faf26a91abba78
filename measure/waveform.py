"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import os

import numpy as np

from measure import MeasureError


class WaveformError(MeasureError):
    pass


class Waveform:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data
        self._index = {name.lower(): column for column, name in enumerate(names)}

    def __contains__(self, name):
        return name.lower() in self._index

    def column(self, name):
        try:
            return self.data[:, self._index[name.lower()]]
        except KeyError:
            raise WaveformError(f"{self.path}: no column {name} (columns are {' '.join(self.names)})") from None

    @property
    def time(self):
        return self.column("time")

    def output(self):
        """The amplifier's output: v(out), or v(out_p) less v(out_n) from the balanced output."""
        balanced = [name for name in ("v(out_p)", "v(out_n)") if name in self]
        if "v(out)" in self:
            if balanced:
                raise WaveformError(f"{self.path}: both a single-ended and a balanced output")
            return self.column("v(out)")
        if len(balanced) != 2:
            raise WaveformError(f"{self.path}: no v(out), and no v(out_p) with v(out_n)")
        return self.column("v(out_p)") - self.column("v(out_n)")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read(path, scale="time"):
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such waveform file")
    with open(path, "r", encoding="ascii", errors="replace") as handle:
        text = handle.read()
    if not text.strip():
        raise WaveformError(f"{path}: file is empty")

    # wrdata ends every row with a newline, so a missing one means the writer was cut off.
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last row has no line end, the file is truncated")

    lines = text.splitlines()
    names = lines[0].split()
    if not names or any(_is_number(name) for name in names):
        raise WaveformError(f"{path}: first line is not a header of vector names")
    if len(set(name.lower() for name in names)) != len(names):
        raise WaveformError(f"{path}: repeated column names in header")
    if names[0].lower() != scale:
        raise WaveformError(f"{path}: first column is {names[0]}, expected {scale}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise WaveformError(f"{path}:{number}: blank row")
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} numbers for {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in row: {line.strip()}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two rows of data")

    data = np.array(rows, dtype=float)
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise WaveformError(f"{path}:{row + 2}: {names[column]} is not finite")
    steps = np.diff(data[:, 0])
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"{path}:{row + 2}: {scale} does not increase")
    return Waveform(path, names, data)


def fit_tone(time, value, frequency):
    """Least-squares DC, cosine and sine at a known frequency; returns the DC and the complex amplitude."""
    centre = 0.5 * (time[0] + time[-1])
    phase = 2 * np.pi * frequency * (time - centre)
    basis = np.column_stack([np.ones_like(time), np.cos(phase), np.sin(phase)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, value, rcond=None)
    if rank < 3:
        raise MeasureError(f"tone fit at {frequency:g} Hz is singular over {len(time)} samples")
    dc, in_phase, quadrature = coefficients
    return dc, complex(in_phase, -quadrature)


def window(time, start, stop, frequency, minimum_samples=8):
    """Indices of the samples in [start, stop), checked for coverage and density."""
    limit = 0.5 / frequency
    if time[0] > start or time[-1] < stop - limit:
        raise MeasureError(f"record {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns does not cover "
                           f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")

    first, last = np.searchsorted(time, [start, stop], side="left")
    count = last - first
    if count < minimum_samples:
        raise MeasureError(
            f"{count} samples in the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns, need {minimum_samples}")

    # A gap of half a period or more would let the fit alias, so we refuse it.
    edges = np.concatenate([[start], time[first:last], [stop]])
    if np.max(np.diff(edges)) >= limit:
        raise MeasureError(f"time step too coarse for {frequency / 1e9:g} GHz in the window "
                           f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return slice(first, last)


def average(time, value, span):
    """Time-weighted mean over a slice, since the time step is not uniform."""
    t = time[span]
    v = value[span]
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))
