import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.model import driver as model_driver  # noqa: E402
from measure import MeasureError, bench_run, model_params  # noqa: E402
from measure.wake import settling  # noqa: E402
from measure.compress import p1db_from_steps  # noqa: E402

CASES = ROOT / "tests" / "cases"
H195 = complex(3.4, -2.5)
H214 = complex(4.1, 0.9)
NF_DB = 3.0
GAIN0_DB = 20 * math.log10(2 * abs(H195))


def tanh_p1db_dbm(saturation):
    """P1dB of an envelope law out = G a tanh(r / a), from tanh(u) / u = -1 dB."""
    target = 10 ** (-1 / 20)
    low, high = 1e-3, 3.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if math.tanh(middle) / middle > target:
            low = middle
        else:
            high = middle
    emf = low * saturation
    return 10 * math.log10(emf ** 2 / 0.4)


def tanh_rows(saturation, phase_slope=0.0):
    rows = []
    for pin in np.arange(-40.0, -3.99, 0.5):
        u = math.sqrt(0.4 * 10 ** (pin / 10)) / saturation
        rows.append((float(pin), GAIN0_DB + 20 * math.log10(math.tanh(u) / u), phase_slope * (pin + 40), 1.0))
    return rows


def flat_wake(points=4):
    return [complex(1.0, 0.0)] * points


@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed, so the model can't be built")
    folder = tmp_path_factory.mktemp("model")
    return bench_run.build_model(str(folder), bench_run.MODEL_SOURCES, "model_tb")


def run(binary, folder, params, mode, *extra):
    out = folder / f"{mode}.csv"
    result = subprocess.run([binary, f"+params={params}", f"+mode={mode}", f"+out={out}", *extra],
                            capture_output=True, text=True, timeout=120)
    return result, out


def write(folder, rows, **changes):
    path = folder / "params.txt"
    arguments = dict(corner="test", h195=H195, h214=H214, nf_db=NF_DB, am=rows, step_ns=2.0,
                     precharge=flat_wake(), settle=flat_wake())
    arguments.update(changes)
    model_params.write_params(str(path), **arguments)
    return path


# P1dB through the model

@pytest.mark.parametrize("p1db", [-18.0, -12.5])
def test_tanh_curve_recovers_its_p1db(model_binary, tmp_path, p1db):
    saturation = math.sqrt(0.4 * 10 ** (p1db / 10)) / 0.8
    expected = tanh_p1db_dbm(saturation)
    params = write(tmp_path, tanh_rows(saturation))
    result, out = run(model_binary, tmp_path, params, "sweep", "+from=-40", "+to=-4", "+step=0.25")
    assert result.returncode == 0, result.stdout + result.stderr
    sweep = model_params.read_csv(str(out), ["pin_dbm", "gain_db", "phase_deg"])
    assert p1db_from_steps(sweep[:, 0], sweep[:, 1]) == pytest.approx(expected, abs=0.05)
    assert sweep[0, 1] == pytest.approx(GAIN0_DB, abs=0.02)


def test_am_pm_follows_the_table(model_binary, tmp_path):
    params = write(tmp_path, tanh_rows(0.2, phase_slope=0.5))
    result, out = run(model_binary, tmp_path, params, "sweep", "+from=-40", "+to=-20", "+step=10")
    assert result.returncode == 0, result.stdout + result.stderr
    sweep = model_params.read_csv(str(out), ["pin_dbm", "gain_db", "phase_deg"])
    turned = (sweep[:, 2] - sweep[0, 2] + 180) % 360 - 180
    assert turned == pytest.approx([0.0, 5.0, 10.0], abs=0.05)


# Gain at each carrier and noise, against the file

def test_carriers_and_noise_read_back(model_binary, tmp_path):
    params = write(tmp_path, tanh_rows(1.0))
    result, out = run(model_binary, tmp_path, params, "gain")
    assert result.returncode == 0, result.stdout + result.stderr
    gain_db, nf_db = model_params.read_csv(str(out), ["gain_db", "nf_db"])[0]
    assert gain_db == pytest.approx(20 * math.log10(2 * abs(H214)), abs=0.02)
    assert nf_db == pytest.approx(NF_DB, abs=0.05)

    result, out = run(model_binary, tmp_path, params, "sweep", "+from=-40", "+to=-40", "+step=1")
    sweep = model_params.read_csv(str(out), ["pin_dbm", "gain_db", "phase_deg"])
    assert sweep[0, 1] == pytest.approx(20 * math.log10(2 * abs(H195)), abs=0.02)
    assert sweep[0, 2] == pytest.approx(math.degrees(math.atan2(H195.imag, H195.real)), abs=0.2)


def test_wake_tables_gate_the_gain(model_binary, tmp_path):
    precharge = [complex(0.1, 0.0)] * 4
    settle = [complex(0.5, 0.0), complex(1.0, 0.0), complex(1.0, 0.0)]
    params = write(tmp_path, tanh_rows(1.0), precharge=precharge, settle=settle, step_ns=10.0)
    result, out = run(model_binary, tmp_path, params, "wake")
    assert result.returncode == 0, result.stdout + result.stderr
    wake = model_params.read_csv(str(out), ["time_ns", "gain_db"])
    settled = 20 * math.log10(2 * abs(H214))
    asleep = wake[wake[:, 0] < 4.0, 1]
    precharging = wake[(wake[:, 0] > 10.0) & (wake[:, 0] < 155.0), 1]
    assert (asleep < -100).all()
    assert precharging == pytest.approx(settled - 20.0, abs=0.2)
    figures = settling(wake[:, 0] * 1e-9, wake[:, 1], model_driver.MODEL_WAKE_EDGE)
    # The settle table comes within 0.5 dB about 8.3 ns after pre falls at 158.8 ns, and the model
    # counts from bias_en at 5 ns
    assert 1e9 * figures["wake_s"] == pytest.approx(162.1, abs=2.5)
    assert figures["settled_db"] == pytest.approx(settled, abs=0.02)


# Parameter files that must not run

def params_text(tmp_path):
    return write(tmp_path, tanh_rows(1.0)).read_text().splitlines()


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[: len(lines) // 2], "file ends where"),
    (lambda lines: lines[:-1], "file ends where 'end'"),
    (lambda lines: [line.replace("nf_db 3.000000", "nf_db three") for line in lines], "nf_db is missing or not a number"),
    (lambda lines: [line.replace("am_points", "am_count") for line in lines], "expected 'am_points'"),
    (lambda lines: lines[:6] + lines[7:], "expected 'am', read 'wake_step_ns'"),
])
def test_damaged_parameter_file_fails(model_binary, tmp_path, damage, message):
    path = tmp_path / "damaged.txt"
    path.write_text("\n".join(damage(params_text(tmp_path))) + "\n")
    result, _ = run(model_binary, tmp_path, path, "gain")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "damaged.txt" in result.stdout + result.stderr


def test_missing_parameter_file_fails(model_binary, tmp_path):
    result, _ = run(model_binary, tmp_path, tmp_path / "none.txt", "gain")
    assert result.returncode != 0
    assert "can't open parameter file" in result.stdout + result.stderr


@pytest.mark.parametrize("changes, message", [
    (dict(nf_db=float("nan")), "nf_db is not finite"),
    (dict(h214=complex(float("inf"), 0.0)), "h214 is not finite"),
    (dict(settle=[complex(1.0, 0.0)]), "at least two points"),
    (dict(corner="t t"), "has a space"),
])
def test_writer_refuses_bad_values(tmp_path, changes, message):
    with pytest.raises(MeasureError, match=message):
        write(tmp_path, tanh_rows(1.0), **changes)


def test_writer_refuses_falling_table(tmp_path):
    rows = tanh_rows(1.0)
    rows[3], rows[4] = rows[4], rows[3]
    with pytest.raises(MeasureError, match="does not rise"):
        write(tmp_path, rows)


# Ramp extraction from a waveform of known compression

def write_ramp(path, saturation, phase_turn_deg=0.0, cut=False):
    time = np.arange(0, 466e-9, 5e-12)
    ramp = np.clip(time - model_params.RAMP_START, 0, model_params.RAMP_LENGTH)
    emf_peak = 6.32456e-3 * 10 ** (ramp * model_params.RAMP_SPAN_DB / model_params.RAMP_LENGTH / 20)
    omega = 2 * np.pi * model_params.CARRIER_195 * time
    u = emf_peak / saturation
    out_peak = abs(H195) * saturation * np.tanh(u)
    # Phase turns with the log of the drive, so a large turn crosses 180 degrees
    phase = math.radians(170.0) + math.radians(phase_turn_deg) * (ramp / model_params.RAMP_LENGTH)
    columns = [time, emf_peak * np.sin(omega), out_peak * np.sin(omega + phase), 1e-3 * (2 + u)]
    text = "time v(emf) v(out) i_m1\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                                    for row in np.column_stack(columns))
    if cut:
        text = text[: len(text) // 2]
    else:
        text += "\n"
    path.write_text(text)


def test_ramp_gives_the_compression_curve(tmp_path):
    saturation = 0.1
    write_ramp(tmp_path / "model_ramp.txt", saturation, phase_turn_deg=40.0)
    rows = np.array(model_params.am_table(str(tmp_path / "model_ramp.txt")))
    assert len(rows) == 73
    # The first and last windows straddle the ends of the ramp
    assert rows[0, 0] == pytest.approx(-40.0, abs=0.1)
    assert rows[-1, 0] == pytest.approx(-4.0, abs=0.1)
    assert rows[36, 0] == pytest.approx(-22.0, abs=0.01)
    assert rows[0, 1] == pytest.approx(GAIN0_DB, abs=0.02)
    assert p1db_from_steps(rows[:, 0], rows[:, 1]) == pytest.approx(tanh_p1db_dbm(saturation), abs=0.1)
    # Phase across the 180 degree wrap, from 0 at the first point
    assert rows[0, 2] == 0.0
    assert rows[-1, 2] == pytest.approx(40.0, abs=0.5)
    assert np.all(np.abs(np.diff(rows[:, 2])) < 2.0)


def test_truncated_ramp_fails(tmp_path):
    write_ramp(tmp_path / "model_ramp.txt", 0.1, cut=True)
    with pytest.raises(MeasureError, match="truncated"):
        model_params.am_table(str(tmp_path / "model_ramp.txt"))


def test_garbled_ramp_fails(tmp_path):
    source = tmp_path / "model_ramp.txt"
    write_ramp(source, 0.1)
    lines = source.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    source.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        model_params.am_table(str(source))


# Wake-up pick on the model's windows, against a known settling

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_wake_time_of_an_exponential(sign):
    centres = np.arange(0, 400e-9, 2e-9)
    gains = 20.0 + sign * 6.0 * np.exp(-np.clip(centres - 158.8e-9, 0, None) / 5e-9)
    gains[centres < 158.8e-9] = 20.0 + sign * 6.0
    figures = settling(centres, gains, 5e-9)
    expected = 158.8e-9 + 5e-9 * math.log(6.0 / 0.5)
    assert figures["settled_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["drift_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["wake_s"] + 5e-9 == pytest.approx(expected, abs=2.1e-9)


def test_wake_that_never_settles_fails():
    centres = np.arange(0, 400e-9, 2e-9)
    gains = 20.0 + 2.0 * np.sin(2 * np.pi * centres / 50e-9)
    with pytest.raises(MeasureError, match="never settled"):
        settling(centres, gains, 5e-9)
