import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure_cli import run_cli  # noqa: E402
from measure import blocker  # noqa: E402

WANTED_EMF = 2e-3
GAIN = 10.0
DELAY = 37e-12


def blocker_emf(dbm):
    return math.sqrt(0.4 * 10 ** (dbm / 10))


def write_record(folder, blocker_dbm, cubic, gain=GAIN, seed=3):
    """Two EMFs in series into a memoryless cubic behind a delay, in the bench's wrdata layout."""
    rng = np.random.default_rng(seed)
    step = 5e-12
    count = int(round(400e-9 / step))
    time = np.arange(count + 1) * step
    time[1:-1] += rng.uniform(-0.4, 0.4, count - 1) * step

    def emfs(t):
        wanted = WANTED_EMF * np.sin(2 * np.pi * blocker.WANTED * t)
        far = blocker_emf(blocker_dbm) * np.sin(2 * np.pi * blocker.BLOCKER * t) if blocker_dbm is not None else 0 * t
        return wanted + far, far

    emf, mid = emfs(time)
    port = emfs(time - DELAY)[0] / 2
    out = 0.72 + gain * port + cubic * port ** 3
    columns = np.column_stack([time, emf, mid, out])
    with open(folder / "blocker.txt", "w") as stream:
        stream.write(" time              v(emf)            v(mid)            v(out)           \n")
        for row in columns:
            stream.write("".join(f" {value:.10e} " for value in row) + "\n")


def expected_gain_db(blocker_dbm, cubic, gain=GAIN):
    """Wanted-tone gain of y = a1 x + a3 x^3 under a blocker, a1 + a3 (3/4 Aw^2 + 3/2 Ab^2)."""
    wanted = WANTED_EMF / 2
    far = blocker_emf(blocker_dbm) / 2
    return 20 * math.log10(abs(gain + cubic * (0.75 * wanted ** 2 + 1.5 * far ** 2)))


# Cubic that takes 30% off the wanted gain under a -13 dBm blocker
CUBIC = -0.2 * GAIN / (blocker_emf(-13.0) / 2) ** 2


@pytest.mark.parametrize("blocker_dbm, cubic", [
    (-60.0, 0.0),
    (-27.0, 0.0),
    (-60.0, CUBIC),
    (-27.0, CUBIC),
    (-13.0, CUBIC),
])
def test_known_wanted_gain(tmp_path, blocker_dbm, cubic):
    write_record(tmp_path, blocker_dbm, cubic)
    code, figures, stderr = run_cli("blocker", tmp_path)
    assert code == 0, stderr
    assert figures["wanted_gain_db"] == pytest.approx(expected_gain_db(blocker_dbm, cubic), abs=0.002)
    assert figures["blocker_in_dbm"] == pytest.approx(blocker_dbm, abs=0.01)


def test_compression_under_the_blocker_is_seen():
    # The -13 dBm case above must read about 3.1 dB under the gain alone, so a
    # reading that ignored the blocker would fail it.
    assert expected_gain_db(-13.0, CUBIC) - 20 * math.log10(GAIN) == pytest.approx(-3.10, abs=0.01)


def test_half_gain_reads_six_decibels_lower(tmp_path):
    write_record(tmp_path, -27.0, 0.0, gain=GAIN / 2)
    code, figures, stderr = run_cli("blocker", tmp_path)
    assert code == 0, stderr
    assert figures["wanted_gain_db"] == pytest.approx(20 * math.log10(GAIN) - 6.02, abs=0.01)


def test_no_blocker_fails(tmp_path):
    write_record(tmp_path, None, 0.0)
    code, figures, stderr = run_cli("blocker", tmp_path)
    assert code == 1
    assert figures == {}
    assert "no blocker at 1.95 GHz" in stderr


def test_no_record_fails(tmp_path):
    code, figures, stderr = run_cli("blocker", tmp_path)
    assert code == 1
    assert figures == {}
    assert "no such waveform file" in stderr
