"""The model's untrimmed IM2, and its IM2 per code, against transistor two-tone runs of the same mismatch samples.

With --untrimmed the folders are those of `signoff sim ... trim --at search=0`, whose figures hold the
model's IM2 phasor at code 0, and only code 0 runs on transistors. Without it they are those of
`--at search=2` (make iip2-trim), whose grid.csv holds every code pair.
"""

import argparse
import cmath
import csv
import hashlib
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import bench, rawfile
from measure.im2 import read_run
from measure.spectrum import MeasureError, _common_period, mean, phasor, window
from model.model import LO, RF1, RF2, SETTLE

ROOT = Path(__file__).resolve().parent.parent
TWOTONE = ROOT / "benches" / "twotone.sp"
CODES = tuple(range(-4, 4))
CHOSEN = 3
BAND_DB = 1.2
BAND_DEG = 8.0
RESOLVED = 10 ** (BAND_DB / 20) - 1  # numerical spread over the step that alone moves a ratio by the band
TIMEOUT = 3600
GRID_COLUMNS = ["code_a", "code_b", "im2_re_uv", "im2_im_uv", "iip2_dbm", "if_offset_mv"]
SAMPLE_FOLDER = re.compile(r"^(?P<corner>.+?)_range_(?P<range>[-\d.]+)(?:_.*)?_sample_(?P<sample>\d+)$")


class CheckError(ValueError):
    """An input is missing or not what the comparison needs."""


# COMPARISON ARITHMETIC

def wrap(degrees):
    """An angle in (-180, 180]."""
    folded = math.fmod(degrees, 360.0)
    if folded > 180.0:
        folded -= 360.0
    elif folded <= -180.0:
        folded += 360.0
    return folded


def polar(value):
    """Magnitude in dB and angle in degrees of a complex ratio."""
    if value == 0 or not cmath.isfinite(value):
        raise CheckError(f"the ratio {value} has no magnitude in dB")
    return 20 * math.log10(abs(value)), wrap(math.degrees(cmath.phase(value)))


def states(span=(0, 1)):
    """Code 0 and both ends of the span for each pair, the other pair at 0."""
    low, high = span
    if not (low < high and low in CODES and high in CODES):
        raise CheckError(f"the span must run up between two codes from -4 to +3, not {low} to {high}")
    found = [(0, 0)]
    for code in (low, high):
        if code:
            found += [(code, 0), (0, code)]
    return tuple(found)


@dataclass
class Phasors:
    untrimmed: complex  # IM2 at codes (0, 0), volts
    step_a: complex     # IM2 change per code of pair A over the span
    step_b: complex

    @classmethod
    def from_states(cls, im2, span=(0, 1)):
        missing = [state for state in states(span) if state not in im2]
        if missing:
            raise CheckError(f"no IM2 at codes {', '.join(map(str, missing))}")
        low, high = span
        return cls(im2[0, 0], (im2[high, 0] - im2[low, 0]) / (high - low), (im2[0, high] - im2[0, low]) / (high - low))

    def ratio(self, pair):
        step = self.step_a if pair == "a" else self.step_b
        if step == 0:
            raise CheckError(f"pair {pair.upper()}'s step leaves the IM2 exactly unchanged")
        return self.untrimmed / step


def inside(error_db, error_deg):
    return abs(error_db) <= BAND_DB and abs(error_deg) <= BAND_DEG


@dataclass
class Agreement:
    model_db: float
    model_deg: float
    transistor_db: float
    transistor_deg: float
    error_db: float   # model against transistors
    error_deg: float

    @property
    def within(self):
        return inside(self.error_db, self.error_deg)


def agreement(model, transistor, pair):
    """How the model's ratio of the untrimmed IM2 to one pair's IM2 per code lies against the transistors'."""
    model_ratio, transistor_ratio = model.ratio(pair), transistor.ratio(pair)
    error_db, error_deg = polar(model_ratio / transistor_ratio)
    return Agreement(*polar(model_ratio), *polar(transistor_ratio), error_db, error_deg)


def largest(untrimmed, count=CHOSEN):
    """The count sample numbers with the largest |IM2| at code 0, largest first, ties to the lower number."""
    if len(untrimmed) < count:
        raise CheckError(f"{len(untrimmed)} samples, fewer than the {count} to choose")
    return sorted(untrimmed, key=lambda sample: (-abs(untrimmed[sample]), sample))[:count]


def line_step(values):
    """Least-squares IM2 per code through the codes other than 0, and code 0's distance from that line in
    steps. values maps each code of one pair to its IM2, the other pair at 0."""
    codes = [code for code in CODES if code != 0]
    matrix = np.array([[1.0, code] for code in codes], dtype=complex)
    (offset, slope), *_ = np.linalg.lstsq(matrix, np.array([values[code] for code in codes]), rcond=None)
    distance = abs(values[0] - offset) / abs(slope) if slope != 0 else math.inf
    return complex(slope), float(distance)


# MODEL GRIDS

@dataclass
class Grid:
    path: Path
    im2: dict        # (code_a, code_b): volts
    iip2_dbm: dict
    offset_mv: dict


def read_grid(path):
    """A trim run's grid.csv. Every one of the 64 code pairs must be there once, with finite numbers."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    im2, iip2, offset = {}, {}, {}
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or [cell.strip() for cell in rows[0]] != GRID_COLUMNS:
        raise CheckError(f"{path} does not begin with the columns {','.join(GRID_COLUMNS)}")
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        try:
            if len(row) != len(GRID_COLUMNS):
                raise ValueError(f"{len(row)} cells")
            code_a, code_b = int(row[0]), int(row[1])
            values = [float(cell) for cell in row[2:]]
        except ValueError as error:
            raise CheckError(f"{path} line {number} is not a grid row: {error}") from None
        if not all(map(math.isfinite, values)):
            raise CheckError(f"{path} line {number} holds a value that is not finite")
        if (code_a, code_b) in im2:
            raise CheckError(f"{path} holds codes {code_a}, {code_b} twice")
        if code_a not in CODES or code_b not in CODES:
            raise CheckError(f"{path} line {number} has codes {code_a}, {code_b} outside -4 to +3")
        im2[code_a, code_b] = complex(values[0], values[1]) * 1e-6
        iip2[code_a, code_b], offset[code_a, code_b] = values[2], values[3]
    if len(im2) != len(CODES) ** 2:
        raise CheckError(f"{path} holds {len(im2)} of the {len(CODES) ** 2} code pairs")
    return Grid(path, im2, iip2, offset)


def sample_folders(folder, expected):
    """{sample: run folder} of a `signoff sim ... trim` output folder, which must hold the expected count."""
    found = {}
    for place in sorted(Path(folder).glob("spec/trim/*")):
        match = SAMPLE_FOLDER.match(place.name)
        if not place.is_dir() or not match:
            continue
        found[int(match["sample"])] = place
    if len(found) != expected:
        raise CheckError(f"{folder} holds {len(found)} trim samples, not {expected}")
    return found


def check_log(place, grid):
    """The run's own figures must hold the grid's IIP2 at code 0, so that the grid is this run's."""
    log = place / "command.log"
    if not log.is_file():
        raise CheckError(f"{log} is missing")
    figures = bench.parse_figures(log.read_text())
    if "iip2_untrimmed_dbm" not in figures:
        raise CheckError(f"{log} holds no iip2_untrimmed_dbm; the trim run failed")
    if abs(figures["iip2_untrimmed_dbm"] - grid.iip2_dbm[0, 0]) > 1e-3:
        raise CheckError(f"{log} gives {figures['iip2_untrimmed_dbm']} dBm at code 0 and {grid.path} "
                         f"{grid.iip2_dbm[0, 0]} dBm")


# TRANSISTOR DECKS

def header_values(path):
    """vdd and range from a sample's header.spice; the last definition counts, as in ngspice."""
    found = {}
    for name, value in re.findall(r"(?im)^\.param\s+(vdd|range)\s*=\s*(\S+)", Path(path).read_text()):
        found[name.lower()] = float(value)
    if set(found) != {"vdd", "range"}:
        raise CheckError(f"{path} does not set both vdd and range")
    return found["vdd"], found["range"]


def seconds(word):
    """A SPICE time such as 20p in seconds."""
    match = re.fullmatch(r"(?i)([-+\d.e]+)(f|p|n|u|m)?s?", word)
    if not match:
        raise CheckError(f"'{word}' is not a time")
    return float(match[1]) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, None: 1.0}[match[2] and match[2].lower()]


def deck_step():
    """The largest time step that benches/twotone.sp sets on its .tran line."""
    found = re.findall(r"(?m)^\.tran\s+\S+\s+\S+\s+\S+\s+(\S+)\s*$", TWOTONE.read_text())
    if len(found) != 1:
        raise CheckError(f"{TWOTONE} has no single .tran step stop start max line")
    return seconds(found[0])


def twotone_deck(header, cells, code_a, code_b, max_step=None):
    """benches/twotone.sp on the sample's own header and cells, at its corner's vdd and range."""
    vdd, range_value = header_values(header)
    lines = TWOTONE.read_text().splitlines()
    body, replaced = [], set()
    for line in lines[1:]:
        if line.startswith(".param vdd="):
            line = f".param vdd={vdd:g} range={range_value:g} code_a={code_a} code_b={code_b}"
            replaced.add("param")
        elif line.startswith(".include ../circuits/"):
            line = f".include {ROOT}/circuits/{line.split('/')[-1]}"
            replaced.add("include")
        elif line.startswith(".tran") and max_step is not None:
            words = line.split()
            if len(words) != 5:
                raise CheckError(f"{TWOTONE}: '{line}' is not .tran step stop start max")
            line = " ".join(words[:4] + [f"{max_step:g}"])
            replaced.add("tran")
        body.append(line)
    if not {"param", "include"} <= replaced or max_step is not None and "tran" not in replaced:
        raise CheckError(f"{TWOTONE} no longer has the lines that the check rewrites")
    if "set num_threads=1" not in body or not any(line.startswith("write twotone.raw") for line in body):
        raise CheckError(f"{TWOTONE} must set num_threads=1 and write twotone.raw")
    return "\n".join([lines[0], f".include {Path(header).resolve()}", f".include {Path(cells).resolve()}", *body]) + "\n"


@dataclass
class Job:
    folder: Path     # run folder of this transistor run
    deck: str
    spiceinit: Path
    inputs: tuple    # files whose contents the run depends on

    def stamp(self):
        digest = hashlib.sha256(self.deck.encode())
        for path in self.inputs:
            digest.update(Path(path).read_bytes())
        return digest.hexdigest()


def spiceinit(folder):
    """signoff's start-up file of the output folder. Without ngbehavior=hsa ngspice reads the kit's sizes in metres."""
    path = Path(folder) / "spice" / ".spiceinit"
    if not path.is_file() or "ngbehavior=hsa" not in path.read_text():
        raise CheckError(f"{path} is missing or does not set ngbehavior=hsa")
    return path


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def claim(folder):
    """Takes the run folder for this process. Two checks started on the same --out folder would otherwise
    run the same deck in one folder at once, so a folder held by a live process is waited for."""
    lock = folder / "running.pid"
    waited = time.monotonic()
    while True:
        try:
            with open(lock, "x") as stream:
                stream.write(f"{os.getpid()}\n")
            return lock
        except FileExistsError:
            try:
                text = lock.read_text().strip()
            except FileNotFoundError:
                continue
            if text.isdigit() and not alive(int(text)):
                lock.unlink(missing_ok=True)
                continue
            if time.monotonic() - waited > TIMEOUT:
                raise bench.SimulationError(f"{folder} stayed held by process {text} for {TIMEOUT} s") from None
            time.sleep(10)


def run_job(job):
    """Runs one deck unless the folder holds a finished run of exactly these inputs. Returns 'reused' or the seconds."""
    job.folder.mkdir(parents=True, exist_ok=True)
    stamp_path = job.folder / "inputs.sha256"
    stamp = job.stamp()
    lock = claim(job.folder)
    try:
        if stamp_path.is_file() and stamp_path.read_text().strip() == stamp and (job.folder / "twotone.raw").is_file():
            return "reused"
        stamp_path.unlink(missing_ok=True)
        (job.folder / "twotone.raw").unlink(missing_ok=True)
        shutil.copyfile(job.spiceinit, job.folder / ".spiceinit")
        start = time.perf_counter()
        bench.run_deck(job.folder, "twotone", job.deck, timeout=TIMEOUT, strict=True)
        if not (job.folder / "twotone.raw").is_file():
            raise bench.SimulationError(f"ngspice wrote no twotone.raw in {job.folder}")
        stamp_path.write_text(stamp + "\n")
        return time.perf_counter() - start
    finally:
        lock.unlink(missing_ok=True)


def state_name(state, step=None):
    name = f"code_{state[0]}_{state[1]}"
    return name if step is None else f"{name}_max_step_{step * 1e12:g}p"


def runs_name(step=None, span=(0, 1)):
    names = ",".join(f"{code_a}_{code_b}" for code_a, code_b in states(span))
    return f"code_{{{names}}}" + ("" if step is None else f"_max_step_{step * 1e12:g}p")


# ONE TRIM FOLDER

@dataclass
class Chosen:
    sample: int
    place: Path      # the trim run folder of the sample
    grid: Grid
    runs: Path       # folder holding this sample's transistor runs

    @property
    def corner(self):
        match = SAMPLE_FOLDER.match(self.place.name)
        return f"{match['corner']}, range {float(match['range']):g}"


def choose(folder, expected, count, out):
    """The samples of one trim folder with the largest untrimmed IM2 on the model."""
    places, grids = sample_folders(folder, expected), {}
    for sample, place in places.items():
        grids[sample] = read_grid(place / "grid.csv")
        check_log(place, grids[sample])
    picked = largest({sample: grid.im2[0, 0] for sample, grid in grids.items()}, count)
    return [Chosen(sample, places[sample], grids[sample], Path(out) / Path(folder).name / places[sample].name)
            for sample in picked]


def jobs_of(folder, chosen, step=None, repeat_step=None, span=(0, 1)):
    """The transistor runs of one trim folder. The repeats at a finer time step go first, as they run longest."""
    init = spiceinit(folder)
    jobs, repeats = [], []
    for number, one in enumerate(chosen):
        header, cells = one.place / "header.spice", one.place / "cells.spice"
        for path in (header, cells):
            if not path.is_file():
                raise CheckError(f"{path} is missing")
        inputs = (header, cells, init, ROOT / "circuits" / "tansy_mixer.spice")
        for state in states(span):
            jobs.append(Job(one.runs / state_name(state, step), twotone_deck(header, cells, *state, step), init, inputs))
            if repeat_step and number == 0:
                repeats.append(Job(one.runs / state_name(state, repeat_step),
                                   twotone_deck(header, cells, *state, repeat_step), init, inputs))
    return repeats + jobs


@dataclass
class Transistor:
    im2: complex
    iip2_dbm: float
    offset_mv: float
    floor: float          # median IF amplitude between products, volts
    between: np.ndarray   # IF phasors at those places


def read_transistor(folder):
    path = Path(folder) / "twotone.raw"
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    run = read_run(path, LO, RF1, RF2, SETTLE)
    plot = rawfile.last(path, "transient")
    common = _common_period(RF1 - LO, RF2 - LO)
    start, stop = window(plot["time"], SETTLE, 2 * common)
    spacing = 1.0 / common
    places = (np.arange(int(3 * (RF2 - LO) / spacing)) + 0.5) * spacing
    between = np.array([phasor(plot["time"], plot["vif"], frequency, start, stop) for frequency in places])
    return Transistor(run.im2, run.iip2_dbm(), float(mean(plot["time"], plot["vif"], start, stop)) * 1e3, run.floor, between)


def read_states(one, step=None, span=(0, 1)):
    runs = {state: read_transistor(one.runs / state_name(state, step)) for state in states(span)}
    return runs, Phasors.from_states({state: run.im2 for state, run in runs.items()}, span)


def step_floor(first, second):
    """Median amplitude between products of the difference of two runs. Settling that both runs share
    cancels in it. A numerical error that follows the signal lands on the products themselves, so this
    is a lower bound of the error of an IM2 per code; the repeat at a finer time step gives the spread."""
    return float(np.median(np.abs(second.between - first.between)))


# REPORT

def degrees(value):
    """Angle for printing, with a half turn always shown as +180.0."""
    angle = wrap(value)
    return 180.0 if round(angle, 1) <= -180.0 else angle


def show(value):
    return f"{abs(value) * 1e6:8.3f} uV {degrees(math.degrees(cmath.phase(value))):6.1f} deg"


def show_ratio(db, deg, sign=""):
    return f"{db:{sign}8.2f} dB {degrees(deg):{sign}6.1f} deg"


def row(label, *cells):
    return f"{label:34s}" + "".join(f"{cell:>24s}" for cell in cells)


def verdict(within):
    return "within" if within else "outside"


@dataclass
class Result:
    folder: str
    sample: int
    pairs: dict       # pair: Agreement
    steps: dict       # pair: transistor IM2 per code, volts


def sample_report(folder, one, step=None, span=(0, 1)):
    runs, transistor = read_states(one, step, span)
    model = Phasors.from_states(one.grid.im2, span)
    low, high = span
    others = states(span)[1:]
    pairs = {pair: agreement(model, transistor, pair) for pair in "ab"}
    floors = {state: run.floor for state, run in runs.items()}
    differences = {"a": step_floor(runs[low, 0], runs[high, 0]), "b": step_floor(runs[0, low], runs[0, high])}
    line_a, off_a = line_step({code: one.grid.im2[code, 0] for code in CODES})
    line_b, off_b = line_step({code: one.grid.im2[0, code] for code in CODES})

    lines = [f"-- sample {one.sample}: model {one.grid.path}, transistors {one.runs}/{runs_name(step, span)}",
             row("", "transistors", "model", "model - transistors"),
             row("IM2 at (0, 0)", show(transistor.untrimmed), show(model.untrimmed)),
             row("IM2 per code, pair A", show(transistor.step_a), show(model.step_a)),
             row("IM2 per code, pair B", show(transistor.step_b), show(model.step_b))]
    for pair in "ab":
        result = pairs[pair]
        lines.append(row(f"IM2 (0, 0) over pair {pair.upper()} per code", show_ratio(result.transistor_db, result.transistor_deg),
                         show_ratio(result.model_db, result.model_deg), show_ratio(result.error_db, result.error_deg, "+"))
                     + f"  {verdict(result.within)}")
    lines += [row("IIP2 at (0, 0)", f"{runs[0, 0].iip2_dbm:.2f} dBm", f"{one.grid.iip2_dbm[0, 0]:.2f} dBm"),
              *(row(f"IIP2 at ({code_a}, {code_b})", f"{runs[code_a, code_b].iip2_dbm:.2f} dBm",
                    f"{one.grid.iip2_dbm[code_a, code_b]:.2f} dBm") for code_a, code_b in others),
              row("IF offset at (0, 0)", f"{runs[0, 0].offset_mv:.3f} mV", f"{one.grid.offset_mv[0, 0]:.3f} mV"),
              f"transistor IF between products: {', '.join(f'{floors[state] * 1e6:.4f}' for state in states(span))} uV "
              f"at {', '.join(f'({code_a}, {code_b})' for code_a, code_b in states(span))}, and in the difference of two runs {differences['a'] * 1e6:.4f} uV (A) and "
              f"{differences['b'] * 1e6:.4f} uV (B)",
              f"model line through codes -4 to +3 without 0: pair A {show(line_a).strip()} per code, code 0 "
              f"{off_a:.2f} steps off it; pair B {show(line_b).strip()} per code, code 0 {off_b:.2f} steps off it"]
    for pair, slope in (("a", line_a), ("b", line_b)):
        on_line = Phasors(model.untrimmed, slope, slope).ratio(pair)
        error_db, error_deg = polar(on_line / transistor.ratio(pair))
        lines.append(f"  ratio on the model's line, pair {pair.upper()}: {show_ratio(*polar(on_line)).strip()}, "
                     f"{show_ratio(error_db, error_deg, '+').strip()} against the transistors, {verdict(inside(error_db, error_deg))}")
    return Result(folder, one.sample, pairs, {"a": transistor.step_a, "b": transistor.step_b}), lines


def step_label(step):
    return f"{(deck_step() if step is None else step) * 1e12:g} ps"


def repeat_report(chosen, step, repeat_step, span=(0, 1)):
    """The first chosen sample again at a finer largest time step. Returns the lines and how far each pair's
    IM2 per code moved (volts)."""
    one = chosen[0]
    coarse, before = read_states(one, step, span)
    fine, after = read_states(one, repeat_step, span)
    model = Phasors.from_states(one.grid.im2, span)
    old, new = step_label(step), step_label(repeat_step)
    spread = {"a": abs(after.step_a - before.step_a), "b": abs(after.step_b - before.step_b)}
    lines = [f"numerics: sample {one.sample} again with a largest time step of {new} ({one.runs}/{runs_name(repeat_step, span)}) "
             f"against {old}",
             row("", old, new, f"{new} - {old}"),
             row("IM2 at (0, 0)", show(before.untrimmed), show(after.untrimmed),
                 f"{abs(after.untrimmed - before.untrimmed) * 1e6:.4f} uV"),
             row("IM2 per code, pair A", show(before.step_a), show(after.step_a), f"{spread['a'] * 1e6:.4f} uV"),
             row("IM2 per code, pair B", show(before.step_b), show(after.step_b), f"{spread['b'] * 1e6:.4f} uV")]
    for pair in "ab":
        lines.append(row(f"IM2 (0, 0) over pair {pair.upper()} per code", show_ratio(*polar(before.ratio(pair))),
                         show_ratio(*polar(after.ratio(pair))), show_ratio(*polar(after.ratio(pair) / before.ratio(pair)), "+")))
    for pair in "ab":
        result = agreement(model, after, pair)
        lines.append(f"  model against the {new} runs, pair {pair.upper()}: "
                     f"{show_ratio(result.error_db, result.error_deg, '+').strip()}, {verdict(result.within)}")
    lines.append(f"  IF between products in the difference of the {new} and {old} runs at (0, 0): "
                 f"{step_floor(coarse[0, 0], fine[0, 0]) * 1e6:.4f} uV")
    return lines, spread


def summary(results, spreads):
    """The count of agreeing samples and ratios, and each ratio with the numerical spread of its folder's
    repeat over its own IM2 per code, where a repeat was run. The spread is the larger of the two pairs',
    because it comes from the error of each run's IM2, which is no property of the pair."""
    samples = sum(all(result.pairs[pair].within for pair in "ab") for result in results)
    ratios = [(result, pair) for result in results for pair in "ab"]
    agreed = sum(result.pairs[pair].within for result, pair in ratios)
    lines = [f"== summary: the ratio of the untrimmed IM2 to the IM2 per code, within {BAND_DB:g} dB and {BAND_DEG:g} deg",
             f"samples with both ratios within: {samples} of {len(results)}",
             f"ratios within: {agreed} of {len(ratios)} "
             f"(pair A {sum(result.pairs['a'].within for result in results)}, pair B {sum(result.pairs['b'].within for result in results)})",
             f"{'folder':24s} {'sample':>6s} {'pair':>4s} {'transistor ratio':>20s} {'model ratio':>20s} "
             f"{'model - transistors':>20s} {'spread/step':>11s}"]
    resolved = []
    for result, pair in ratios:
        item = result.pairs[pair]
        share = max(spreads[result.folder].values()) / abs(result.steps[pair]) if result.folder in spreads else None
        if share is not None and share <= RESOLVED:
            resolved.append(item.within)
        lines.append(f"{result.folder:24s} {result.sample:6d} {pair.upper():>4s} "
                     f"{show_ratio(item.transistor_db, item.transistor_deg):>20s} {show_ratio(item.model_db, item.model_deg):>20s} "
                     f"{show_ratio(item.error_db, item.error_deg, '+'):>20s} {'-' if share is None else f'{share:.3f}':>11s}"
                     f"  {verdict(item.within)}")
    if len(spreads) < len({result.folder for result in results}):
        lines.append("spread/step is '-' where no repeat at a finer time step was run, so the numerical spread there is not known")
    lines.append(f"ratios whose transistor IM2 per code is resolved (spread at most {RESOLVED:.3f} of the step, which alone "
                 f"moves a ratio by {BAND_DB:g} dB): {len(resolved)} of {len(ratios)}, of which {sum(resolved)} within")
    return lines


# UNTRIMMED IM2 ALONE

UNTRIMMED_FIGURES = ("im2_re_uv", "im2_im_uv", "iip2_dbm", "if_offset_mv")


@dataclass
class Untrimmed:
    sample: int
    place: Path      # the trim run folder of the sample
    im2: complex     # the model's IM2 at code 0, volts
    iip2_dbm: float
    offset_mv: float
    runs: Path       # folder holding this sample's transistor run


def read_untrimmed(place):
    """The model's figures at code 0 from a trim run at search=0."""
    log = Path(place) / "command.log"
    if not log.is_file():
        raise CheckError(f"{log} is missing")
    figures = bench.parse_figures(log.read_text())
    missing = [name for name in UNTRIMMED_FIGURES if name not in figures]
    if missing:
        raise CheckError(f"{log} holds no {', '.join(missing)}; the run failed or is not a trim run at search=0")
    values = [figures[name] for name in UNTRIMMED_FIGURES]
    if not all(map(math.isfinite, values)):
        raise CheckError(f"{log} holds a figure that is not finite")
    return complex(values[0], values[1]) * 1e-6, values[2], values[3]


def choose_untrimmed(folder, expected, count, out):
    """The samples of one search=0 trim folder with the largest untrimmed IM2 on the model, and the rms of
    the untrimmed IM2 over all its samples (volts)."""
    places = sample_folders(folder, expected)
    found = {sample: read_untrimmed(place) for sample, place in places.items()}
    picked = largest({sample: values[0] for sample, values in found.items()}, count)
    rms = math.sqrt(sum(abs(values[0]) ** 2 for values in found.values()) / len(found))
    return [Untrimmed(sample, places[sample], *found[sample], Path(out) / Path(folder).name / places[sample].name)
            for sample in picked], rms


def untrimmed_jobs(folder, chosen):
    init = spiceinit(folder)
    jobs = []
    for one in chosen:
        header, cells = one.place / "header.spice", one.place / "cells.spice"
        for path in (header, cells):
            if not path.is_file():
                raise CheckError(f"{path} is missing")
        inputs = (header, cells, init, ROOT / "circuits" / "tansy_mixer.spice")
        jobs.append(Job(one.runs / state_name((0, 0)), twotone_deck(header, cells, 0, 0), init, inputs))
    return jobs


def untrimmed_report(one):
    """Lines comparing one sample's IM2 at code 0, and whether the model lies within the band."""
    transistor = read_transistor(one.runs / state_name((0, 0)))
    error_db, error_deg = polar(one.im2 / transistor.im2)
    within = inside(error_db, error_deg)
    line = (f"{one.sample:6d}  {show(transistor.im2)}  {show(one.im2)}  {show_ratio(error_db, error_deg, '+')}  "
            f"{transistor.iip2_dbm:7.2f} {one.iip2_dbm:7.2f} dBm  {transistor.offset_mv:8.3f} {one.offset_mv:8.3f} mV  "
            f"{verdict(within)}")
    return within, line


UNTRIMMED_HEADER = (f"{'sample':>6s}  {'transistor IM2':>23s}  {'model IM2':>23s}  {'model / transistor':>20s}  "
                    f"{'IIP2 tr., model':>19s}  {'IF offset tr., model':>23s}")


def run_jobs(jobs, count):
    """Runs the transistor decks, count at once. Prints one line a job and returns the failures."""
    with ThreadPoolExecutor(max_workers=max(1, count)) as pool:
        futures = [(job, pool.submit(run_job, job)) for job in jobs]
    broken = []
    for job, future in futures:
        try:
            outcome = future.result()
        except (bench.SimulationError, OSError) as error:
            broken.append(f"{job.folder}: {error}")
            continue
        print(f"  {job.folder}: " + ("reused, its inputs unchanged" if outcome == "reused" else f"ran in {outcome:.0f} s"))
    return broken


def main_untrimmed(args):
    try:
        picked = {folder: choose_untrimmed(folder, args.samples, args.choose, args.out) for folder in args.folders}
        chosen = {folder: found for folder, (found, _) in picked.items()}
        jobs = [job for folder in args.folders for job in untrimmed_jobs(folder, chosen[folder])]
    except (CheckError, OSError) as error:
        return bench.fail("model_im2", error)
    print(f"transistor runs at code 0, {max(1, args.jobs)} at once, largest time step {step_label(None)}:")
    broken = run_jobs(jobs, args.jobs)
    readable = (CheckError, MeasureError, rawfile.RawError, KeyError, OSError)
    agreed, total = 0, 0
    for folder in args.folders:
        first = chosen[folder][0]
        match = SAMPLE_FOLDER.match(first.place.name)
        print(f"\n== {folder} ({match['corner']}, range {float(match['range']):g}): samples "
              f"{', '.join(str(one.sample) for one in chosen[folder])} of {args.samples}, the largest untrimmed |IM2| "
              f"on the model first; the model's untrimmed IM2 over all {args.samples} samples is {picked[folder][1] * 1e6:.1f} uV rms")
        print(UNTRIMMED_HEADER)
        for one in chosen[folder]:
            try:
                within, line = untrimmed_report(one)
            except readable as error:
                broken.append(f"sample {one.sample} of {folder}: {error}")
                continue
            agreed += within
            total += 1
            print(line)
    print(f"\n== summary: the model's untrimmed IM2 within {BAND_DB:g} dB and {BAND_DEG:g} deg of the transistors' "
          f"in {agreed} of {total} samples")
    if broken:
        return bench.fail("model_im2", "no comparison for " + "; ".join(broken))
    return 0


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="--out folders of `signoff sim ... trim --at search=2` (or 0 with --untrimmed)")
    parser.add_argument("--out", default="build/model_im2", help="folder of the transistor runs")
    parser.add_argument("--jobs", type=int, default=2, help="transistor runs at once")
    parser.add_argument("--samples", type=int, default=20, help="samples that each folder must hold")
    parser.add_argument("--choose", type=int, default=CHOSEN, help="samples per folder with the largest untrimmed IM2")
    parser.add_argument("--max-step", type=float, default=None,
                        help="largest time step of the transistor runs (s), instead of the deck's own")
    parser.add_argument("--repeat-step", type=float, default=None,
                        help="also run the first chosen sample of each folder at this largest time step (s)")
    parser.add_argument("--span", type=int, nargs=2, default=[0, 1], metavar=("LOW", "HIGH"),
                        help="codes of each pair between which the IM2 per code is taken (default 0 1)")
    parser.add_argument("--untrimmed", action="store_true",
                        help="compare the untrimmed IM2 alone, on folders of `signoff sim ... trim --at search=0`")
    args = parser.parse_args(argv)
    if args.untrimmed:
        return main_untrimmed(args)
    try:
        if args.repeat_step is not None and args.repeat_step == (args.max_step or deck_step()):
            raise CheckError("the repeat must use another time step than the runs it repeats")
        span = tuple(args.span)
        states(span)
        chosen = {folder: choose(folder, args.samples, args.choose, args.out) for folder in args.folders}
        jobs = [job for folder in args.folders for job in jobs_of(folder, chosen[folder], args.max_step, args.repeat_step, span)]
    except (CheckError, OSError) as error:
        return bench.fail("model_im2", error)

    print(f"transistor runs, {max(1, args.jobs)} at once, largest time step {step_label(args.max_step)}, "
          f"IM2 per code from code {span[0]:+d} to {span[1]:+d} of each pair:")
    broken = run_jobs(jobs, args.jobs)

    results, spreads = [], {}
    readable = (CheckError, MeasureError, rawfile.RawError, KeyError, OSError)
    for folder in args.folders:
        name = Path(folder).name
        print(f"\n== {folder} ({chosen[folder][0].corner}): samples {', '.join(str(one.sample) for one in chosen[folder])} "
              f"of {args.samples}, the largest untrimmed |IM2| on the model first")
        for one in chosen[folder]:
            try:
                result, lines = sample_report(name, one, args.max_step, span)
            except readable as error:
                broken.append(f"sample {one.sample} of {folder}: {error}")
                continue
            results.append(result)
            print("\n".join(lines))
        if args.repeat_step is not None:
            try:
                lines, spreads[name] = repeat_report(chosen[folder], args.max_step, args.repeat_step, span)
            except readable as error:
                broken.append(f"the repeat of {folder}: {error}")
                continue
            print("\n".join(lines))
    if results:
        print()
        print("\n".join(summary(results, spreads)))
    if broken:
        return bench.fail("model_im2", "no comparison for " + "; ".join(broken))
    return 0


if __name__ == "__main__":
    sys.exit(main())
