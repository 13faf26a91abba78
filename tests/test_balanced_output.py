import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure_cli import run_cli  # noqa: E402
from records import emf_peak, jittered_time, write_columns  # noqa: E402
from measure import bench_run, compress, waveform  # noqa: E402

STEPS_DBM = np.array([-40.0, -20.0, -16.0, -12.0, -8.0, -4.0])


def compress_record(folder, columns, seed=3):
    """A compression record with a tanh amplifier of gain 10, its output given by the caller's columns."""
    time = jittered_time(240e-9, 10e-12, seed)
    step = np.minimum(np.floor(time / 40e-9), 5).astype(int)
    emf = emf_peak(STEPS_DBM)[step] * np.sin(2 * np.pi * compress.FREQUENCY * time)
    out = 0.2 * np.tanh(10.0 * emf / 2 / 0.2)
    names, values = columns(out)
    write_columns(folder / "compress.txt", ["time", "v(emf)"] + names, [time, emf] + values)


# Gates 1.3 to 0.7 of the differential output, with a common mode that must cancel
def balanced(out):
    common = 0.4 + 0.05 * out
    return ["v(out_p)", "v(out_n)"], [common + 0.65 * out, common - 0.35 * out]


def test_balanced_steps_read_as_the_single_ended_ones(tmp_path):
    single = tmp_path / "single"
    pair = tmp_path / "pair"
    single.mkdir()
    pair.mkdir()
    compress_record(single, lambda out: (["v(out)"], [out]))
    compress_record(pair, balanced)
    code_single, figures_single, stderr = run_cli("compress", single)
    assert code_single == 0, stderr
    code_pair, figures_pair, stderr = run_cli("compress", pair)
    assert code_pair == 0, stderr
    assert figures_pair["p1db_dbm"] == pytest.approx(figures_single["p1db_dbm"], abs=0.01)
    assert figures_pair["step1_gain_db"] == pytest.approx(figures_single["step1_gain_db"], abs=0.01)


def test_swapped_gates_keep_the_gain(tmp_path):
    # The tone fit takes magnitudes, so out_n less out_p reads the same gain
    swapped = tmp_path / "swapped"
    swapped.mkdir()
    compress_record(swapped, lambda out: (["v(out_p)", "v(out_n)"], balanced(out)[1][::-1]))
    straight = tmp_path / "straight"
    straight.mkdir()
    compress_record(straight, balanced)
    figures = [run_cli("compress", folder)[1] for folder in (swapped, straight)]
    assert figures[0]["step1_gain_db"] == pytest.approx(figures[1]["step1_gain_db"], abs=0.01)


def test_one_gate_alone_is_the_wrong_gain(tmp_path):
    # A record read from out_p alone would be 3.7 dB low; the pair must give the full difference
    path = tmp_path / "pair.txt"
    time = np.linspace(0, 1e-9, 11)
    write_columns(path, ["time", "v(out_p)", "v(out_n)"], [time, 0.65 * time, -0.35 * time])
    assert waveform.read(path).output() == pytest.approx(time)


@pytest.mark.parametrize("names", [["v(out_p)"], ["v(out_n)"], ["v(out)", "v(out_p)", "v(out_n)"], ["v(emf)"]])
def test_missing_or_mixed_outputs_fail(tmp_path, names):
    path = tmp_path / "record.txt"
    time = np.linspace(0, 1e-9, 11)
    write_columns(path, ["time"] + names, [time] + [time] * len(names))
    with pytest.raises(waveform.WaveformError):
        waveform.read(path).output()


def test_both_rf_cells_are_written_without_their_core(tmp_path):
    bench_run.write_rf(tmp_path)
    for local in ("rf.spice", "rf_bal.spice"):
        text = (tmp_path / local).read_text()
        assert "lna_core.spice" not in text
        assert ".subckt lna_rf" in text
    assert ".subckt lna_rf_bal " in (tmp_path / "rf_bal.spice").read_text()
