"""Noise figure from the output noise density and gain that a .noise deck prints."""

import math
import os
import re
import sys

from measure import MeasureError, main

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 50.0


def noise_figure_db(output_density, gain):
    """NF of a stage from its output noise density (V^2/Hz, noiseless source) and its gain from the EMF."""
    factor = 1 + output_density / (4 * BOLTZMANN * T0 * SOURCE_OHMS * gain ** 2)
    return 10 * math.log10(factor)


def printed_value(text, name):
    pattern = re.compile(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(.*?)[ \t]*$", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(text)
    if not found:
        raise MeasureError(f"no line '{name} = <number>' in the log")
    values = []
    for field in found:
        try:
            values.append(float(field))
        except ValueError:
            raise MeasureError(f"{name} is not a number: {field!r}") from None
    if any(value != values[-1] for value in values):
        raise MeasureError(f"{name} is printed with different values: {', '.join(found)}")
    value = values[-1]
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be a positive number, got {found[-1]}")
    return value


def measure(folder):
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such log")
    with open(path, "r", encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    density = printed_value(text, "nf_sout")
    gain = printed_value(text, "nf_habs")
    return {"nf_db": noise_figure_db(density, gain)}


if __name__ == "__main__":
    sys.exit(main(measure))
