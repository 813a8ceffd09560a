"""Crossing-time shift of each switch pair's LO for every trim code.

One transient of the whole IP settles the LO chain with both codes at 0, then steps pair A through
the eight codes with pair B at 0, then pair B with pair A at 0. The codes act only on the finals, so
each step needs only a short wait. Each pair's crossings are taken from its differential gate
voltage in the second half of each step, as phases of the LO period.
"""

import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

from . import bench, rawfile
from .lodrv import timing
from .startup import crossings
from .switch_margin import levels as gate_levels

LO = 431.92e6
CODES = list(range(-4, 4))
LEVEL_CODES = (-4, 0, 3)
PAIR_GATES = {"a": ("loap", "loan"), "b": ("lobn", "lobp")}
SETTLE = 1.2e-6
STEP = 80e-9
EDGE = 1e-9


def bits(code):
    value = code % 8
    return (value >> 2) & 1, (value >> 1) & 1, value & 1


def schedule():
    """(pair, code, start, stop) of each step, pair A first."""
    steps, start = [], SETTLE
    for pair in "ab":
        for code in CODES:
            steps.append((pair, code, start, start + STEP))
            start += STEP
    return steps


def pwl(levels, vdd):
    """A PWL source text for a list of (start, level) with short edges."""
    points, previous = [(0.0, levels[0][1])], levels[0][1]
    for start, level in levels[1:]:
        if level != previous:
            points += [(start, previous), (start + EDGE, level)]
            previous = level
    return "pwl(" + " ".join(f"{time:.4e} {level * vdd:g}" for time, level in points) + ")"


def deck(header, netlist, root, vdd, range_volts):
    sources = []
    for pair in "ab":
        for bit in range(3):
            levels = [(0.0, 0)]
            for step_pair, code, start, _ in schedule():
                levels.append((start, bits(code)[2 - bit] if step_pair == pair else 0))
            sources.append(f"Vt{pair}{bit} t{pair}{bit}_src 0 {pwl(levels, vdd)}\nRt{pair}{bit} t{pair}{bit}_src t{pair}{bit} 1k")
    stop = schedule()[-1][3]
    return f"""LO driver waveforms for every trim code
.include {header}
.include {netlist}
.include {root}/circuits/tansy_mixer.spice
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vrange range 0 {range_volts}
{bench.ip_drive(LO)}
{chr(10).join(sources)}
xdut rfp rfn lop lon ifp ifn iref range ta2 ta1 ta0 tb2 tb1 tb0 vdd 0 tansy_mixer
Cifp ifp 0 1p
Cifn ifn 0 1p
.save v(xdut.loap) v(xdut.loan) v(xdut.lobp) v(xdut.lobn) v(xdut.xlodrv.vgh)
.tran 10p {stop:.4e} {SETTLE - 0.1e-6:.4e} 10p
.control
set num_threads=1
run
let loap = v(xdut.loap)
let loan = v(xdut.loan)
let lobp = v(xdut.lobp)
let lobn = v(xdut.lobn)
let vgh = v(xdut.xlodrv.vgh)
write lowave.raw time loap loan lobp lobn vgh
.endc
.end
"""


def edges(time, gates, start, stop, vdd, frequency=LO):
    """Mean 10-90% rise and fall of the four gates as shares of the LO period, their duty, and the
    level at which the two gates of each pair cross, as a share of VDD, over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    span = time[inside]
    period = 1.0 / frequency
    rises, falls, duties = [], [], []
    for values in gates.values():
        wave = values[inside]
        for going, begin, end, found in ((True, 0.1, 0.9, rises), (False, 0.9, 0.1, falls)):
            first = crossings(span, wave, begin * vdd, going)
            second = crossings(span, wave, end * vdd, going)
            spans = [second[second > early][0] - early for early in first if np.any(second > early)]
            spans = [value for value in spans if value < period / 2]
            if len(spans) < 4:
                raise ValueError("a gate does not swing from 10% to 90% of VDD")
            found.append(np.mean(spans) / period)
        duties.append(timing(span, wave - vdd / 2, start, stop, frequency)[2])
    levels = {}
    for pair, (one, other) in (("a", ("loap", "loan")), ("b", ("lobn", "lobp"))):
        difference = gates[one][inside] - gates[other][inside]
        places = np.concatenate([crossings(span, difference, 0.0, True), crossings(span, difference, 0.0, False)])
        if len(places) < 4:
            raise ValueError(f"the gates of pair {pair} do not cross")
        levels[pair] = float(np.mean(np.interp(places, span, gates[one][inside]))) / vdd
    return {"rise_share": float(np.mean(rises)), "fall_share": float(np.mean(falls)), "duty": float(np.mean(duties)),
            "cross_a_share": levels["a"], "cross_b_share": levels["b"]}


def code_label(code):
    return f"m{-code}" if code < 0 else f"p{code}"


def gate_levels_at_codes(time, gates, steps, codes=LEVEL_CODES):
    """Each gate's low and high levels and each pair's two crossing levels, in volts, over the second
    half of the pair's steps at codes, and the move of each gate's high level over those codes in
    mV. The up crossing is where the pair's first gate rises through the second."""
    figures, highs = {}, {}
    for pair, code, start, stop in steps:
        if code not in codes:
            continue
        inside = (time >= (start + stop) / 2) & (time <= stop)
        one, other = PAIR_GATES[pair]
        label = f"{pair}_{code_label(code)}"
        for name in (one, other):
            low, high = gate_levels(gates[name][inside])
            figures[f"{name}_low_{label}_v"], figures[f"{name}_high_{label}_v"] = low, high
            highs.setdefault(name, []).append(high)
        difference = gates[one][inside] - gates[other][inside]
        for going, word in ((True, "up"), (False, "down")):
            places = crossings(time[inside], difference, 0.0, going)
            if len(places) < 2:
                raise ValueError(f"the gates of pair {pair} do not cross at code {code}")
            figures[f"cross_{word}_{label}_v"] = float(np.mean(np.interp(places, time[inside], gates[one][inside])))
    for pair, names in PAIR_GATES.items():
        moves = [np.ptp(highs[name]) for name in names if len(highs.get(name, [])) == len(codes)]
        if len(moves) != len(names):
            raise ValueError(f"pair {pair} lacks a step at one of the codes {codes}")
        figures[f"high_move_{pair}_mv"] = float(max(moves)) * 1e3
    return figures


def rail(time, rail_wave, stop, frequency=LO):
    """Least and mean rail level over the last whole LO period before stop."""
    inside = (time >= stop - 1.0 / frequency) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError("the rail has too few samples in its period")
    span, values = time[inside], rail_wave[inside]
    return {"rail_min_v": float(np.min(values)), "rail_mean_v": float(np.trapezoid(values, span) / (span[-1] - span[0]))}


def wrap(phase):
    return (phase + 0.5) % 1.0 - 0.5


def measure(time, waves, steps, frequency=LO):
    """Rows of (pair, code, rise shift ps, fall shift ps, duty change) against the same pair's code 0.
    The duty is taken from the crossing phases, never from a count of samples, because ngspice's time
    grid is uneven."""
    period = 1.0 / frequency
    found = {}
    for pair, code, start, stop in steps:
        try:
            found[pair, code] = timing(time, waves[pair], (start + stop) / 2, stop, frequency)
        except ValueError as error:
            raise ValueError(f"pair {pair} does not switch at code {code}: {error}") from error
    rows = []
    for pair, code, _, _ in steps:
        if (pair, 0) not in found:
            raise ValueError(f"pair {pair} has no step at code 0")
        rise, fall, duty = found[pair, code]
        rise0, fall0, duty0 = found[pair, 0]
        rows.append((pair, code, wrap(rise - rise0) * period * 1e12, wrap(fall - fall0) * period * 1e12, wrap(duty - duty0)))
    return rows


def monotonic(values):
    steps = np.diff(values)
    return bool(np.all(steps > 0) or np.all(steps < 0))


def draw(table, picture):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(table) as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise ValueError(f"{table} holds no rows")
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for pair, marker in (("a", "o"), ("b", "s")):
        mine = [row for row in rows if row["pair"] == pair]
        codes = [int(row["code"]) for row in mine]
        shift = [(float(row["fall_shift_ps"]) - float(row["rise_shift_ps"])) / 2 for row in mine]
        axis.plot(codes, shift, marker=marker, label=f"pair {pair.upper()}")
    axis.set_xlabel("trim code")
    axis.set_ylabel("crossing shift (ps)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(picture)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", help="read this raw file in place of simulating")
    parser.add_argument("--plot", nargs=2, metavar=("CSV", "PNG"), help="plot a table written by a run")
    args = parser.parse_args(argv)
    if args.plot:
        draw(*args.plot)
        return 0
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if args.raw:
            raw = Path(args.raw)
        else:
            bench.run_deck(folder, "lowave", deck(**bench.settings()), timeout=1800, strict=True)
            raw = folder / "lowave.raw"
        plot = rawfile.last(raw, "transient")
        gates = {name: plot[name] for name in ("loap", "loan", "lobp", "lobn")}
        vdd = float(os.environ.get("SIGNOFF_VDD", 0)) or float(max(np.max(wave) for wave in gates.values()))
        shape = edges(plot["time"], gates, SETTLE - 60e-9, SETTLE, vdd)
        rows = measure(plot["time"], {"a": gates["loap"] - gates["loan"], "b": gates["lobn"] - gates["lobp"]}, schedule())
        levels = gate_levels_at_codes(plot["time"], gates, schedule())
        levels.update(rail(plot["time"], plot["vgh"], SETTLE))
    except (rawfile.RawError, KeyError, ValueError, OSError) as error:
        return bench.fail("lowave", error)
    with open(folder / "lowave.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["pair", "code", "rise_shift_ps", "fall_shift_ps", "duty_change"])
        writer.writerows(rows)
    bench.print_figures(shape, ".4g")
    bench.print_figures(levels, ".4g")
    for pair in "ab":
        mine = [row for row in rows if row[0] == pair]
        for _, code, rise, fall, duty in mine:
            print(f"shift_{pair}_{code_label(code)}_ps = {(fall - rise) / 2:.4g}")
        print(f"monotonic_{pair} = {int(monotonic([(fall - rise) / 2 for _, _, rise, fall, _ in mine]))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
