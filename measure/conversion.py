"""Conversion gain, supply power and transconductor headroom of a conv run."""

import argparse
import os
import sys

import numpy as np

from . import bench, rawfile, switch_margin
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


def switch_figures(plot, netlist, prefix, lo, rf, settle):
    """The quad's least switch margin, the gates' levels and the drain levels over the single-tone
    window. The drains' flat level is their mean over the flat on parts of their own pair's gates."""
    with open(netlist) as stream:
        devices = switch_margin.switches(stream.read())
    time = plot["time"]
    start, stop = window(time, settle, 1.0 / (rf - lo))
    inside = (time >= start) & (time <= stop)
    least, overdrive, gates = switch_margin.margin(plot, devices, prefix, inside)
    flats = []
    for drain, pair in (("d1", ("loap", "loan")), ("d2", ("lobp", "lobn"))):
        flat = np.zeros(np.count_nonzero(inside), dtype=bool)
        for gate in pair:
            low, high = gates[gate]
            flat |= plot[gate][inside] >= high - switch_margin.FLAT_SHARE * (high - low)
        flats.append(float(np.mean(plot[drain][inside][flat])))
    return {"switch_margin_v": least, "switch_overdrive_margin_v": overdrive, "gate_high_min_v": min(high for _, high in gates.values()),
            "gate_high_max_v": max(high for _, high in gates.values()),
            "gate_low_max_v": max(low for low, _ in gates.values()), "drain_flat_v": min(flats),
            "drain_dip_v": float(min(np.min(plot["d1"][inside]), np.min(plot["d2"][inside])))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", help="raw file (default: conv.raw, or twotone.raw with --rf2, in $SIGNOFF_DIR)")
    parser.add_argument("--lo", type=float, required=True, help="LO frequency, Hz")
    parser.add_argument("--rf", type=float, required=True, help="RF tone, Hz")
    parser.add_argument("--rf2", type=float, help="second RF tone, Hz, for a two-tone run")
    parser.add_argument("--settle", type=float, default=0.3e-6, help="start of the measured window, s")
    parser.add_argument("--switches", action="store_true",
                        help="also the switch margin, from the vectors that the conv deck saves for the switches")
    parser.add_argument("--netlist", help="netlist of the run (default: cells.spice in $SIGNOFF_DIR)")
    parser.add_argument("--prefix", default="xdut.xcore", help="instance path of the core in the deck")
    args = parser.parse_args(argv)
    path = bench.raw_path(args.raw, "conv.raw" if args.rf2 is None else "twotone.raw")
    try:
        plot = rawfile.last(path, "transient")
        result = figures(plot, args.lo, args.rf, args.rf2, args.settle)
        if args.rf2 is None and args.switches:
            netlist = args.netlist or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cells.spice")
            result.update(switch_figures(plot, netlist, args.prefix, args.lo, args.rf, args.settle))
    except (rawfile.RawError, MeasureError, switch_margin.SwitchError, KeyError, OSError) as error:
        return bench.fail("conversion", error)
    return bench.print_figures(result)


if __name__ == "__main__":
    sys.exit(main())
