import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure_cli import run_cli  # noqa: E402
from records import emf_peak, jittered_time, write_columns  # noqa: E402
from measure import compress, waveform  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEPS_DBM = np.array([-40.0, -20.0, -16.0, -12.0, -8.0, -4.0])
THETA = np.linspace(0, 2 * np.pi, 4096, endpoint=False)



def tanh_amplifier(gain, vsat, cubic=0.0, sign=1.0):
    def transfer(emf):
        u = gain * emf / 2 / vsat
        return sign * vsat * np.tanh(u + cubic * u ** 3)
    return transfer


def write_compress(folder, transfer, seed=1):
    time = jittered_time(240e-9, 10e-12, seed)
    step = np.minimum(np.floor(time / 40e-9), 5).astype(int)
    peak = emf_peak(STEPS_DBM)[step]
    omega = 2 * np.pi * compress.FREQUENCY
    emf = peak * np.sin(omega * time + 0.3)
    current = 2e-3 + 1e-3 * (peak / peak.max()) ** 2 + 0.5e-3 * np.sin(2 * omega * time)
    write_columns(folder / "compress.txt", ["time", "v(emf)", "v(out)", "i(vm1)"],
                  [time, emf, transfer(emf), current])
    return 1e3 * (2e-3 + 1e-3 * (emf_peak(STEPS_DBM) / emf_peak(STEPS_DBM).max()) ** 2)


def curve_gain_db(dbm, transfer):
    peak = emf_peak(dbm)
    fundamental = 2 * np.mean(transfer(peak * np.sin(THETA)) * np.sin(THETA))
    return 20 * np.log10(abs(fundamental) / (peak / 2))


def true_p1db(transfer):
    target = curve_gain_db(-40.0, transfer) - 1.0
    low, high = -40.0, 0.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if curve_gain_db(middle, transfer) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def vsat_for_p1db(dbm, gain):
    # P1dB scales nearly as vsat / gain, and G0 taken at -40 dBm makes it slightly off, so we iterate.
    vsat = 1.0
    for _ in range(8):
        vsat *= 10 ** ((dbm - true_p1db(tanh_amplifier(gain, vsat))) / 20)
    return vsat


# Compression

def test_tanh_steps_match_the_curve(tmp_path):
    transfer = tanh_amplifier(10.0, vsat_for_p1db(-20.0, 10.0))
    current_ma = write_compress(tmp_path, transfer)
    code, figures, stderr = run_cli("compress", tmp_path)
    assert code == 0, stderr

    gains = [curve_gain_db(p, transfer) for p in STEPS_DBM]
    for k in range(6):
        assert figures[f"step{k + 1}_pin_dbm"] == pytest.approx(STEPS_DBM[k], abs=0.01)
        assert figures[f"step{k + 1}_gain_db"] == pytest.approx(gains[k], abs=0.01)
        assert figures[f"step{k + 1}_vm1_ma"] == pytest.approx(current_ma[k], abs=0.01)
    assert figures["p1db_dbm"] == pytest.approx(compress.p1db_from_steps(STEPS_DBM, gains), abs=0.02)
    assert figures["expansion_db"] == 0.0


# Between steps and on them, from below the binding limit to past the top step but one
@pytest.mark.parametrize("target", [-22.0, -21.0, -20.0, -19.0, -18.0, -17.0, -16.0, -14.5, -13.0,
                                    -12.0, -10.0, -8.5, -7.0, -6.0])
def test_tanh_p1db_against_true_curve(tmp_path, target):
    transfer = tanh_amplifier(10.0, vsat_for_p1db(target, 10.0))
    assert true_p1db(transfer) == pytest.approx(target, abs=1e-3)
    write_compress(tmp_path, transfer)
    code, figures, stderr = run_cli("compress", tmp_path)
    assert code == 0, stderr
    assert figures["p1db_dbm"] == pytest.approx(target, abs=0.1)


def test_steps_far_apart_read_by_a_line_in_mw():
    # Two steps leave no parabola; the line in mW must still land between them
    gains = [20.0, 18.0]
    assert compress.p1db_from_steps([-30.0, -20.0], gains) == pytest.approx(10 * math.log10(0.001 + 0.5 * 0.009), abs=1e-9)


def test_doubled_gain_and_inverted_output(tmp_path):
    # Doubling the gain moves P1dB from -8 to -14 dBm, both inside the finely stepped range
    vsat = vsat_for_p1db(-8.0, 10.0)
    results = {}
    for name, transfer in [("base", tanh_amplifier(10.0, vsat)), ("double", tanh_amplifier(20.0, vsat)),
                           ("inverted", tanh_amplifier(10.0, vsat, sign=-1.0))]:
        folder = tmp_path / name
        folder.mkdir()
        write_compress(folder, transfer, seed=len(results) + 1)
        code, figures, stderr = run_cli("compress", folder)
        assert code == 0, stderr
        results[name] = figures

    base, double = results["base"], results["double"]
    assert double["step1_gain_db"] - base["step1_gain_db"] == pytest.approx(20 * math.log10(2), abs=0.02)
    expected = [compress.p1db_from_steps(STEPS_DBM, [curve_gain_db(p, tanh_amplifier(g, vsat)) for p in STEPS_DBM])
                for g in (10.0, 20.0)]
    shift = base["p1db_dbm"] - double["p1db_dbm"]
    assert shift == pytest.approx(expected[0] - expected[1], abs=0.05)
    assert shift == pytest.approx(20 * math.log10(2), abs=1.0)
    assert results["inverted"]["p1db_dbm"] == pytest.approx(base["p1db_dbm"], abs=0.01)


def test_expansion_before_compression(tmp_path):
    transfer = tanh_amplifier(10.0, vsat_for_p1db(-18.0, 10.0), cubic=0.6)
    write_compress(tmp_path, transfer)
    code, figures, stderr = run_cli("compress", tmp_path)
    assert code == 0, stderr

    gains = np.array([curve_gain_db(p, transfer) for p in STEPS_DBM])
    p1db = compress.p1db_from_steps(STEPS_DBM, gains)
    expected = max(gains[STEPS_DBM < p1db]) - gains[0]
    assert expected > 0.2
    assert figures["expansion_db"] == pytest.approx(expected, abs=0.02)


def test_no_compression_fails(tmp_path):
    write_compress(tmp_path, tanh_amplifier(10.0, 20.0))
    code, figures, stderr = run_cli("compress", tmp_path)
    assert code != 0
    assert figures == {}
    assert stderr.startswith("error:") and "never falls 1 dB" in stderr


# Greatest-rise pick

@pytest.mark.parametrize("rises", [(0.1, 0.3), (0.3, 0.1)])
def test_expansion_takes_the_greatest_rise(rises):
    pin = [-40.0, -20.0, -16.0, -12.0, -8.0, -4.0]
    gain = [20.0, 20.0 + rises[0], 20.0 + rises[1], 19.8, 18.5, 17.0]
    p1db = compress.p1db_from_steps(pin, gain)
    assert -12.0 < p1db < -8.0
    assert compress.expansion_from_steps(pin, gain, p1db) == pytest.approx(0.3)


# Damaged waveform files

@pytest.mark.parametrize("case", ["measure_truncated", "measure_short_row", "measure_garbled", "measure_nan"])
def test_damaged_file_fails(case):
    with pytest.raises(waveform.WaveformError):
        waveform.read(str(CASES / case / "compress.txt"))
    code, figures, stderr = run_cli("compress", CASES / case)
    assert code != 0
    assert figures == {}
    assert stderr.startswith("error:")


def test_empty_and_missing_files_fail(tmp_path):
    (tmp_path / "compress.txt").write_text("")
    with pytest.raises(waveform.WaveformError):
        waveform.read(str(tmp_path / "compress.txt"))
    code, _, stderr = run_cli("compress", tmp_path)
    assert code != 0 and stderr.startswith("error:")
    code, _, stderr = run_cli("compress", tmp_path / "absent")
    assert code != 0 and stderr.startswith("error:")

