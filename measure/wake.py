"""Wake-up time and settled gain from the enable transient."""

import os
import sys

import numpy as np

from measure import MeasureError, main
from measure.waveform import fit_tone, read

FREQUENCY = 2.14e9
SETTLED_LENGTH = 100e-9
BAND_DB = 0.5
LOGIC_HIGH_MIN = 0.5
MINIMUM_SAMPLES = 8


def rising_edge(time, value):
    """First rising crossing of half the final value, or None when the signal never rises."""
    final = value[-1]
    if final < LOGIC_HIGH_MIN:
        return None
    level = 0.5 * final
    crossings = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    if len(crossings) == 0:
        return None
    i = crossings[0]
    fraction = (level - value[i]) / (value[i + 1] - value[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def cycle_gains(time, emf, out):
    """Gain in dB over consecutive windows of one RF period, with the centre time of each."""
    period = 1.0 / FREQUENCY
    count = int(np.floor((time[-1] - time[0]) / period * (1 + 1e-12)))
    if count < 1:
        raise MeasureError("record is shorter than one RF period")
    if np.max(np.diff(time)) >= 0.5 * period:
        raise MeasureError(f"time step too coarse for {FREQUENCY / 1e9:g} GHz")
    bounds = time[0] + period * np.arange(count + 1)
    index = np.searchsorted(time, bounds, side="left")

    centres = 0.5 * (bounds[:-1] + bounds[1:])
    gains = np.empty(count)
    for n in range(count):
        span = slice(index[n], index[n + 1])
        if index[n + 1] - index[n] < MINIMUM_SAMPLES:
            raise MeasureError(f"{index[n + 1] - index[n]} samples in the RF period at "
                               f"{centres[n] * 1e9:.3f} ns, need {MINIMUM_SAMPLES}")
        _, emf_phasor = fit_tone(time[span], emf[span], FREQUENCY)
        _, out_phasor = fit_tone(time[span], out[span], FREQUENCY)
        if abs(emf_phasor) <= 0:
            raise MeasureError(f"no 2.14 GHz EMF in the RF period at {centres[n] * 1e9:.3f} ns")
        with np.errstate(divide="ignore"):
            gains[n] = 20 * np.log10(abs(out_phasor) / (abs(emf_phasor) / 2))
    return centres, gains


def settling(centres, gains_db, edge):
    """Settled gain, drift and wake time of a gain record in consecutive windows after an enable edge.

    The settled gain is the mean over the windows in the last 100 ns, and the drift is that less the
    mean over the 100 ns before. The wake time runs from the edge to the centre of the first window
    from which every window stays within 0.5 dB of the settled gain.
    """
    centres = np.asarray(centres, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if centres.ndim != 1 or centres.shape != gains_db.shape or len(centres) < 2:
        raise MeasureError("need matching lists of window times and gains")
    if not np.isfinite(centres).all() or (np.diff(centres) <= 0).any():
        raise MeasureError("window times do not rise")
    if edge is None or not np.isfinite(edge):
        raise MeasureError("no enable edge")

    # Last 100 ns and the 100 ns before
    last_start = centres[-1] - SETTLED_LENGTH
    before_start = centres[-1] - 2 * SETTLED_LENGTH
    if before_start < edge:
        raise MeasureError(f"the last {2e9 * SETTLED_LENGTH:.0f} ns of the record start before the "
                           f"enable edge at {edge * 1e9:.1f} ns")
    last = gains_db[centres > last_start]
    before = gains_db[(centres > before_start) & (centres <= last_start)]
    if len(before) == 0 or not (np.isfinite(last).all() and np.isfinite(before).all()):
        raise MeasureError(f"no output in the last {2e9 * SETTLED_LENGTH:.0f} ns of the record")
    settled = float(np.mean(last))

    # Windows before the edge are the amplifier asleep and take no part in the band test.
    awake = np.nonzero(centres >= edge)[0]
    outside = awake[~(np.abs(gains_db[awake] - settled) <= BAND_DB)]
    index = awake[0] if len(outside) == 0 else outside[-1] + 1
    if index >= len(centres) or centres[index] > last_start:
        raise MeasureError(f"gain is not within {BAND_DB} dB of its settled {settled:.3f} dB "
                           f"by the start of the last {1e9 * SETTLED_LENGTH:.0f} ns, so it never settled")
    return {
        "wake_s": float(centres[index] - edge),
        "settled_db": settled,
        "drift_db": settled - float(np.mean(before)),
    }


def gain_at(centres, gains_db, moment):
    """Gain of the window of one RF period that holds a moment."""
    period = 1.0 / FREQUENCY
    index = int(np.searchsorted(np.asarray(centres) - period / 2, moment, side="right")) - 1
    if index < 0 or moment > centres[-1] + period / 2:
        raise MeasureError(f"no gain window holds {moment * 1e9:.1f} ns")
    return float(gains_db[index])


def measure(folder):
    waveform = read(os.path.join(folder, "wake.txt"))
    time = waveform.time
    centres, gains = cycle_gains(time, waveform.column("v(emf)"), waveform.output())

    edge = rising_edge(time, waveform.column("v(en)"))
    if edge is None:
        raise MeasureError("en never rises through half its final value")
    settled = settling(centres, gains, edge)

    # The modem waits for rdy, so a record without its edge is a failed wake-up
    ready = rising_edge(time, waveform.column("v(rdy)"))
    if ready is None:
        raise MeasureError("rdy never rises through half its final value, so the sequencer never reports the gain settled")
    return {
        "wake_ns": 1e9 * settled["wake_s"],
        "gain_db": settled["settled_db"],
        "drift_db": settled["drift_db"],
        "rdy_ns": 1e9 * (ready - edge),
        "rdy_after_settled_ns": 1e9 * (ready - edge - settled["wake_s"]),
        "rdy_gain_error_db": gain_at(centres, gains, ready) - settled["settled_db"],
    }


if __name__ == "__main__":
    sys.exit(main(measure))
