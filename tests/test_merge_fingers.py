import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "merge_fingers.py"


def merge(tmp_path, case, *extra):
    output = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(CASES / "merge_schematic.spice"),
                             str(output), *extra], capture_output=True, text=True, timeout=60)
    return result, output


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            found[tuple(fields[1:5])] = dict(field.split("=") for field in fields[6:])
    return found


def test_fingers_merge_into_one_device(tmp_path):
    result, output = merge(tmp_path, "merge_flat.spice")
    assert result.returncode == 0, result.stderr
    assert "5 MOS fingers into 2 devices" in result.stdout
    text = output.read_text()
    assert ".subckt pair in out vdd vss" in text.splitlines()

    merged = devices(text)
    assert set(merged) == {("out", "in", "vss", "vss"), ("vss", "vss", "vss", "vss")}

    # Four fingers of alternating orientation, areas summed on the net each belongs to
    pair = {key: float(value) for key, value in merged[("out", "in", "vss", "vss")].items()}
    assert pair == pytest.approx({"w": 20, "l": 0.15, "nf": 4, "ad": 2.8, "as": 4.6, "pd": 21.2, "ps": 32.0})

    # A shorted dummy shares its one net's area between its two terminals
    dummy = {key: float(value) for key, value in merged[("vss", "vss", "vss", "vss")].items()}
    assert dummy == pytest.approx({"w": 5, "l": 0.15, "nf": 1, "ad": 0.775, "as": 0.775, "pd": 5.31, "ps": 5.31})

    # Resistors and every capacitor pass through unchanged
    assert "X5 vdd out vss sky130_fd_pr__res_high_po w=1 l=10" in text
    assert "C0 out vss 12.5f" in text and "C1 in out 1.25k" in text


@pytest.mark.parametrize("case, message", [
    ("merge_truncated.spice", "exactly one .subckt with its .ends"),
    ("merge_garbled.spice", "not a number: 'five'"),
    ("merge_missing_parameter.spice", "needs 4 nodes and ad pd as ps w l"),
    ("merge_ports.spice", "differ from the schematic's"),
])
def test_broken_extraction_fails(tmp_path, case, message):
    result, output = merge(tmp_path, case)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_metal_resistor_body_is_its_midpoint(tmp_path):
    result, output = merge(tmp_path, "merge_metal.spice", "--ext", str(CASES / "merge_metal.ext"))
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "R0a src m1_n100_n200# sky130_fd_pr__res_generic_m1 w=1 l=10" in text
    assert "R0b m1_n100_n200# vss sky130_fd_pr__res_generic_m1 w=1 l=10" in text
    assert "R0 src vss" not in text
    assert "C0 m1_n100_n200# vss 5.3f" in text


def test_metal_resistor_without_its_body_fails(tmp_path):
    result, output = merge(tmp_path, "merge_metal.spice")
    assert result.returncode != 0
    assert "1 sky130_fd_pr__res_generic_m1 in the netlist but 0 in the .ext" in result.stderr
    assert not output.exists()


def test_node_without_dc_path_fails(tmp_path):
    result, output = merge(tmp_path, "merge_floating.spice")
    assert result.returncode != 0
    assert "no DC path to a port from plate" in result.stderr
    assert not output.exists()
