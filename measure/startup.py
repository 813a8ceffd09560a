"""Settling time of the quad gates after a supply ramp.

A gate counts as settled from the first LO cycle after which every cycle swings at least 90% of VDD
and keeps its duty within 1% of the steady duty, taken from the last 20% of the run. Nothing is
printed when a gate never settles, so that the row has no figure.
"""

import argparse
import os
import sys

import numpy as np

from . import bench, rawfile

GATES = ("loap", "loan", "lobp", "lobn")
LIMIT_NS = 1000.0


class NeverSettles(Exception):
    pass


def crossings(time, values, level, rising):
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising:
        index = index[above[index + 1]]
    else:
        index = index[~above[index + 1]]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycles(time, values, level):
    """(start, duty, swing) of each whole cycle, a cycle running from one rising crossing to the next."""
    rises = crossings(time, values, level, True)
    falls = crossings(time, values, level, False)
    found = []
    for start, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < end)]
        if len(fall) != 1:
            found.append((start, np.nan, 0.0))
            continue
        inside = (time >= start) & (time <= end)
        swing = np.max(values[inside]) - np.min(values[inside])
        found.append((start, (fall[0] - start) / (end - start), swing))
    return np.array(found).reshape(-1, 3)


def settle_time(time, gates, supply, ramp_end, tolerance=0.01, swing_share=0.9):
    """Seconds from the end of the ramp until every gate has settled."""
    stop = time[-1]
    if stop - ramp_end < 3 * LIMIT_NS * 1e-9:
        raise ValueError(f"the run lasts {(stop - ramp_end) * 1e9:.0f} ns after the ramp, under three times the {LIMIT_NS:.0f} ns limit")
    steady_from = stop - 0.2 * (stop - ramp_end)
    settled = ramp_end
    for name, values in gates.items():
        table = cycles(time, values, supply / 2)
        table = table[table[:, 0] >= ramp_end]
        tail = table[table[:, 0] >= steady_from]
        if len(tail) < 10 or np.any(np.isnan(tail[:, 1])):
            raise NeverSettles(f"{name} does not switch steadily in the last 20% of the run")
        steady = np.mean(tail[:, 1])
        good = (table[:, 2] >= swing_share * supply) & (np.abs(table[:, 1] - steady) <= tolerance)
        if not good[-1] or not np.all(good[table[:, 0] >= steady_from]):
            raise NeverSettles(f"{name} is not settled at the end of the run")
        bad = np.nonzero(~good)[0]
        first = table[bad[-1] + 1, 0] if len(bad) else table[0, 0]
        settled = max(settled, first)
    return settled - ramp_end


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ramp-end", type=float, required=True, help="end of the supply ramp, s")
    args = bench.parse_with_raw(parser, argv, "startup.raw")
    # a late LO or IREF, as the deck's parameters lo_start and iref_start, moves the start of the count
    late_lo = float(os.environ.get("SIGNOFF_LO_START", 0))
    late_iref = float(os.environ.get("SIGNOFF_IREF_START", 0))
    start = max(args.ramp_end, late_lo, late_iref + args.ramp_end)
    try:
        plot = rawfile.last(args.raw, "transient")
        supply = float(plot["vsupply"][-1])
        seconds = settle_time(plot["time"], {name: plot[name] for name in GATES}, supply, start)
    except NeverSettles as reason:
        return bench.no_figure("startup", reason)
    except (rawfile.RawError, KeyError, ValueError, IndexError, OSError) as error:
        return bench.fail("startup", error)
    return bench.print_figures({"settle_ns": seconds * 1e9})


if __name__ == "__main__":
    sys.exit(main())
