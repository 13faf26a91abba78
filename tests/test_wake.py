"""Tests of the lna_wake sequencer, its gate netlist, the netlist generator and the wake-up rule."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure_cli import run_cli  # noqa: E402
from records import emf_peak, jittered_time, write_columns  # noqa: E402
from measure import MeasureError, model_params, wake  # noqa: E402

CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "lna_wake.sv"
GENERATOR = ROOT / "synth" / "wake_netlist.py"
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
    assert "synth/wake_netlist.py" in netlist[0]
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


# Wake-up rule
# A synthetic record in the wake bench's shape: en at 40 ns, the gain rising
# as 1 - exp(-t / 50 ns) after it, and rdy 300 ns after en.

WAKE_FREQUENCY = 2.14e9
EDGE = 40e-9
RECORD = 640e-9
TAU = 50e-9
BAND_DB = 0.5



def write_wake(folder, amplitude_gain, stop=RECORD, ready_after=300e-9):
    time = jittered_time(stop, 20e-12, seed=7)
    emf = emf_peak(-40.0) * np.sin(2 * np.pi * WAKE_FREQUENCY * time)
    enable = 1.8 * np.clip((time - EDGE + 50e-12) / 100e-12, 0, 1)
    ready = 1.8 * np.clip((time - EDGE - ready_after + 50e-12) / 100e-12, 0, 1)
    out = amplitude_gain(time) * emf / 2
    write_columns(folder / "wake.txt", ["time", "v(emf)", "v(out)", "v(en)", "v(rdy)"],
                  [time, emf, out, enable, ready])


def exponential_gain(gain, tau=TAU):
    return lambda t: gain * np.maximum(1 - np.exp(-np.maximum(t - EDGE, 0) / tau), 1e-3)


def exponential_wake_ns(tau=TAU):
    return -1e9 * tau * math.log(1 - 10 ** (-BAND_DB / 20))


@pytest.mark.parametrize("tau", [TAU, 2 * TAU])
def test_wake_of_an_exponential(tmp_path, tau):
    # The record ends 12 time constants after en, so its settled gain is the final one.
    write_wake(tmp_path, exponential_gain(10.0, tau), stop=EDGE + 12 * tau)
    code, figures, stderr = run_cli("wake", tmp_path)
    assert code == 0, stderr

    # Within one RF period of the exact crossing
    period_ns = 1e9 / WAKE_FREQUENCY
    expected_ns = exponential_wake_ns(tau)
    assert figures["wake_ns"] == pytest.approx(expected_ns, abs=period_ns)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["drift_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["rdy_ns"] == pytest.approx(300.0, abs=0.05)
    assert figures["rdy_after_settled_ns"] == pytest.approx(300.0 - expected_ns, abs=period_ns)
    assert figures["rdy_gain_error_db"] == pytest.approx(20 * math.log10(1 - math.exp(-300e-9 / tau)), abs=0.01)


def test_rdy_before_the_gain_settles(tmp_path):
    write_wake(tmp_path, exponential_gain(10.0), ready_after=100e-9)
    code, figures, stderr = run_cli("wake", tmp_path)
    assert code == 0, stderr
    assert figures["rdy_ns"] == pytest.approx(100.0, abs=0.05)
    assert figures["rdy_after_settled_ns"] == pytest.approx(100.0 - exponential_wake_ns(), abs=1e9 / WAKE_FREQUENCY)
    assert figures["rdy_gain_error_db"] == pytest.approx(20 * math.log10(1 - math.exp(-2.0)), abs=0.01)


@pytest.mark.parametrize("step_db", [0.3, -0.3])
def test_settled_gain_is_the_last_100_ns(tmp_path, step_db):
    # A step 150 ns before the end of the record: the last 100 ns hold it all, the 100 ns before half of it
    stop = RECORD
    write_wake(tmp_path, lambda t: 10.0 * 10 ** (step_db / 20 * (t >= stop - 150e-9)))
    code, figures, stderr = run_cli("wake", tmp_path)
    assert code == 0, stderr
    assert figures["gain_db"] == pytest.approx(20.0 + step_db, abs=0.01)
    assert figures["drift_db"] == pytest.approx(step_db / 2, abs=0.01)


def test_wake_never_settles(tmp_path):
    write_wake(tmp_path, lambda t: 10.0 * np.maximum(((t - EDGE) / 1.6e-6) ** 2 * (t > EDGE), 1e-3))
    code, figures, stderr = run_cli("wake", tmp_path)
    assert code != 0
    assert figures == {}
    assert stderr.startswith("error:") and "never settled" in stderr


def test_wake_without_rdy_fails(tmp_path):
    # rdy would rise after the record ends, so it stays low throughout
    write_wake(tmp_path, exponential_gain(10.0), ready_after=2 * RECORD)
    code, figures, stderr = run_cli("wake", tmp_path)
    assert code != 0
    assert figures == {}
    assert stderr.startswith("error:") and "rdy never rises" in stderr


def test_wake_record_too_short(tmp_path):
    write_wake(tmp_path, exponential_gain(10.0), stop=EDGE + 150e-9, ready_after=100e-9)
    code, figures, stderr = run_cli("wake", tmp_path)
    assert code != 0
    assert figures == {}
    assert stderr.startswith("error:") and "before the enable edge" in stderr


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[: len(lines) // 2] + [lines[len(lines) // 2][:20]], "numbers for 5 columns"),
    (lambda lines: lines[:900] + [lines[900].replace("e-", "x-", 1)] + lines[901:], "not a number"),
    (lambda lines: [lines[0].replace("v(rdy)", "v(ready)")] + lines[1:], "v(rdy)"),
])
def test_damaged_wake_record_fails(tmp_path, damage, message):
    write_wake(tmp_path, exponential_gain(10.0))
    path = tmp_path / "wake.txt"
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    code, figures, stderr = run_cli("wake", tmp_path)
    assert code != 0
    assert figures == {}
    assert stderr.startswith("error:") and message in stderr


@pytest.mark.parametrize("centres, gains, edge, message", [
    ([0.0, 1e-9, 2e-9], [1.0, 2.0], 0.0, "matching lists"),
    (np.arange(500) * 1e-9, np.ones(500), None, "no enable edge"),
    (np.arange(500)[::-1] * 1e-9, np.ones(500), 0.0, "do not rise"),
    (np.arange(500) * 1e-9, np.r_[np.ones(499), np.nan], 0.0, "no output"),
])
def test_settling_refuses_broken_input(centres, gains, edge, message):
    with pytest.raises(MeasureError, match=message):
        wake.settling(centres, gains, edge)


# The model's wake tables and figures by the same rule
# bias_en at 5 ns, pre falling 153.8 ns later, and the gain 0.1 of settled during
# the precharge, then settling as 1 - 0.9 exp(-t / 20 ns) after pre falls.

MODEL_ENABLE = 5e-9
MODEL_RELEASE = 158.846e-9
MODEL_TAU = 20e-9
MODEL_H214 = complex(4.0, 3.0)


def write_model_wake(path, stop=400e-9):
    time = jittered_time(stop, 10e-12, seed=3)
    emf = emf_peak(-40.0) * np.sin(2 * np.pi * WAKE_FREQUENCY * time)
    since = np.maximum(time - MODEL_RELEASE, 0)
    factor = np.where(time < MODEL_RELEASE, 0.1, 1 - 0.9 * np.exp(-since / MODEL_TAU))
    factor = np.where(time < MODEL_ENABLE, 1e-4, factor)
    out = abs(MODEL_H214) * factor * emf
    bias_en = 1.8 * np.clip((time - MODEL_ENABLE) / 200e-12, 0, 1)
    pre = bias_en * (1 - np.clip((time - MODEL_RELEASE + 100e-12) / 200e-12, 0, 1))
    write_columns(path, ["time", "v(emf)", "v(out)", "v(bias_en)", "v(pre)"], [time, emf, out, bias_en, pre])


def test_model_wake_figures_follow_the_rule(tmp_path):
    write_model_wake(tmp_path / "model_wake.txt")
    figures = model_params.wake_tables(str(tmp_path / "model_wake.txt"), MODEL_H214)

    # Settled gain and drift from the known curve, and its crossing of the band below the settled gain
    def settling_db(since):
        return 20 * np.log10(1 - 0.9 * np.exp(-since / MODEL_TAU))

    end = 400e-9 - MODEL_RELEASE
    last = np.mean(settling_db(np.linspace(end - 100e-9, end, 1001)))
    before = np.mean(settling_db(np.linspace(end - 200e-9, end - 100e-9, 1001)))
    band = 1 - 10 ** ((last - BAND_DB) / 20)
    expected_ns = 1e9 * (MODEL_RELEASE - MODEL_ENABLE + MODEL_TAU * math.log(0.9 / band))

    gain_db = 20 * math.log10(2 * abs(MODEL_H214))
    assert figures["wake_ns"] == pytest.approx(expected_ns, abs=1e9 / WAKE_FREQUENCY)
    assert figures["settled_db"] == pytest.approx(gain_db + last, abs=0.01)
    assert figures["drift_db"] == pytest.approx(last - before, abs=0.01)
    assert last - before > 0.05
    ready = model_params.RDY_AFTER_PRE
    assert figures["rdy_gain_error_db"] == pytest.approx(settling_db(ready) - last, abs=0.01)
    assert abs(figures["precharge"][-1]) == pytest.approx(0.1, abs=0.005)
    assert abs(figures["settle"][-1]) == pytest.approx(1.0, abs=0.005)


def test_model_wake_record_ending_before_rdy_fails(tmp_path):
    write_model_wake(tmp_path / "model_wake.txt", stop=MODEL_RELEASE + 60e-9)
    with pytest.raises(MeasureError, match="before the time of rdy"):
        model_params.wake_tables(str(tmp_path / "model_wake.txt"), MODEL_H214)


# The model's wake run against the sequencer's counts

def test_model_wake_edges_follow_the_counts():
    pre_cycles = rtl_parameter("PRE_CYCLES")
    ready_cycles = rtl_parameter("READY_CYCLES")
    assert model_params.RDY_AFTER_PRE == pytest.approx((ready_cycles - pre_cycles) * PERIOD_NS * 1e-9, rel=1e-9)

    deck = (ROOT / "benches" / "model" / "model_wake.sp").read_text()
    match = re.search(r"^vpre pre_src 0 pwl\(0 0 (\S+)n 0 (\S+)n \{vdd\} (\S+)n \{vdd\} (\S+)n 0\)$", deck, re.MULTILINE)
    assert match, "no pre source of the expected shape in benches/model/model_wake.sp"
    rise, fall = (sum(float(value) for value in pair) / 2 for pair in (match.group(1, 2), match.group(3, 4)))
    assert fall - rise == pytest.approx((pre_cycles + 2) * PERIOD_NS, abs=0.05)

    bench = (ROOT / "benches" / "model" / "model_tb.sv").read_text()
    edges = re.findall(r"pre = \$realtime >= (\S+) && \$realtime < (\S+);", bench)
    assert len(edges) == 1, "no single pre edge in benches/model/model_tb.sv"
    assert float(edges[0][1]) - float(edges[0][0]) == pytest.approx((pre_cycles + 2) * PERIOD_NS, abs=0.1)
