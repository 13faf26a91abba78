import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "report"))

import model_sweeps  # noqa: E402
from measure import MeasureError  # noqa: E402

# Tones on a 1 MHz grid, so 1 us holds whole periods of every product
SAMPLES = 16384
LOWER_BIN, UPPER_BIN = 1931, 1950
PRODUCT_BIN = 2 * UPPER_BIN - LOWER_BIN


def emf_peak(dbm):
    return math.sqrt(0.4 * 10 ** (dbm / 10))


def two_tone_rows(linear, cubic, levels):
    """Fundamental and product gains of y = a1 x + a3 x^3 driven at the port by two equal tones."""
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    rows = []
    for dbm in levels:
        amplitude = emf_peak(dbm) / 2
        port = amplitude * (np.cos(UPPER_BIN * phase) + np.cos(LOWER_BIN * phase + 0.7))
        spectrum = np.fft.rfft(linear * port + cubic * port ** 3) * 2 / SAMPLES
        rows.append((dbm, 20 * math.log10(abs(spectrum[UPPER_BIN]) / amplitude),
                     20 * math.log10(abs(spectrum[PRODUCT_BIN]) / amplitude)))
    return rows


def closed_form_iip3_dbm(linear, cubic):
    """Port amplitude where a1 A equals 3/4 |a3| A^3, as available power from the 50 ohm source."""
    amplitude_squared = 4 / 3 * abs(linear / cubic)
    return 10 * math.log10((2 * math.sqrt(amplitude_squared)) ** 2 / 0.4)


LEVELS = [-40.0 + 2 * k for k in range(11)]


@pytest.mark.parametrize("linear, iip3_dbm, sign", [
    (10.0, -5.0, -1),
    (10.0, -5.0, 1),
    (8.0, -12.8, -1),
    (12.0, 0.0, -1),
])
def test_intercept_of_a_known_cubic(linear, iip3_dbm, sign):
    amplitude = emf_peak(iip3_dbm) / 2
    cubic = sign * 4 / 3 * linear / amplitude ** 2
    assert closed_form_iip3_dbm(linear, cubic) == pytest.approx(iip3_dbm, abs=1e-9)

    iip3, slope = model_sweeps.intercept(two_tone_rows(linear, cubic, LEVELS))
    assert iip3 == pytest.approx(iip3_dbm, abs=0.01)
    assert slope == pytest.approx(3.0, abs=0.01)


def test_points_outside_the_fit_range_are_left_out():
    # At -20 dBm a tone the fundamental of this cubic is compressed by about 1.3 dB,
    # which would pull the intercept down if those points were used.
    linear = 10.0
    cubic = -4 / 3 * linear / (emf_peak(-12.0) / 2) ** 2
    rows = two_tone_rows(linear, cubic, LEVELS)
    assert rows[-1][1] < 20 - 1.0
    iip3, slope = model_sweeps.intercept(rows)
    assert iip3 == pytest.approx(-12.0, abs=0.1)
    assert slope == pytest.approx(3.0, abs=0.02)


def test_fewer_than_two_points_fail():
    rows = two_tone_rows(10.0, -1e3, [-40.0, -28.0, -26.0])
    with pytest.raises(MeasureError, match="fewer than two"):
        model_sweeps.intercept(rows)


# Ripple of the AM-AM table

def write_params(path, rows):
    lines = ["corner tt", "h195 3.78627677 -2.76623306", "h214 2.53261748 -4.57422945", "nf_db 2.806524",
             f"am_points {len(rows)}"]
    lines += [f"am {pin:.6f} {gain:.6f} {phase:.6f}" for pin, gain, phase in rows]
    path.write_text("\n".join(lines) + "\n")


def rippled_table(ripple):
    # The +, -, -, + pattern has no part along a constant or a slope, so a line
    # fitted under it leaves exactly the ripple.
    pattern = [1, -1, -1, 1] * 5
    rows = [(-40 + 0.5 * k, 19.4 + 0.002 * k + ripple * pattern[k], 0.01 * k) for k in range(20)]
    rows += [(-30 + 0.5 * k, 19.4 - 0.05 * k ** 2, -0.2 * k) for k in range(1, 40)]
    return rows


@pytest.mark.parametrize("ripple", [0.0, 0.004, 0.015, 0.2])
def test_ripple_of_a_known_table(tmp_path, ripple):
    write_params(tmp_path / "params.txt", rippled_table(ripple))
    assert model_sweeps.am_ripple(tmp_path / "params.txt") == pytest.approx(ripple, abs=2e-6)


def test_garbled_table_fails(tmp_path):
    write_params(tmp_path / "params.txt", rippled_table(0.01))
    lines = (tmp_path / "params.txt").read_text().splitlines()
    lines[8] = lines[8].replace("19.", "l9.")
    (tmp_path / "params.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number in an am row"):
        model_sweeps.am_ripple(tmp_path / "params.txt")


def test_table_without_flat_part_fails(tmp_path):
    write_params(tmp_path / "params.txt", rippled_table(0.01)[18:])
    with pytest.raises(MeasureError, match="fewer than three am rows"):
        model_sweeps.am_ripple(tmp_path / "params.txt")
