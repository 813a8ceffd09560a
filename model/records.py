"""Table of the figures that a command bench printed in each of its run folders, for the recorded runs."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from measure import bench

SAMPLE = re.compile(r"sample_(\d+)")


def collect(folder, bench_name):
    """{run folder name: figures} of every run of the bench below a `signoff sim --out` folder. A run
    whose log holds no figure, or a figure line that is not a number, fails."""
    runs = sorted(Path(folder).glob(f"spec/{bench_name}/*/command.log"))
    if not runs:
        raise ValueError(f"no run of {bench_name} below {folder}")
    found = {}
    for log in runs:
        figures = bench.parse_figures(log.read_text())
        if not figures:
            raise ValueError(f"{log} holds no figure; the run failed")
        found[log.parent.name] = figures
    return found


def order(name):
    match = SAMPLE.search(name)
    return (re.sub(r"_?sample_\d+", "", name), int(match.group(1)) if match else 0)


def table(found, columns):
    names = sorted(found, key=order)
    width = max(len(name) for name in names)
    lines = [f"{'run':{width}s}  " + "  ".join(f"{column:>14s}" for column in columns)]
    for name in names:
        cells = []
        for column in columns:
            value = found[name].get(column)
            cells.append(f"{'-':>14s}" if value is None else f"{value:14.4g}")
        lines.append(f"{name:{width}s}  " + "  ".join(cells))
    return "\n".join(lines)


def spread(found, columns):
    lines = []
    for column in columns:
        values = np.array([figures[column] for figures in found.values() if column in figures])
        if len(values):
            lines.append(f"{column}: least {values.min():.4g}, greatest {values.max():.4g}, mean {values.mean():.4g}, "
                         f"sigma {values.std(ddof=1) if len(values) > 1 else 0.0:.4g} over {len(values)} runs")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of a signoff sim run")
    parser.add_argument("bench", help="the bench's name")
    parser.add_argument("--columns", required=True, help="figures to tabulate, with commas between them")
    args = parser.parse_args(argv)
    columns = args.columns.split(",")
    try:
        found = collect(args.folder, args.bench)
    except (ValueError, OSError) as error:
        return bench.fail("records", error)
    print(table(found, columns))
    print(spread(found, columns))
    return 0


if __name__ == "__main__":
    sys.exit(main())
