"""Running ngspice decks from the measurement scripts, and the figure lines they print."""

import numbers
import os
import re
import subprocess
import sys
from pathlib import Path

ERROR_LINE = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b")


class SimulationError(ValueError):
    """ngspice did not finish a deck."""


# RUN FOLDER AND ENVIRONMENT

def raw_path(given, name):
    """The raw file named on the command line, else the bench's own file in the run folder."""
    return given or os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def parse_with_raw(parser, argv, name):
    """Parses argv with an optional raw-file argument that defaults to name in the run folder."""
    parser.add_argument("raw", nargs="?", help=f"raw file (default: {name} in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    args.raw = raw_path(args.raw, name)
    return args


def settings():
    """What a deck written by a script takes from signoff. A missing variable raises KeyError."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"], "root": Path.cwd(),
            "vdd": vdd, "range_volts": vdd * float(os.environ.get("SIGNOFF_RANGE", "1"))}


# DECKS

def ip_drive(lo):
    """RF pins AC-grounded through the source and the LO at 0.3 V peak per side from 50 ohm, as the
    benches drive the whole IP."""
    return f"""Rrfp rfp_c 0 100
Rrfn rfn_c 0 100
Crfp rfp_c rfp 10p
Crfn rfn_c rfn 10p
Vlop lop_src 0 sin(0 0.3 {lo} 0 0 0)
Vlon lon_src 0 sin(0 0.3 {lo} 0 0 180)
Rlop lop_src lop 50
Rlon lon_src lon 50"""


def run_deck(folder, name, text, timeout, strict=False):
    """Writes name.sp in folder, runs ngspice on it in batch mode and keeps its output in name.log.

    ngspice exits 0 after an error inside a control block, so with strict an Error or Fatal line in
    its output fails the run as well."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {timeout} s on {deck}") from None
    log = folder / f"{name}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or (strict and ERROR_LINE.search(run.stdout + run.stderr)):
        raise SimulationError(f"ngspice failed; see {log}")


# FIGURE LINES

def print_figures(figures, form=".6g"):
    """Prints a 'name = value' line for each figure and returns main's exit code. Whole numbers are
    printed as they are."""
    for name, value in figures.items():
        if isinstance(value, numbers.Integral):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:{form}}")
    return 0


def parse_figures(text):
    """The figures of the 'name = value' lines in text. A value that is not a number raises ValueError."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return figures


def fail(tool, error):
    """Reports why there is no figure on stderr and returns main's exit code."""
    print(f"{tool}: {error}", file=sys.stderr)
    return 1


def no_figure(tool, reason):
    """Says on stdout why the row has no figure, which is a finished measurement."""
    print(f"{tool}: no figure, because {reason}")
    return 0
