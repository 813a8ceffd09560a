"""Phase margin of a loop from its return ratio.

The margin is 180 degrees plus the phase of the return ratio where its magnitude first falls through 1.
Nothing is printed when there is no such crossing or when the loop is not a negative-feedback loop at
low frequency, so that the row has no figure.
"""

import argparse
import sys

import numpy as np

from . import bench, rawfile


class NoMargin(Exception):
    pass


def phase_margin(frequency, ratio):
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies are not a rising sweep")
    magnitude = np.abs(ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if abs(phase[0]) > 90:
        raise NoMargin(f"the return ratio starts at {phase[0]:.0f} degrees, so the loop is not negative feedback at {frequency[0]:.3g} Hz")
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] < 1 or not len(falls):
        raise NoMargin("the return ratio never falls through unity")
    index = falls[0]
    where = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    crossing_phase = phase[index] + where * (phase[index + 1] - phase[index])
    crossing = np.exp(np.log(frequency[index]) + where * (np.log(frequency[index + 1]) - np.log(frequency[index])))
    return 180.0 + crossing_phase, crossing, magnitude[0]


def main(argv=None):
    path = bench.parse_with_raw(argparse.ArgumentParser(description=__doc__), argv, "loop.raw").raw
    try:
        plot = rawfile.last(path)
        if not plot.complex:
            raise ValueError(f"{path} holds no complex sweep")
        margin, crossing, gain = phase_margin(np.real(plot["frequency"]), plot["tloop"])
    except NoMargin as reason:
        return bench.no_figure("loop", reason)
    except (rawfile.RawError, KeyError, ValueError, OSError) as error:
        return bench.fail("loop", error)
    print(f"loop: unity crossing at {crossing / 1e6:.4g} MHz, low-frequency return ratio {gain:.3g}")
    return bench.print_figures({"phase_margin_deg": margin})


if __name__ == "__main__":
    sys.exit(main())
