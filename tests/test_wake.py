"""Tests of the lna_wake sequencer, its gate netlist and the netlist generator."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "lna_wake.sv"
GENERATOR = ROOT / "scripts" / "wake_netlist.py"
NETLIST = ROOT / "build" / "wake" / "lna_wake.spice"
DECK = CASES / "wake_netlist_tb.sp"
STANDBY_LOG = ROOT / "build" / "wake" / "standby" / "wake_standby.log"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SUBCKT_PORTS = ["clk", "rst_n", "en", "bias_en", "pre", "rdy", "vdd", "vss"]
SUPPLY_NETS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PERIOD_NS = 1e3 / 26


def run(command, timeout, **options):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not installed")
    try:
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                              timeout=timeout, **options)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(command)} timed out after {timeout} s")


def rtl_parameter(name):
    match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", RTL.read_text())
    if match is None:
        pytest.fail(f"no default for {name} in {RTL.name}")
    return int(match.group(1))


def kit_pins():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    text = (Path(pdk_root) / KIT_SPICE).read_text(errors="replace")
    pins = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    return pins


@pytest.fixture(scope="module")
def netlist():
    result = run(["make", "-s", "-f", "mk/wake.mk", "wake"], timeout=600)
    assert result.returncode == 0, f"make wake failed\n{result.stdout}\n{result.stderr}"
    assert NETLIST.is_file(), f"make wake did not write {NETLIST}"
    return NETLIST.read_text().splitlines()


@pytest.fixture(scope="module")
def spice(netlist):
    result = run(["ngspice", "-b", str(DECK)], timeout=180)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice failed\n{log[-3000:]}"

    # A failed operating point turns silently into a transient one
    assert "Transient op started" not in log, "the operating point failed"
    failed = re.findall(r"^.*\bfailed!\s*$", log, re.MULTILINE)
    assert not failed, "measures failed\n" + "\n".join(failed)

    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE):
        try:
            figures[name] = float(value)
        except ValueError:
            pytest.fail(f"unparsed figure {name} = {value}")
    return figures


def figure(figures, name):
    if name not in figures:
        pytest.fail(f"ngspice printed no {name}")
    return figures[name]


# RTL smoke bench

def test_rtl_bench():
    result = run(["make", "-s", "-f", "mk/wake.mk", "test-rtl"], timeout=300)
    output = result.stdout + result.stderr
    counts = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert counts, f"no passed/failed line\n{output}"
    passed, failed = map(int, counts[-1])
    assert failed == 0, output
    assert passed > 0, output
    assert result.returncode == 0, output


# Gate netlist

def test_netlist_header(netlist):
    assert netlist[0].startswith("*")
    assert "scripts/wake_netlist.py" in netlist[0]
    assert "rtl/lna_wake.sv" in netlist[0]

    subckts = [line.split() for line in netlist if line.lower().startswith(".subckt")]
    assert len(subckts) == 1, "the netlist must hold the lna_wake subcircuit alone"
    assert subckts[0][1] == "lna_wake"
    assert subckts[0][2:] == SUBCKT_PORTS
    assert sum(line.lower().startswith(".ends") for line in netlist) == 1


def test_netlist_instances(netlist):
    pins = kit_pins()
    instances = [line.split() for line in netlist if line[:1] in ("X", "x")]
    assert instances, "no cell instances"

    for fields in instances:
        name, nodes, cell = fields[0], fields[1:-1], fields[-1]
        assert cell in pins, f"{name}: {cell} is not a kit cell"
        kit_order = pins[cell]
        assert len(nodes) == len(kit_order), f"{name}: {len(nodes)} pins, {cell} has {len(kit_order)}"
        for pin, node in zip(kit_order, nodes):
            if pin in SUPPLY_NETS:
                assert node == SUPPLY_NETS[pin], f"{name}: {pin} on {node}"
            else:
                assert node not in ("vdd", "vss"), f"{name}: signal pin {pin} on {node}"


# Transistor-level timing

def test_spice_wake_windows(spice):
    pre_cycles = rtl_parameter("PRE_CYCLES")
    ready_cycles = rtl_parameter("READY_CYCLES")
    en_rise = figure(spice, "en_rise_ns")
    pre_fall = figure(spice, "pre_fall_ns")
    rdy_rise = figure(spice, "rdy_rise_ns")

    assert 199.0 < en_rise < 201.0
    assert en_rise + (pre_cycles + 2) * PERIOD_NS <= pre_fall <= en_rise + (pre_cycles + 3) * PERIOD_NS + 10
    assert en_rise + (ready_cycles + 2) * PERIOD_NS <= rdy_rise <= en_rise + (ready_cycles + 3) * PERIOD_NS + 10


def test_spice_asynchronous_edges(spice):
    en_rise = figure(spice, "en_rise_ns")
    en_fall = figure(spice, "en_fall_ns")

    # Assertion without a clock edge, within a few gate delays
    assert 0 < figure(spice, "bias_rise_ns") - en_rise < 5
    assert 0 < figure(spice, "pre_rise_ns") - en_rise < 5

    # Everything drops when en falls
    assert 0 < figure(spice, "bias_fall_ns") - en_fall < 5
    assert 0 < figure(spice, "rdy_fall_ns") - en_fall < 5


def test_spice_levels(spice):
    assert figure(spice, "bias_min") > 1.6
    assert figure(spice, "pre_max_released") < 0.2
    assert figure(spice, "rdy_max_waiting") < 0.2
    assert figure(spice, "rdy_min_ready") > 1.6
    assert figure(spice, "bias_max_off") < 0.2
    assert figure(spice, "rdy_max_off") < 0.2


# Netlist generator

def generate(source, output):
    return run([sys.executable, str(GENERATOR), str(source), str(output)], timeout=60)


def test_generator_small_netlist(tmp_path):
    output = tmp_path / "small.spice"
    result = generate(CASES / "wake_netlist_small.json", output)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[1].split() == [".subckt", "lna_wake", *SUBCKT_PORTS]
    assert "X3 clk en bias_en vss vss vdd vdd rdy sky130_fd_sc_hd__dfrtp_1" in lines


@pytest.mark.parametrize("case, message", [
    ("wake_netlist_truncated.json", "not valid JSON"),
    ("wake_netlist_garbled.json", "not valid JSON"),
    ("wake_netlist_unknown_cell.json", "no such subcircuit"),
    ("wake_netlist_open_pin.json", "RESET_B is unconnected"),
    ("wake_netlist_constant.json", "literal"),
])
def test_generator_rejects(tmp_path, case, message):
    output = tmp_path / "rejected.spice"
    result = generate(CASES / case, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


# Standby current with the clock running

def test_standby_current():
    result = run(["make", "-s", "-f", "mk/wake.mk", "wake-standby"], timeout=600)
    assert result.returncode == 0, f"make wake-standby failed\n{result.stdout}\n{result.stderr}"
    found = dict(re.findall(r"^(idd_run_ua|idd_stop_ua) = (\S+)$", STANDBY_LOG.read_text(), re.MULTILINE))
    assert sorted(found) == ["idd_run_ua", "idd_stop_ua"], f"no standby figures in {STANDBY_LOG}"
    running, stopped = float(found["idd_run_ua"]), float(found["idd_stop_ua"])

    # The IP's standby budget is 1 uA at 70 C, and the core takes 0.17 uA of it at ff_hot.
    assert 0 < stopped < 0.01
    assert stopped < running < 0.5

