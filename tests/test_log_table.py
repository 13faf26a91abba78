import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "report" / "log_table.py"


def run(bench, runs="a,b"):
    return subprocess.run([sys.executable, str(SCRIPT), str(bench), runs, "ibias_error_pct", "Title"],
                          capture_output=True, text=True)


def write(bench, run, text):
    (bench / run).mkdir(parents=True, exist_ok=True)
    (bench / run / "run.log").write_text(text)


def test_table_in_the_order_given(tmp_path):
    write(tmp_path, "a", "Circuit\nibias_error_pct = -5.499056508e-01\n")
    write(tmp_path, "b", "ibias_error_pct = 1.0e+01\n")
    result = run(tmp_path, "b,a")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-2:] == ["| b | 10 |", "| a | -0.5499 |"]


def test_missing_run_fails(tmp_path):
    write(tmp_path, "a", "ibias_error_pct = 1\n")
    assert run(tmp_path).returncode != 0


def test_missing_or_repeated_figure_fails(tmp_path):
    write(tmp_path, "a", "im1_a = 1\n")
    write(tmp_path, "b", "ibias_error_pct = 1\nibias_error_pct = 2\n")
    assert "printed 0 times" in run(tmp_path, "a").stderr
    assert "printed 2 times" in run(tmp_path, "b").stderr


def test_garbled_figure_fails(tmp_path):
    write(tmp_path, "a", "ibias_error_pct = nan%\n")
    assert "not a number" in run(tmp_path, "a").stderr
