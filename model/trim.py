"""Slope-trim search of one mismatch sample on the real-number model.

The LO driver is captured at codes -4, 0 and +3 of each pair with the other pair at 0. The model gives
the IM2 phasor at each, and each pair's IM2 per code is taken as the chord from -4 to +3. The IM2 is not
linear in the code within half a step (make iip2-trim records it over all eight codes), so the chord is
a guide only. The code pair whose linear prediction leaves the least IM2 is then confirmed with a driver
transient at that joint code and a model run on its gates. On a miss the confirmed point joins the fit
and the search runs again.

With --at search=2 every code of each pair is captured and all 64 code pairs are run on the model
(make iip2-trim), and with --at search=0 the bench stops at the model's untrimmed figures and their
quasi-static reading (make model), because the model bench itself runs only at the nominal sample.
"""

import argparse
import itertools
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import bench, rawfile
from measure.im2 import plot_run
from measure.lowave import code_label
from measure.spectrum import MeasureError
from . import extract, model
from .model import LO, RF1, RF2, SETTLE, STOP, tone_amplitude
from .model_tables import TableError

CODES = tuple(range(-4, 4))
EDGES = (-4, 3)
MISS_DB = 3.0
SEARCHES = 3


@dataclass
class Point:
    im2: complex      # IF volts at the beat, phase against the RF beat
    iip2_dbm: float
    offset_mv: float  # mean differential IF level


def model_point(folder, tables, gates_a, gates_b, name):
    """The model's IM2 at one code pair. The output (9 MB) is removed once read, because a full search
    makes 64 of them for every sample."""
    amplitude = tone_amplitude()
    output, plot = model.checked_run(folder, tables, gates_a, gates_b, name, amplitude, amplitude, STOP)
    run = plot_run(plot, LO, RF1, RF2, SETTLE)
    levels = model.if_levels(plot)
    output.unlink()
    return Point(run.im2, run.iip2_dbm(), (levels[0] - levels[1]) * 1e3), run


def fit(points):
    """Least-squares IM2 = base + a step_a + b step_b over the measured {(a, b): Point}."""
    keys = list(points)
    matrix = np.array([[1, a, b] for a, b in keys], dtype=complex)
    values = np.array([points[key].im2 for key in keys])
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return solution


def best(solution, tried):
    """The untried code pair whose linear prediction leaves the least IM2."""
    base, step_a, step_b = solution
    left = {(a, b): abs(base + a * step_a + b * step_b) for a in CODES for b in CODES if (a, b) not in tried}
    return min(left, key=left.get), left


def linearity(points, pair):
    """How far code 0 lies from the chord through the edge codes, as a share of the chord's step."""
    low, high = [points[(code, 0) if pair == "a" else (0, code)].im2 for code in EDGES]
    step = (high - low) / (EDGES[1] - EDGES[0])
    middle = low - EDGES[0] * step
    return abs(points[0, 0].im2 - middle) / abs(step) if abs(step) > 0 else float("inf")


def search(folder, settings, timing):
    states = [(0, 0)] + [(code, 0) for code in EDGES] + [(0, code) for code in EDGES]
    extract.extract(folder, settings, states, timing)
    points = {}
    start = time.perf_counter()
    for code_a, code_b in states:
        gates_a, gates_b = extract.gate_files(folder, code_a, code_b)
        points[code_a, code_b], fundamental = model_point(folder, folder / "tables", gates_a, gates_b,
                                                          f"model_{code_a}_{code_b}")
    timing.add("model_s", start)
    base = points[0, 0]

    # chosen joint code, confirmed on its own driver transient
    tried, confirmed, searches = set(), None, 0
    fitted = dict(points)
    while searches < SEARCHES:
        searches += 1
        solution = fit(fitted)
        (code_a, code_b), left = best(solution, tried)
        predicted = fundamental.iip2_dbm(left[code_a, code_b])
        tried.add((code_a, code_b))
        if (code_a, code_b) == (0, 0):
            point = base
        else:
            place = folder / f"confirm_{searches}"
            place.mkdir(exist_ok=True)
            start = time.perf_counter()
            extract.capture_gates(place, settings, [(code_a, code_b)], timing)
            gates_a, gates_b = extract.gate_files(place, code_a, code_b, joint=True)
            point, _ = model_point(place, folder / "tables", gates_a, gates_b, "model")
            timing.add("confirm_s", start)
        if confirmed is None or point.iip2_dbm > confirmed[1].iip2_dbm:
            confirmed = ((code_a, code_b), point, predicted)
        if point.iip2_dbm >= predicted - MISS_DB:
            break
        fitted[code_a, code_b] = point
    (code_a, code_b), point, predicted = confirmed
    step_a, step_b = solution[1], solution[2]
    return {"iip2_untrimmed_dbm": base.iip2_dbm, "iip2_trimmed_dbm": point.iip2_dbm, "iip2_predicted_dbm": predicted,
            "code_a": code_a, "code_b": code_b, "searches": searches,
            "im2_untrimmed_uv": abs(base.im2) * 1e6, "im2_trimmed_uv": abs(point.im2) * 1e6,
            "step_a_uv": abs(step_a) * 1e6, "step_b_uv": abs(step_b) * 1e6,
            "step_angle_deg": float(np.degrees(np.angle(step_b / step_a))) if abs(step_a) > 0 else float("nan"),
            "linear_a": linearity(points, "a"), "linear_b": linearity(points, "b"),
            "if_offset_untrimmed_mv": base.offset_mv, "if_offset_mv": point.offset_mv}


def full(folder, settings, timing):
    """Every code of each pair captured, all 64 code pairs on the model, each pair's IM2 over its codes."""
    states = [(0, 0)] + [(code, 0) for code in CODES if code] + [(0, code) for code in CODES if code]
    extract.extract(folder, settings, states, timing)
    points = {}
    start = time.perf_counter()
    for code_a, code_b in itertools.product(CODES, CODES):
        gates_a, gates_b = extract.gate_files(folder, code_a, code_b)
        points[code_a, code_b], fundamental = model_point(folder, folder / "tables", gates_a, gates_b,
                                                          f"model_{code_a}_{code_b}")
    timing.add("model_s", start)
    chosen = max(points, key=lambda key: points[key].iip2_dbm)
    figures = {"iip2_untrimmed_dbm": points[0, 0].iip2_dbm, "iip2_trimmed_dbm": points[chosen].iip2_dbm,
               "code_a": chosen[0], "code_b": chosen[1], "if_offset_untrimmed_mv": points[0, 0].offset_mv,
               "if_offset_mv": points[chosen].offset_mv}
    for pair in "ab":
        for code in CODES:
            point = points[(code, 0) if pair == "a" else (0, code)]
            label = code_label(code)
            figures[f"im2_{pair}_{label}_re_uv"] = point.im2.real * 1e6
            figures[f"im2_{pair}_{label}_im_uv"] = point.im2.imag * 1e6
    with open(folder / "grid.csv", "w") as stream:
        stream.write("code_a,code_b,im2_re_uv,im2_im_uv,iip2_dbm,if_offset_mv\n")
        for (code_a, code_b), point in sorted(points.items()):
            stream.write(f"{code_a},{code_b},{point.im2.real * 1e6:.6g},{point.im2.imag * 1e6:.6g},{point.iip2_dbm:.6g},{point.offset_mv:.6g}\n")
    return figures


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        settings = bench.settings()
        mode = int(float(os.environ.get("SIGNOFF_SEARCH", 1)))
        if mode not in (0, 1, 2):
            raise ValueError(f"search={mode} is none of 0 (model only), 1 (chord search) and 2 (all 64 pairs)")
    except (KeyError, ValueError) as error:
        return bench.fail("trim", f"the sign-off environment is incomplete: {error}")
    timing = extract.Timing()
    start = time.perf_counter()
    try:
        if mode == 0:
            figures = model.run_bench(folder, settings, compare=False)
        else:
            figures = (search if mode == 1 else full)(folder, settings, timing)
    except (extract.ExtractError, TableError, MeasureError, bench.SimulationError, rawfile.RawError, KeyError, OSError) as error:
        return bench.fail("trim", error)
    timing.add("total_s", start)
    print("trim: IIP2 of the real-number model on tables and gate waveforms of this corner and sample; "
          "the trimmed figure is the model on a driver transient at the chosen joint code")
    return bench.print_figures({**figures, **timing.seconds})


if __name__ == "__main__":
    sys.exit(main())
