import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "nf_pad.sp"
LOSS = 10 ** 0.6


def run_noise(folder):
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "measure.noise", str(folder)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("celsius, rounded", [(70, 6.6), (27, 6.1), (-20, 5.6)])
def test_pad_noise_figure(tmp_path, celsius, rounded):
    lines = DECK.read_text().splitlines()
    lines.insert(1, f".temp {celsius}")
    (tmp_path / "nf_pad.sp").write_text("\n".join(lines) + "\n")
    with open(tmp_path / "run.log", "w") as log:
        simulation = subprocess.run(["ngspice", "-b", "nf_pad.sp"], cwd=tmp_path, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=120)
    assert simulation.returncode == 0, (tmp_path / "run.log").read_text()

    result = run_noise(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "nf_db"
    exact = 10 * math.log10(1 + (LOSS - 1) * (celsius + 273.15) / 290)
    assert float(value) == pytest.approx(rounded, abs=0.05)
    assert float(value) == pytest.approx(exact, abs=0.02)


@pytest.mark.parametrize("log", [
    "nf_habs = 2.5e-01\n",
    "nf_sout = 1.7e-19\nnf_habs = 2.5e-01\nnf_sout = 1.8e-19\n",
    "nf_sout = -1.7e-19\nnf_habs = 2.5e-01\n",
    "nf_sout = 1.7e-19\nnf_habs = 0\n",
    "nf_sout = 1.7e-19\nnf_habs = nan\n",
    "nf_sout = 1.7e-19\nnf_habs = 2.5e-01,0\n",
], ids=["missing", "different", "negative", "zero", "nan", "complex"])
def test_bad_log_fails(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    result = run_noise(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error:")
