"""IM2 of a two-tone run as a phasor against the beat of the two RF tones at the pins, so that runs with
the same sources compare."""

import math
from dataclasses import dataclass

import numpy as np

from . import rawfile
from .spectrum import MeasureError, _common_period, dbm_200, floor, phasor, require_tone, window


@dataclass
class Run:
    im2: complex        # IF volts at the beat, phase against the RF beat
    fundamental: float  # mean IF amplitude of the two tones
    rf: float           # mean RF amplitude of the two tones at the pins
    floor: float        # median IF amplitude between products

    def iip2_dbm(self, im2=None):
        level = max(abs(self.im2 if im2 is None else im2), self.floor)
        return dbm_200(self.rf) + 20 * math.log10(self.fundamental / level)


def read_run(path, lo, rf1, rf2, settle):
    return plot_run(rawfile.last(path, "transient"), lo, rf1, rf2, settle)


def plot_run(plot, lo, rf1, rf2, settle):
    """The Run of a transient plot already read."""
    time, rf, out = plot["time"], plot["vrf"], plot["vif"]
    if not lo < rf1 < rf2:
        raise MeasureError(f"tones must be ordered LO < RF1 < RF2, not {lo / 1e6:.4f}, {rf1 / 1e6:.4f}, {rf2 / 1e6:.4f} MHz")
    if1, if2 = rf1 - lo, rf2 - lo
    common = _common_period(if1, if2)
    start, stop = window(time, settle, 2 * common)
    tones = [require_tone(time, out, f, start, stop, "the IF", share=0.2) for f in (if1, if2)]
    inputs = [phasor(time, rf, f, start, stop) for f in (rf1, rf2)]
    for value, f in zip(inputs, (rf1, rf2)):
        require_tone(time, rf, f, start, stop, "the RF", share=0.2)
    beat = inputs[1] * inputs[0].conjugate()
    im2 = phasor(time, out, rf2 - rf1, start, stop) / (beat / abs(beat))
    return Run(im2, float(np.mean(tones)), float(np.mean([abs(value) for value in inputs])),
               floor(time, out, start, stop, 1.0 / common, 3 * if2))
