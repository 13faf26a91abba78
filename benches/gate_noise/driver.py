"""Noise figure with M2's and M3's gate resistance drawn into the run's core netlist."""

import os
import sys

from measure import MeasureError, main
from measure import bench_run, noise

# The gate nets sit inside the core, where no element outside it is equivalent, so
# this run draws each resistor into a copy of the run's own core netlist, schematic or
# extracted. Values from the drawn geometry, in kit poly so that they follow the sheet corner:
# M2, gate on vcas: drawn as M1, 96 gates of 5 x 0.15 um on poly bars at both ends with
# two licons a gate end, 1.98 ohm (derived beside xrg1 in the lna_rf cell).
# M3, gate on g2: 30 gates of 5 x 0.25 um on poly bars at both ends, the bars split
# around the replica's four gates. W/12L = 1.67 squares a gate plus a 0.11 um stem of
# 0.44 squares at each end (half of it, ends in parallel), 1.89 squares, 0.0629 for 30
# (w/l 15.90, and the kit narrows w by 0.056 um), 3.03 ohm at 48.2 ohm/sq. Heads: 116
# licons of 152 ohm from the bars to the ring, 1.31 ohm. The met1 ring is fed from its
# top right corner alone and adds about 0.9 ohm (a resistor network of the ring at
# 0.125 ohm/sq), so r = 2.21 ohm and 5.24 ohm in all.
# Each device is found by its channel on the core's own port: M2 is the one nfet on d1
# and M3 the one pfet on d2, in either netlist, leaving out dummies shorted across it.
GATE_RESISTORS = (
    ("sky130_fd_pr__nfet_01v8", "d1", "xrg2", "w=30.59 l=1 r=0.40"),
    ("sky130_fd_pr__pfet_01v8", "d2", "xrg3", "w=15.96 l=1 r=2.21"),
)


def with_gate_resistor(lines, model, channel, resistor, size):
    """The netlist with one device's gate moved onto a new net behind a kit poly resistor."""
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if (len(words) > 5 and words[0][0] in "Xx" and words[5] == model and channel in (words[1], words[3])
                and words[1] != words[3]):
            found.append(index)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} {model} devices have a channel on {channel}, expected one")
    words = lines[found[0]].split()
    gate = words[2]
    words[2] = f"{gate}_gate"
    lines[found[0]] = " ".join(words)
    lines.insert(found[0] + 1, f"{resistor} {gate} {gate}_gate sky130_fd_pr__res_generic_po {size}")


def write_core(folder, with_gates):
    """The run's core netlist, with M2's and M3's gate resistance drawn in when asked."""
    path = os.path.join(folder, "cells.spice")
    with open(path, encoding="ascii") as handle:
        lines = handle.read().splitlines()
    if with_gates:
        for gate in GATE_RESISTORS:
            with_gate_resistor(lines, *gate)
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def noise_figure(folder):
    with open(os.path.join(folder, "ac.log"), encoding="ascii", errors="replace") as handle:
        text = handle.read()
    return noise.noise_figure_db(noise.printed_value(text, "nf_sout"), noise.printed_value(text, "nf_habs"))


def measure(folder, deck="benches/ac/ac.sp"):
    figures = {}
    for label, with_gates in (("nf_db", False), ("nf_gates_db", True)):
        run = os.path.join(folder, label)
        os.makedirs(run, exist_ok=True)
        bench_run.prepare(run)
        write_core(run, with_gates)
        bench_run.run_deck(run, deck)
        figures[label] = noise_figure(run)
    figures["nf_added_db"] = figures["nf_gates_db"] - figures["nf_db"]
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
