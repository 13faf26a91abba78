"""Noise figure of the balanced output with M2's and M3's gate resistance drawn into the run's core netlist."""

import sys

from benches.gate_noise import driver
from measure import main


def measure(folder):
    return driver.measure(folder, "benches/balanced/ac.sp")


if __name__ == "__main__":
    sys.exit(main(measure))
