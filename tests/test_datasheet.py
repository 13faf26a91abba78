import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "report"))

import datasheet  # noqa: E402
import signoff_run  # noqa: E402
from signoff_run import DatasheetError, worst_corner  # noqa: E402
from measure import compress, format_figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "ss_hot", "ff_hot"]
HOT = ["ss_hot", "ff_hot"]
STEPS_DBM = np.array([-40.0, -20.0, -16.0, -12.0, -8.0, -4.0])


# Worst-corner pick

@pytest.mark.parametrize("sense, values, expected", [
    ("high", {"ss_hot": 0.020, "ff_hot": 0.170}, "ff_hot"),
    ("low", {"ss_hot": -15.6, "ff_hot": -12.1}, "ss_hot"),
    ("abs", {"ss_hot": -0.31, "ff_hot": 0.12}, "ss_hot"),
    ("abs", {"ss_hot": 0.05, "ff_hot": -0.10}, "ff_hot"),
])
def test_worst_corner_either_order(sense, values, expected):
    reverse = dict(reversed(list(values.items())))
    for given in (values, reverse):
        for corners in (HOT, HOT[::-1]):
            assert worst_corner(given, corners, sense)[0] == expected


def test_worst_corner_by_margin_either_order():
    values = {"ss_hot": -4.9, "ff_hot": 3.6}
    for corners in (HOT, HOT[::-1]):
        assert worst_corner(values, corners, "margin", low=-10, high=10) == ("ss_hot", -4.9)
        assert worst_corner(values, corners, "margin", low=-10, high=5)[0] == "ff_hot"


def test_worst_corner_reads_text():
    assert worst_corner({"ss_hot": "0.02", "ff_hot": " 1.7e-01"}, HOT, "high") == ("ff_hot", 0.17)


def test_worst_corner_missing_value():
    with pytest.raises(DatasheetError, match="idd_pd_ua: no value at ff_hot"):
        worst_corner({"ss_hot": 0.02}, HOT, "high", what="idd_pd_ua")
    with pytest.raises(DatasheetError, match="no value at ss_hot"):
        worst_corner({"ss_hot": None, "ff_hot": 0.17}, HOT, "high")


@pytest.mark.parametrize("garbled", ["0.1.7", "", "failed", "nan", "inf", None, True])
def test_worst_corner_garbled_value(garbled):
    with pytest.raises(DatasheetError, match="at ff_hot"):
        worst_corner({"ss_hot": 0.02, "ff_hot": garbled}, HOT, "high")


def test_worst_corner_unknown_sense():
    with pytest.raises(DatasheetError, match="unknown sense"):
        worst_corner({"ss_hot": 1.0, "ff_hot": 2.0}, HOT, "worst")


# Readers

def test_model_log():
    figures = signoff_run.read_figures(CASES / "model" / "command_ss_hot.log", signoff_run.MODEL_FIGURES)
    assert figures["p1db_error_db"] == pytest.approx(-0.31)
    assert figures["steps_p1db_dbm"] == pytest.approx(-15.60)


def test_model_log_missing_figure():
    with pytest.raises(DatasheetError, match="no nf_db"):
        signoff_run.read_figures(CASES / "command_missing.log", signoff_run.MODEL_FIGURES)


def test_model_log_garbled_figure():
    with pytest.raises(DatasheetError, match="gain_db is not a number: '19.5O'"):
        signoff_run.read_figures(CASES / "command_garbled.log", signoff_run.MODEL_FIGURES)


def test_model_table_garbled():
    with pytest.raises(DatasheetError, match=r"ac_sweep_garbled.csv:4 is not a number: 'three'"):
        signoff_run.read_table(CASES / "ac_sweep_garbled.csv", signoff_run.MODEL_FILES["ac_sweep.csv"])


def test_model_table_wrong_header():
    with pytest.raises(DatasheetError, match="expected pin_dbm,gain_db,phase_deg,i_m1_ma"):
        signoff_run.read_table(CASES / "model" / "model_sweep.csv", signoff_run.MODEL_FILES["ramp.csv"])


def test_cells_extracted_and_schematic(tmp_path):
    for name in ("cells_extracted.spice", "cells_wake.spice"):
        (tmp_path / name.split(".")[0]).mkdir()
        shutil.copy(CASES / name, tmp_path / name.split(".")[0] / "cells.spice")
    assert signoff_run.netlist_word([tmp_path / "cells_extracted"]) == ("extracted", "lna_core extracted")
    word, detail = signoff_run.netlist_word([tmp_path / "cells_wake"])
    assert word == "schematic"
    assert detail == "lna_core extracted and 2 standard cells from the kit's SPICE netlists"
    with pytest.raises(DatasheetError, match="different netlists"):
        signoff_run.netlist_word([tmp_path / "cells_extracted", tmp_path / "cells_wake"])


# A small run, written whole

def emf_peak(dbm):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(dbm) / 10))


def write_columns(path, names, columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.9e", header=" ".join(names), comments="")


def write_compress(folder):
    time = np.arange(24001) * 10e-12
    step = np.minimum(np.floor(time / 40e-9), 5).astype(int)
    peak = emf_peak(STEPS_DBM)[step]
    emf = peak * np.sin(2 * np.pi * compress.FREQUENCY * time)
    out = np.tanh(10 * emf / 2)
    i_m1 = 2.35e-3 + 0.05 * peak ** 2
    supply = -(5.70e-3 + 0.08 * peak ** 2)
    write_columns(folder / "compress.txt", ["time", "v(emf)", "v(out)", "i_m1", "vdd#branch"],
                  [time, emf, out, i_m1, supply])
    (folder / "post.log").write_text(format_figures(compress.measure(str(folder))) + "\n")


def write_wake(folder):
    time = np.arange(0, 300e-9, 1 / (2.14e9 * 20))
    emf = 6.32456e-3 * np.sin(2 * np.pi * 2.14e9 * time)
    gain = np.where(time < 60e-9, 1e-4, np.where(time < 150e-9, 5.0, 10.0))
    en = np.clip((time - 40e-9) / 1e-9, 0, 1) * 1.8
    pre = np.where((time > 41e-9) & (time < 150e-9), 1.8, 0.0)
    rdy = np.where(time > 250e-9, 1.8, 0.0)
    write_columns(folder / "wake.txt", ["time", "v(emf)", "v(out)", "v(en)", "v(rdy)", "v(xdut.pre)"],
                  [time, emf, gain * emf / 2, en, rdy, pre])
    (folder / "post.log").write_text("wake_ns = 110.0000\ngain_db = 20.0000\n")


def bench(run, name, corner, cells="cells_extracted.spice"):
    folder = run / "spec" / name / corner
    folder.mkdir(parents=True)
    shutil.copy(CASES / cells, folder / "cells.spice")
    return folder


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, so KLayout's Python module is not found")
    return python


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "lna_core.gds"
    code = ("import sys, klayout.db as db\n"
            "layout = db.Layout(); layout.dbu = 0.001\n"
            "top = layout.create_cell('lna_core')\n"
            "top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 10000, 20000))\n"
            "layout.write(sys.argv[1])\n")
    done = subprocess.run([klayout_python(), "-c", code, str(path)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return path


@pytest.fixture
def run(tmp_path):
    main = tmp_path / "run"
    (main / "spec").mkdir(parents=True)
    shutil.copy(CASES / "report.json", main)
    for name in ("values.csv", "table.md"):
        shutil.copy(CASES / name, main / "spec")
    for corner in CORNERS:
        bench(main, "ac", corner)
        write_compress(bench(main, "compress", corner))
        wake = bench(main, "wake", corner, "cells_wake.spice")
        if corner == "tt":
            write_wake(wake)
        model = bench(main, "model", corner)
        for name in signoff_run.MODEL_FILES:
            shutil.copy(CASES / "model" / name, model)
        shutil.copy(CASES / "model" / f"command_{corner}.log", model / "command.log")
    shutil.copy(CASES / "stability.txt", bench(main, "stability", "tt"))
    for corner in HOT:
        shutil.copy(CASES / f"supply_{corner}.log", bench(main, "supply", corner) / "run.log")
    (tmp_path / "doc").mkdir()
    return tmp_path


def write_datasheet(run, gds, *extra):
    return datasheet.main([str(run / "run"), "--name", "test run", "--config", str(CASES / "small.toml"),
                           "--gds", str(gds),
                           "--klayout-python", klayout_python(), "--out", str(run / "doc" / "datasheet.md"), *extra])


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24]), len(data)


def test_whole_datasheet(run, gds, capsys):
    assert write_datasheet(run, gds) == 0, capsys.readouterr().err
    text = (run / "doc" / "datasheet.md").read_text()
    assert "| Gain at 2.14 GHz | at least 12 dB | 18.2 dB (ff_hot) | 18.2 to 19.5 dB | extracted | met | A |" in text
    assert "| 346.7 ns (tt) | 345.8 to 346.7 ns | schematic | met on the schematic | A |" in text
    assert "| -1 to 1 dB | -0.31 dB (ss_hot) | -0.31 to 0.12 dB | model | met | A |" in text
    assert "- failed checks of the logic bench (at most 0)" in text
    # ss_hot has the larger reference current and ff_hot the larger sum, which is the figure
    assert "at most 0.1739 uA at 70 C from vdd and into the iref pin together (ff_hot, run A, extracted)" in text
    assert "| ss_hot | 0.02038 uA | 0.0062 uA | 0.02658 uA | extracted | A |" in text
    assert "P1dB -0.31 dB (ss_hot), gain -0.1 dB (ff_hot)" in text
    for dbm, peak in zip(STEPS_DBM, emf_peak(STEPS_DBM)):
        supply = f"{5.70 + 80 * peak ** 2:.2f} mA"
        assert f"| {dbm:.0f} dBm | " in text and f" | {supply} | {supply} | {supply} |" in text
    assert "covers 200 um^2, a bounding box of 10.0 x 20.0 um" in text
    assert "$" not in text
    for name in ("frequency", "compression", "wake", "stability"):
        (width, height), size = png_size(run / "doc" / f"datasheet_{name}.png")
        assert (width, height) == (640, 400)
        assert size < 100_000


def test_model_missing_fails(run, gds, capsys):
    shutil.rmtree(run / "run" / "spec" / "model")
    assert write_datasheet(run, gds) == 1
    error = capsys.readouterr().err
    assert "no model bench" in error and "--allow-missing-model" in error
    assert not (run / "doc" / "datasheet.md").exists()


def test_model_missing_allowed(run, gds):
    shutil.rmtree(run / "run" / "spec" / "model")
    (run / "doc" / "datasheet_frequency.png").write_bytes(b"stale")
    assert write_datasheet(run, gds, "--allow-missing-model") == 0
    text = (run / "doc" / "datasheet.md").read_text()
    assert "Run A has no model bench yet, so this datasheet gives no model figures" in text
    assert "datasheet_frequency.png" not in text
    assert not (run / "doc" / "datasheet_frequency.png").exists()


def test_model_corner_missing_fails(run, gds, capsys):
    (run / "run" / "spec" / "model" / "ff_hot" / "ramp.csv").unlink()
    assert write_datasheet(run, gds, "--allow-missing-model") == 1
    assert "ff_hot/ramp.csv: missing" in capsys.readouterr().err


def test_hot_supply_missing_fails(run, gds, capsys):
    shutil.rmtree(run / "run" / "spec" / "supply" / "ff_hot")
    assert write_datasheet(run, gds) == 1
    assert "no supply bench run at ff_hot" in capsys.readouterr().err


def test_hot_supply_from_another_run(run, gds, capsys):
    # A signoff sim run passed with --also stands in for what the main run lacks, under its own letter
    supply = run / "small.sim.supply"
    for corner in HOT:
        shutil.copy(CASES / f"supply_{corner}.log", bench(supply, "supply", corner) / "run.log")
    shutil.rmtree(run / "run" / "spec" / "supply")
    assert write_datasheet(run, gds, "--also", str(supply)) == 0, capsys.readouterr().err
    text = (run / "doc" / "datasheet.md").read_text()
    assert "| B | `signoff sim" in text and "small.toml supply --corner ss_hot,ff_hot` |" in text
    assert "together (ff_hot, run B, extracted)" in text


def test_worst_copied_from_signoff(run, gds, capsys):
    # The datasheet prints signoff's pick as it stands, and never judges it again
    table = run / "run" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 18.2 | dB | ff_hot | 18.2 | 19.5 | met |",
                                               "| 19.5 | dB | tt | 18.2 | 19.5 | met |"))
    assert write_datasheet(run, gds) == 0, capsys.readouterr().err
    text = (run / "doc" / "datasheet.md").read_text()
    assert "| Gain at 2.14 GHz | at least 12 dB | 19.5 dB (tt) | 18.2 to 19.5 dB | extracted | met | A |" in text


def test_signoff_table_without_where_fails(run, gds, capsys):
    table = run / "run" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 18.2 | dB | ff_hot |", "| 18.2 | dB |  |"))
    assert write_datasheet(run, gds) == 1
    assert "table.md row 'gain at 2.14 GHz' has no Where" in capsys.readouterr().err


def test_netlist_disagrees_with_values(run, gds, capsys):
    values = run / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("ns,schematic", "ns,configured"))
    assert write_datasheet(run, gds) == 1
    assert "row wake: values.csv says configured" in capsys.readouterr().err


def test_printed_step_disagrees(run, gds, capsys):
    post = run / "run" / "spec" / "compress" / "ss_hot" / "post.log"
    lines = post.read_text().splitlines()
    post.write_text("\n".join(line if not line.startswith("step3_m1_ma") else "step3_m1_ma = 9.9999"
                              for line in lines) + "\n")
    assert write_datasheet(run, gds) == 1
    assert "step3_m1_ma from compress.txt" in capsys.readouterr().err


@pytest.mark.parametrize("bench, name, message", [
    ("wake", "wake.txt", "no run given has the wake bench's wake.txt with v(xdut.pre) at tt"),
    ("stability", "stability.txt", "no run given has the stability bench's stability.txt at tt"),
    ("compress", "compress.txt", "no compress bench run at ss_hot, the corner of the least P1dB"),
])
def test_plot_input_missing_fails(run, gds, capsys, bench, name, message):
    corner = "ss_hot" if bench == "compress" else "tt"
    (run / "run" / "spec" / bench / corner / name).unlink()
    assert write_datasheet(run, gds) == 1
    assert message in capsys.readouterr().err


def test_supply_column_missing_fails(run, gds, capsys):
    for corner in CORNERS:
        wave = run / "run" / "spec" / "compress" / corner / "compress.txt"
        lines = wave.read_text().splitlines()
        wave.write_text("\n".join(line.rsplit(None, 1)[0] for line in lines) + "\n")
    assert write_datasheet(run, gds) == 1
    assert "no run given has the compress bench's vdd#branch column at tt" in capsys.readouterr().err


# The balanced output's section, from its own whole run

@pytest.fixture
def balanced(run):
    folder = run / "balanced"
    (folder / "spec").mkdir(parents=True)
    cases = CASES / "balanced"
    shutil.copy(cases / "report.json", folder)
    for name in ("values.csv", "table.md"):
        shutil.copy(cases / name, folder / "spec")
    for corner in CORNERS:
        shutil.copy(cases / "balance.txt", bench(folder, "ac", corner))
    return folder


def write_with_balanced(run, gds, folder):
    return write_datasheet(run, gds, "--balanced", str(folder), "--balanced-config",
                           str(CASES / "balanced" / "small_bal.toml"), "--balanced-name", "balanced test run")


def test_balanced_section(run, gds, balanced, capsys):
    assert write_with_balanced(run, gds, balanced) == 0, capsys.readouterr().err
    text = (run / "doc" / "datasheet.md").read_text()
    assert "| B | balanced test run | whole sign-off of the balanced output, verdict SIGNOFF PASS (signoff test) |" in text
    assert ("| Amplitude of out_p over out_n at 2.14 GHz | -1 to 1 dB | -0.23 dB (ss_hot) | -0.23 to -0.14 dB | extracted | met | B |"
            in text)
    assert "from 1.5 to 3 GHz at every corner, from the ac bench." in text
    assert "$" not in text
    (width, height), size = png_size(run / "doc" / "datasheet_balance.png")
    assert (width, height) == (640, 400) and size < 100_000


def test_balanced_section_absent_says_so(run, gds, capsys):
    assert write_datasheet(run, gds) == 0, capsys.readouterr().err
    assert "without a sign-off run of the balanced output" in (run / "doc" / "datasheet.md").read_text()


def test_balanced_sweep_missing_fails(run, gds, balanced, capsys):
    (balanced / "spec" / "ac" / "ff_hot" / "balance.txt").unlink()
    assert write_with_balanced(run, gds, balanced) == 1
    assert "the balance plot has no ff_hot" in capsys.readouterr().err


def test_balanced_sweep_garbled_fails(run, gds, balanced, capsys):
    path = balanced / "spec" / "ac" / "tt" / "balance.txt"
    path.write_text(path.read_text().replace("balance_deg", "phase"))
    assert write_with_balanced(run, gds, balanced) == 1
    assert "no column balance_deg" in capsys.readouterr().err


def test_balanced_run_without_report_fails(run, gds, balanced, capsys):
    (balanced / "report.json").unlink()
    assert write_with_balanced(run, gds, balanced) == 1
    assert "is no whole sign-off run" in capsys.readouterr().err
