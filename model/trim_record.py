"""Record of make iip2-trim: IIP2 before and after the best of all 64 code pairs on the model, and how
linear each pair's IM2 is over its eight codes."""

import argparse
import sys

import numpy as np

from measure import bench
from measure.lowave import code_label
from .records import collect, order

CODES = tuple(range(-4, 4))


def pair_im2(figures, pair):
    """IM2 phasors (uV) of one pair over its eight codes, the other pair at 0."""
    values = []
    for code in CODES:
        label = code_label(code)
        values.append(complex(figures[f"im2_{pair}_{label}_re_uv"], figures[f"im2_{pair}_{label}_im_uv"]))
    return np.array(values)


def nonlinearity(values):
    """Largest distance of a code's IM2 from the least-squares line over the codes, as a share of one
    code's step, and the step itself (uV)."""
    matrix = np.vstack([np.ones(len(CODES)), np.array(CODES, float)]).T
    solution, *_ = np.linalg.lstsq(matrix.astype(complex), values, rcond=None)
    step = abs(solution[1])
    if step == 0:
        return float("inf"), 0.0
    return float(np.max(np.abs(values - matrix @ solution)) / step), float(step)


def report(folder):
    found = collect(folder, "trim")
    lines = [f"== {folder}",
             "run                      IIP2 code 0  IIP2 best   codes    IF offset (mV)   step A (uV)  nonlin A  step B (uV)  nonlin B"]
    untrimmed, trimmed, worst = [], [], {"a": [], "b": []}
    for name in sorted(found, key=order):
        figures = found[name]
        shares = {}
        for pair in "ab":
            shares[pair] = nonlinearity(pair_im2(figures, pair))
        for pair in "ab":
            worst[pair].append(shares[pair])
        untrimmed.append(figures["iip2_untrimmed_dbm"])
        trimmed.append(figures["iip2_trimmed_dbm"])
        lines.append(f"{name:24s} {figures['iip2_untrimmed_dbm']:8.2f}  {figures['iip2_trimmed_dbm']:8.2f}   "
                     f"{int(figures['code_a']):+d}, {int(figures['code_b']):+d}   {figures['if_offset_untrimmed_mv']:6.2f} -> "
                     f"{figures['if_offset_mv']:6.2f}   {shares['a'][1]:9.3f}  {shares['a'][0]:8.3f}  "
                     f"{shares['b'][1]:9.3f}  {shares['b'][0]:8.3f}")
    lines.append(f"worst IIP2 at code 0 {min(untrimmed):.2f} dBm, worst after the best code pair {min(trimmed):.2f} dBm, "
                 f"{sum(value >= 50 for value in trimmed)} of {len(trimmed)} samples at +50 dBm or more")
    for pair in "ab":
        distances = np.array([share for share, _ in worst[pair]])
        steps = np.array([step for _, step in worst[pair]])
        lines.append(f"pair {pair.upper()}: step {steps.min():.3f} to {steps.max():.3f} uV per code (median {np.median(steps):.3f}); "
                     f"largest distance of a code's IM2 from the pair's straight line {distances.min():.2f} to {distances.max():.2f} "
                     f"of one step (median {np.median(distances):.2f}), so the IM2 per code is "
                     + ("linear within half a step" if distances.max() <= 0.5 else "not linear within half a step"))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="--out folders of `signoff sim ... trim --at search=2`")
    args = parser.parse_args(argv)
    try:
        print("\n\n".join(report(folder) for folder in args.folders))
    except (ValueError, KeyError, OSError) as error:
        return bench.fail("trim_record", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
