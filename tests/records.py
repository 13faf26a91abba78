"""Pieces of the synthetic waveform records that the extraction tests write."""

import numpy as np


def emf_peak(dbm):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(dbm) / 10))


def jittered_time(stop, step, seed):
    """Time points near a fixed step, moved by up to 0.4 of it, as a variable-step simulator writes them."""
    generator = np.random.default_rng(seed)
    count = int(round(stop / step))
    time = np.arange(count + 1) * step
    time[1:-1] += generator.uniform(-0.4, 0.4, count - 1) * step
    return time


def write_columns(path, names, columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.9e", header=" ".join(names), comments="")
