"""Figure extraction from the benches' ngspice output."""

import math
import os
import sys

# Keep numpy's BLAS to one thread, because the fits are tiny and benches run side by side.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")


class MeasureError(Exception):
    pass


def run_folder(argv):
    if len(argv) > 2:
        raise MeasureError("expected one run folder, got " + " ".join(argv[1:]))
    if len(argv) == 2:
        return argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
    return folder


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number ({value})")
        text = f"{value:.4f}"
        if float(text) == 0.0:
            text = f"{0.0:.4f}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


def main(measure, argv=None):
    """Run one extraction as a command and turn every failure into an error line and exit status."""
    argv = sys.argv if argv is None else argv
    try:
        folder = run_folder(argv)
        text = format_figures(measure(folder))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"error: {error.strerror or error}: {error.filename or ''}".rstrip(": "), file=sys.stderr)
        return 1
    except Exception as error:
        print(f"error: extraction crashed ({type(error).__name__}: {error})", file=sys.stderr)
        return 2
    print(text)
    return 0
