"""Model bench of the balanced output: the same model with its parameters from the balanced transistor runs."""

import sys

from benches.model import driver
from measure import main

DECKS = ["benches/balanced/model_ac.sp", "benches/balanced/model_ramp.sp", "benches/balanced/model_wake.sp"]


def measure(folder):
    return driver.measure(folder, DECKS, "benches/balanced/compress.sp")


if __name__ == "__main__":
    sys.exit(main(measure))
