"""Tone amplitudes of transient waveforms, and two-tone intermodulation."""

from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    """The waveform does not hold what the measurement looks for."""


def window(time, start, period, stop=None):
    """The whole number of periods of the given length that fit after start (and before stop)."""
    stop = time[-1] if stop is None else min(stop, time[-1])
    count = int(np.floor((stop - start) / period * (1 + 1e-9)))
    if start < time[0] or count < 1:
        raise MeasureError(f"the run ends at {time[-1] * 1e9:.1f} ns, too short for one period of {period * 1e9:.1f} ns after {start * 1e9:.1f} ns")
    return start, start + count * period


def _slice(time, values, start, stop):
    """The samples of the window, with its end points interpolated."""
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return span, samples


def phasor(time, values, frequency, start, stop):
    """Complex amplitude (peak) of the tone at frequency over [start, stop], by trapezoidal integration."""
    span, samples = _slice(time, values, start, stop)
    if len(span) < 16:
        raise MeasureError("the window holds too few samples")
    largest_step = np.max(np.diff(span))
    if frequency > 0 and largest_step > 0.125 / frequency:
        raise MeasureError(f"time steps of up to {largest_step * 1e12:.0f} ps are too coarse for a tone at {frequency / 1e6:.4g} MHz")
    kernel = np.exp(-2j * np.pi * frequency * span)
    return 2.0 * np.trapezoid(samples * kernel, span) / (stop - start)


def mean(time, values, start, stop):
    span, samples = _slice(time, values, start, stop)
    return np.trapezoid(samples, span) / (stop - start)


def variance(time, values, start, stop):
    span, samples = _slice(time, values, start, stop)
    average = np.trapezoid(samples, span) / (stop - start)
    return np.trapezoid((samples - average) ** 2, span) / (stop - start)


def require_tone(time, values, frequency, start, stop, name, share=0.1):
    """The tone's amplitude, which must carry at least the given share of the waveform's AC power."""
    amplitude = abs(phasor(time, values, frequency, start, stop))
    total = variance(time, values, start, stop)
    if total <= 0 or amplitude ** 2 / 2 < share * total:
        raise MeasureError(f"no tone at {frequency / 1e6:.6g} MHz in {name}: {amplitude:.3g} V peak in {np.sqrt(total):.3g} V rms")
    return amplitude


def floor(time, values, start, stop, spacing, top):
    """Median amplitude half way between the multiples of spacing up to top, where no product of the tones lies.
    The window must hold an even number of periods of spacing, so that those places are bins."""
    places = (np.arange(int(top / spacing)) + 0.5) * spacing
    return float(np.median([abs(phasor(time, values, f, start, stop)) for f in places]))


def dbm_200(amplitude):
    """Power of a differential peak amplitude in 200 ohm, in dBm."""
    return 10 * np.log10(amplitude ** 2 / (2 * 200.0) / 1e-3)


@dataclass
class TwoTone:
    gain_db: float
    input_dbm: float
    iip3_dbm: float
    iip2_dbm: float
    tones: dict


def two_tone(time, rf, out, lo, rf1, rf2, settle):
    """Gain, IIP3 and IIP2 from a two-tone run. rf1 must be the lower tone, and both lie above the LO."""
    if not lo < rf1 < rf2:
        raise MeasureError(f"tones must be ordered LO < RF1 < RF2, not {lo / 1e6:.4f}, {rf1 / 1e6:.4f}, {rf2 / 1e6:.4f} MHz")
    if1, if2 = rf1 - lo, rf2 - lo
    beat = if2 - if1
    common = _common_period(if1, if2)
    start, stop = window(time, settle, 2 * common)
    places = {"if1": if1, "if2": if2, "im3_low": 2 * if1 - if2, "im3_high": 2 * if2 - if1, "im2": beat}
    found = {name: abs(phasor(time, out, f, start, stop)) for name, f in places.items()}
    for name in ("if1", "if2"):
        require_tone(time, out, places[name], start, stop, "the IF", share=0.2)
    inputs = [require_tone(time, rf, f, start, stop, "the RF", share=0.2) for f in (rf1, rf2)]
    if abs(20 * np.log10(inputs[0] / inputs[1])) > 1.0:
        raise MeasureError(f"the RF tones are not equal at the pins: {inputs[0]:.3g} and {inputs[1]:.3g}")
    level = floor(time, out, start, stop, 1.0 / common, 3 * if2)
    amplitude = float(np.mean(inputs))
    fundamental = float(np.mean([found["if1"], found["if2"]]))
    im3 = max(found["im3_low"], found["im3_high"], level)
    im2 = max(found["im2"], level)
    input_dbm = dbm_200(amplitude)
    return TwoTone(gain_db=20 * np.log10(fundamental / amplitude), input_dbm=input_dbm,
                   iip3_dbm=input_dbm + 10 * np.log10(fundamental / im3),
                   iip2_dbm=input_dbm + 20 * np.log10(fundamental / im2), tones=found | {"floor": level})


def _common_period(*frequencies, resolution=1e3):
    steps = [int(round(f / resolution)) for f in frequencies]
    common = np.gcd.reduce(steps)
    return 1.0 / (common * resolution)
