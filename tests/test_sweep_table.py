import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "report" / "sweep_table.py"

VALUES = """row,where,value,unit,netlist
gain,tt,20.5,dB,configured
gain,ss_hot,18.25,dB,configured
gain,ff_cold,22.0,dB,configured
nf,tt,2.8,dB,configured
"""


def table(tmp_path, values, *extra):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(values)
    (spec / "table.md").write_text("| Row | Limit |\n")
    return subprocess.run([sys.executable, str(SCRIPT), str(spec), "Title", *extra],
                          capture_output=True, text=True, timeout=60)


def test_span_of_a_row_with_its_ends(tmp_path):
    result = table(tmp_path, VALUES, "--span", "gain")
    assert result.returncode == 0, result.stderr
    assert "Span of gain over these corners: 3.75 dB, from 18.25 at ss_hot to 22 at ff_cold." in result.stdout
    assert "| gain | dB | 20.5 | 18.25 | 22 |" in result.stdout


def test_span_of_a_missing_row_fails(tmp_path):
    result = table(tmp_path, VALUES, "--span", "p1db")
    assert result.returncode != 0
    assert "no values of row p1db" in result.stderr
