"""Duty error of each switch pair's differential LO at code 0, from the crossing phases.

The rising and falling zero crossings of LOAP-LOAN (pair A) and LOBN-LOBP (pair B) in the settled
window are taken as phases of the LO period and averaged on the circle. The duty is the falling phase
less the rising phase, modulo one period, and its error is given in ps against half a period. The
crossing level is the mean gate voltage at the crossing instants, as a share of VDD, and the slew is
that of the differential gate voltage there.
"""

import argparse
import sys

import numpy as np

from . import bench, rawfile
from .startup import crossings

LO = 431.92e6
WINDOW = (150e-9, 250e-9)
PAIRS = (("a", "loap", "loan"), ("b", "lobn", "lobp"))


def circular_mean(phases):
    vector = np.mean(np.exp(2j * np.pi * np.asarray(phases)))
    if abs(vector) < 0.9:
        raise ValueError("the crossings do not repeat at one phase of the LO period")
    return float(np.angle(vector) / (2 * np.pi))


def timing(time, difference, start, stop, frequency=LO):
    """Rising and falling phases (shares of the period) and the duty of a differential wave."""
    inside = (time >= start) & (time <= stop)
    span, values = time[inside], difference[inside]
    if len(span) < 2 or np.any(np.diff(span) <= 0) or not np.all(np.isfinite(values)):
        raise ValueError("the window holds no usable samples")
    rises = crossings(span, values, 0.0, True)
    falls = crossings(span, values, 0.0, False)
    periods = (stop - start) * frequency
    if len(rises) < 0.8 * periods or len(falls) < 0.8 * periods or len(rises) > 1.2 * periods + 1 or len(falls) > 1.2 * periods + 1:
        raise ValueError(f"{len(rises)} rising and {len(falls)} falling crossings in {periods:.0f} periods")
    rise = circular_mean(rises * frequency)
    fall = circular_mean(falls * frequency)
    return rise, fall, (fall - rise) % 1.0


def duty_errors(time, gates, vdd, start, stop, frequency=LO):
    figures = {}
    for pair, one, other in PAIRS:
        for name in (one, other):
            wave = gates[name][(time >= start) & (time <= stop)]
            if len(wave) == 0 or np.max(wave) < 0.9 * vdd or np.min(wave) > 0.1 * vdd:
                raise ValueError(f"{name} does not swing from 10% to 90% of VDD")
        difference = gates[one] - gates[other]
        _, _, duty = timing(time, difference, start, stop, frequency)
        figures[f"duty_err_{pair}_ps"] = (duty - 0.5) / frequency * 1e12
        inside = (time >= start) & (time <= stop)
        places = np.concatenate([crossings(time[inside], difference[inside], 0.0, going) for going in (True, False)])
        figures[f"cross_{pair}_share"] = float(np.mean(np.interp(places, time[inside], gates[one][inside]))) / vdd
        slope = np.abs(np.gradient(difference[inside], time[inside]))
        figures[f"slew_{pair}_v_per_ps"] = float(np.mean(np.interp(places, time[inside], slope))) * 1e-12
    return figures


def main(argv=None):
    path = bench.parse_with_raw(argparse.ArgumentParser(description=__doc__), argv, "lodrv_duty.raw").raw
    try:
        plot = rawfile.last(path, "transient")
        time = plot["time"]
        vdd = float(np.median(plot["vsupply"]))
        if not vdd > 0 or time[-1] < WINDOW[1] * 0.999:
            raise ValueError(f"{path} ends at {time[-1] * 1e9:.0f} ns, before the window")
        figures = duty_errors(time, {name: plot[name] for name in ("loap", "loan", "lobp", "lobn")}, vdd, *WINDOW)
    except (rawfile.RawError, KeyError, ValueError, IndexError, OSError) as error:
        return bench.fail("lodrv", error)
    return bench.print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
