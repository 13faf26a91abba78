import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FILES = ["6_corner_slack.rpt", "6_report.json", "5_2_route.json", "5_route_drc.rpt"]


def run_report(folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow" / "flow_report.py"),
                             *[str(Path(folder) / name) for name in FILES]],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def copy_case(name, folder):
    for file in FILES:
        shutil.copy(CASES / name / file, folder / file)


# Good reports

@pytest.mark.parametrize("case, expected", [
    ("flow_slow_worse", "setup_slack_ns = 6.4210\nhold_slack_ns = 0.0832\nroute_violations = 0\n"),
    ("flow_fast_worse", "setup_slack_ns = -0.3127\nhold_slack_ns = 0.0415\nroute_violations = 2\n"),
])
def test_worst_corner_is_picked(case, expected):
    code, stdout, stderr = run_report(CASES / case)
    assert code == 0, stderr
    assert stdout == expected


def test_setup_and_hold_worst_at_different_corners(tmp_path):
    copy_case("flow_slow_worse", tmp_path)
    (tmp_path / "6_corner_slack.rpt").write_text(
        "slow setup 5.0020 pre\nslow hold 0.3000 sync[1]$_DFF_PN0_/D\n"
        "fast setup 8.1000 pre\nfast hold 0.0610 sync[1]$_DFF_PN0_/D\n")
    (tmp_path / "6_report.json").write_text(
        json.dumps({"finish__timing__setup__ws": 5.002, "finish__timing__hold__ws": 0.061}))
    code, stdout, stderr = run_report(tmp_path)
    assert code == 0, stderr
    assert stdout == "setup_slack_ns = 5.0020\nhold_slack_ns = 0.0610\nroute_violations = 0\n"


# Broken reports

@pytest.mark.parametrize("case, message", [
    ("flow_missing_corner", "no setup slack at corner fast"),
    ("flow_garbled_slack", "setup slack at fast is not a number: '9.25l3'"),
    ("flow_violation_count", "lists 2 violations against 3 in detailedroute__route__drc_errors"),
])
def test_broken_case_fails(case, message):
    code, stdout, stderr = run_report(CASES / case)
    assert code == 1
    assert stdout == ""
    assert message in stderr


def test_slack_disagreeing_with_the_flow_fails(tmp_path):
    copy_case("flow_slow_worse", tmp_path)
    (tmp_path / "6_report.json").write_text(
        json.dumps({"finish__timing__setup__ws": 6.42103, "finish__timing__hold__ws": 0.1525}))
    code, stdout, stderr = run_report(tmp_path)
    assert code == 1
    assert "hold slack 0.0832 over the corners against 0.1525" in stderr


def test_repeated_corner_fails(tmp_path):
    copy_case("flow_slow_worse", tmp_path)
    with open(tmp_path / "6_corner_slack.rpt", "a") as stream:
        stream.write("fast hold 0.0100 sync[1]$_DFF_PN0_/D\n")
    code, stdout, stderr = run_report(tmp_path)
    assert code == 1
    assert "hold slack at corner fast given twice" in stderr


@pytest.mark.parametrize("file", FILES)
def test_missing_file_fails(tmp_path, file):
    copy_case("flow_fast_worse", tmp_path)
    (tmp_path / file).unlink()
    code, stdout, stderr = run_report(tmp_path)
    assert code == 1
    assert stdout == ""
    assert f"cannot read {tmp_path / file}" in stderr


@pytest.mark.parametrize("count", ["-1", "2.5", "\"two\""])
def test_violation_count_not_a_count_fails(tmp_path, count):
    copy_case("flow_fast_worse", tmp_path)
    (tmp_path / "5_2_route.json").write_text(f'{{"detailedroute__route__drc_errors": {count}}}\n')
    code, stdout, stderr = run_report(tmp_path)
    assert code == 1
    assert "detailedroute__route__drc_errors" in stderr
