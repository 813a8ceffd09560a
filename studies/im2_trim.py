"""IM2 of transistor two-tone runs as phasors, and what one trim step of each pair does to it.

The runs are those of `signoff sim ... twotone --samples N --at code_a=0,1 --at code_b=0,1`: every
sample at code 0 and at one step of each pair. The IM2 tone at the beat of the two RF tones is taken
as a phasor against the phase of that beat at the RF pins, so runs with the same sources compare.
For each sample the change per code of each pair is a phasor, and the best code pair is the one whose
linear prediction leaves the least IM2.
"""

import argparse
import cmath
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import bench, rawfile
from measure.im2 import Run, plot_run, read_run
from measure.spectrum import MeasureError, dbm_200

CODES = range(-4, 4)
NAME = re.compile(r"code_a_(?P<a>-?\d+)(?:\.0)?_code_b_(?P<b>-?\d+)(?:\.0)?.*?(?:_sample_(?P<sample>\d+))?$")


def collect(folder, raw_name, lo, rf1, rf2, settle):
    """{sample: {(code_a, code_b): Run}} from the run folders below folder."""
    found = {}
    for path in sorted(Path(folder).glob(f"*/{raw_name}")):
        match = NAME.search(path.parent.name)
        if not match:
            raise MeasureError(f"{path.parent.name} does not name its codes")
        sample = int(match["sample"] or 0)
        found.setdefault(sample, {})[int(match["a"]), int(match["b"])] = read_run(path, lo, rf1, rf2, settle)
    if not found:
        raise MeasureError(f"no {raw_name} below {folder}")
    return found


@dataclass
class Sample:
    untrimmed_dbm: float
    step_a: complex
    step_b: complex
    angle_deg: float      # of pair B's step against pair A's
    weight: float         # |step B| / |step A|
    codes: tuple
    trimmed_dbm: float
    superposition: float  # |P11 - (P00 + step A + step B)| / |P00|, nan without the run at (1, 1)


def analyse(runs):
    """One sample's runs at (0, 0), (1, 0) and (0, 1), and (1, 1) if present."""
    for key in ((0, 0), (1, 0), (0, 1)):
        if key not in runs:
            raise MeasureError(f"the run at codes {key} is missing")
    base = runs[0, 0]
    step_a = runs[1, 0].im2 - base.im2
    step_b = runs[0, 1].im2 - base.im2
    if abs(step_a) == 0 or abs(step_b) == 0:
        raise MeasureError("a trim step leaves the IM2 exactly unchanged")
    left = {(a, b): base.im2 + a * step_a + b * step_b for a in CODES for b in CODES}
    codes = min(left, key=lambda key: abs(left[key]))
    superposition = math.nan
    if (1, 1) in runs:
        superposition = abs(runs[1, 1].im2 - (base.im2 + step_a + step_b)) / abs(base.im2)
    angle = math.degrees(cmath.phase(step_b / step_a))
    return Sample(base.iip2_dbm(), step_a, step_b, angle, abs(step_b) / abs(step_a), codes,
                  base.iip2_dbm(left[codes]), superposition)


def report(samples):
    lines = ["sample  IIP2 code 0  step A (uV, deg)   step B (uV, deg)   B/A    angle  codes (A, B)  IIP2 predicted  superposition"]
    for number, result in sorted(samples.items()):
        def polar(value):
            return f"{abs(value) * 1e6:7.3f} {math.degrees(cmath.phase(value)):7.1f}"
        lines.append(f"{number:6d}  {result.untrimmed_dbm:8.2f} dBm  {polar(result.step_a)}    {polar(result.step_b)}    "
                     f"{result.weight:5.3f}  {result.angle_deg:6.1f}  {result.codes[0]:+d}, {result.codes[1]:+d}        "
                     f"{result.trimmed_dbm:8.2f} dBm   {result.superposition:.3f}")
    return "\n".join(lines)


SAME_PHASE_DEG = 30.0
FINE_WEIGHT = 1 / 8  # pair B's eight codes fill one step of pair A


def summary(samples):
    """Plain answers: do the pairs act on the same IM2, pair B's weight, the code pairs needed."""
    ordered = sorted(samples.items())
    same = [number for number, result in ordered if abs(result.angle_deg) <= SAME_PHASE_DEG]
    other = [f"{number} ({result.angle_deg:.0f} deg)" for number, result in ordered if number not in same]
    weights = np.array([result.weight for _, result in ordered])
    edge = [number for number, result in ordered if min(result.codes) == CODES[0] or max(result.codes) == CODES[-1]]
    lines = [
        f"same IM2: the steps of the two pairs lie within {SAME_PHASE_DEG:.0f} deg of each other in "
        f"{len(same)} of {len(ordered)} samples" + (f"; not in sample {', '.join(other)}" if other else ""),
        f"weight of pair B: {weights.min():.3f} to {weights.max():.3f} of pair A's step (median {np.median(weights):.3f}), "
        f"against the {FINE_WEIGHT:.3f} that lets its eight codes fill one step of pair A",
        "code pairs needed (A, B): " + "; ".join(f"sample {number} {result.codes[0]:+d}, {result.codes[1]:+d}"
                                                  for number, result in ordered),
        f"at the edge of the code range in {len(edge)} of {len(ordered)} samples, where the offset may lie beyond the trim's reach",
    ]
    if any(math.isnan(result.superposition) for _, result in ordered):
        lines.append("superposition: nan where no run at codes (1, 1) was made, so it is not checked there")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the bench's folder of runs, e.g. build/im2/spec/twotone")
    parser.add_argument("--raw", default="twotone.raw", help="raw file name in each run folder")
    parser.add_argument("--lo", type=float, required=True)
    parser.add_argument("--rf", type=float, required=True)
    parser.add_argument("--rf2", type=float, required=True)
    parser.add_argument("--settle", type=float, default=0.3e-6)
    args = parser.parse_args(argv)
    try:
        runs = collect(args.folder, args.raw, args.lo, args.rf, args.rf2, args.settle)
        samples = {number: analyse(mine) for number, mine in runs.items()}
    except (MeasureError, rawfile.RawError, KeyError, OSError) as error:
        return bench.fail("im2_trim", error)
    print(report(samples))
    print(summary(samples))
    return 0


if __name__ == "__main__":
    sys.exit(main())
