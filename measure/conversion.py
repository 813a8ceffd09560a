"""Conversion gain, supply power and transconductor headroom of a conv run."""

import argparse
import sys

import numpy as np

from . import bench, rawfile
from .spectrum import MeasureError, mean, require_tone, two_tone, window


def single_tone(plot, lo, rf, settle):
    if not rf > lo:
        raise MeasureError(f"the RF ({rf / 1e6:.4f} MHz) must lie above the LO ({lo / 1e6:.4f} MHz)")
    time = plot["time"]
    if_frequency = rf - lo
    start, stop = window(time, settle, 1.0 / if_frequency)
    output = require_tone(time, plot["vif"], if_frequency, start, stop, "the IF")
    rf_at_pins = require_tone(time, plot["vrf"], rf, start, stop, "the RF")
    lo_start, lo_stop = window(time, start, 1.0 / lo, stop)
    power = mean(time, plot["isupply"] * plot["vsupply"], lo_start, lo_stop)
    inside = (time >= start) & (time <= stop)
    least_vds = min(np.min(plot["vds_m1"][inside]), np.min(plot["vds_m2"][inside]))
    return {"gain_db": 20 * np.log10(output / rf_at_pins), "power_mw": power * 1e3, "min_vds_gm_v": least_vds}


def figures(plot, lo, rf, rf2, settle):
    """The conv figures of a single-tone run, or gain, IIP3 and IIP2 of a two-tone run when rf2 is given."""
    if rf2 is None:
        return single_tone(plot, lo, rf, settle)
    result = two_tone(plot["time"], plot["vrf"], plot["vif"], lo, rf, rf2, settle)
    return {"gain_db": result.gain_db, "iip3_dbm": result.iip3_dbm, "iip2_dbm": result.iip2_dbm}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", help="raw file (default: conv.raw, or twotone.raw with --rf2, in $SIGNOFF_DIR)")
    parser.add_argument("--lo", type=float, required=True, help="LO frequency, Hz")
    parser.add_argument("--rf", type=float, required=True, help="RF tone, Hz")
    parser.add_argument("--rf2", type=float, help="second RF tone, Hz, for a two-tone run")
    parser.add_argument("--settle", type=float, default=0.3e-6, help="start of the measured window, s")
    args = parser.parse_args(argv)
    path = bench.raw_path(args.raw, "conv.raw" if args.rf2 is None else "twotone.raw")
    try:
        result = figures(rawfile.last(path, "transient"), args.lo, args.rf, args.rf2, args.settle)
    except (rawfile.RawError, MeasureError, KeyError, OSError) as error:
        return bench.fail("conversion", error)
    return bench.print_figures(result)


if __name__ == "__main__":
    sys.exit(main())
