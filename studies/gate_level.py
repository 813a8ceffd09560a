"""The trim's authority and the untrimmed IM2 against the high level of the switch gates, on transistors
and on the model, with controlled sources at the quad's gates."""

import argparse
import cmath
import hashlib
import json
import math
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import bench, rawfile
from measure.im2 import plot_run
from measure.spectrum import MeasureError, require_tone, two_tone, window
from model import model as model_bench
from model.extract import ExtractError, gate_files, top_capacitors
from model.model_tables import Gates, TableError, read_gates, write_gates

ROOT = Path(__file__).resolve().parent.parent
LO, RF1, RF2 = model_bench.LO, model_bench.RF1, model_bench.RF2
SETTLE, STOP = model_bench.SETTLE, model_bench.STOP
CONV_STOP = 1.3e-6
TRANSISTOR_OFFSETS = (0, 50, 100, 150, 200, 250, 300)  # mV below VDD
MODEL_STEP = 25  # mV
SLOWING = 4.0
REPLICA_ERROR = 30  # mV either side of the chosen level
SWITCH_MARGIN = 0.05  # V of Vds over Vdsat
HEADROOM = 0.1  # V, least Vds of M1 and M2
FLAT = 0.95  # share of the swing above which a gate counts as flat on
SMALL_SIGNAL = ("vth", "gm", "gmbs", "gds")
CANDIDATE_STEP = 5  # mV
VARIANTS = ("base", "slow")  # conv runs the base gates under conv's drive, on transistors only
SWITCHES = {"loap": ("d1", "ifp"), "loan": ("d1", "ifn"), "lobp": ("d2", "ifn"), "lobn": ("d2", "ifp")}
RUN_FOLDER = re.compile(r"^(?P<corner>.+?)_compare_[-\d.]+_range_(?P<range>[-\d.]+)$")
TIMEOUT = 3600


class StudyError(ValueError):
    """An input is missing, or a run does not hold what the study reads."""


# GATE WAVEFORMS

def swing(wave):
    """Low and high level of a gate waveform: the median of the samples below and above the middle."""
    middle = (np.max(wave) + np.min(wave)) / 2
    return float(np.median(wave[wave < middle])), float(np.median(wave[wave >= middle]))


def lowered(wave, high):
    """The waveform scaled about its own low level, so that its high level becomes high."""
    low, top = swing(wave)
    return low + (wave - low) * (high - low) / (top - low)


def crossing(wave, level, falling):
    """Fractional sample position of the one crossing of level in the given direction, on the periodic grid."""
    following = np.roll(wave, -1)
    if falling:
        found = np.nonzero((wave >= level) & (following < level))[0]
    else:
        found = np.nonzero((wave < level) & (following >= level))[0]
    if len(found) != 1:
        raise StudyError(f"the gate crosses {level:.3f} V {'down' if falling else 'up'} {len(found)} times a period, not once")
    k = found[0]
    return k + (wave[k] - level) / (wave[k] - following[k])


def fall_span(wave):
    """Start and length (samples) of the full fall (its 90 to 10% time divided by 0.8), and the start of the
    next full rise, counted from the fall's start."""
    low, high = swing(wave)
    size = len(wave)
    fall_upper = crossing(wave, low + 0.9 * (high - low), True)
    fall_lower = crossing(wave, low + 0.1 * (high - low), True)
    rise_lower = crossing(wave, low + 0.1 * (high - low), False)
    rise_upper = crossing(wave, low + 0.9 * (high - low), False)
    full = ((fall_lower - fall_upper) % size) / 0.8
    start = fall_upper - 0.1 * full
    rise = rise_lower - 0.1 * ((rise_upper - rise_lower) % size) / 0.8
    return start % size, full, (rise - start) % size


def slowed_fall(wave, factor=SLOWING):
    """The fall stretched factor-fold in time from where it starts. The low part between the end of the
    fall and the start of the next rise is compressed to make room, and the rest is left as it is."""
    size = len(wave)
    start, full, rise = fall_span(wave)
    stretched = factor * full
    if stretched > rise - full:
        raise StudyError(f"a fall of {full:.1f} samples slowed {factor:g}-fold runs into the next rise "
                         f"{rise:.1f} samples after it starts")
    offset = (np.arange(size) - start) % size
    source = np.where(offset < stretched, start + offset / factor,
                      np.where(offset < rise, start + full + (offset - stretched) * (rise - full) / (rise - stretched),
                               start + offset))
    known = np.arange(size + 1)
    return np.interp(source % size, known, np.append(wave, wave[0]))


def gate_set(gates_a, gates_b, high, slow):
    """The four gate waveforms at one high level; with slow, LOAP's fall is slowed."""
    waves = {"loap": lowered(gates_a.vp, high), "loan": lowered(gates_a.vn, high),
             "lobp": lowered(gates_b.vp, high), "lobn": lowered(gates_b.vn, high)}
    if slow:
        waves["loap"] = slowed_fall(waves["loap"])
    return waves


def edge_percent(wave):
    """10-90% fall time of a waveform as a share of the period."""
    low, high = swing(wave)
    upper = crossing(wave, low + 0.9 * (high - low), True)
    lower = crossing(wave, low + 0.1 * (high - low), True)
    return 100 * ((lower - upper) % len(wave)) / len(wave)


# TRANSISTOR DECK

def switch_fingers(cells_text):
    """{gate net: [device names]} of the quad's fingers in the flat tansy_core of the cells file. Each finger
    must join its gate's D node and IF node."""
    core = re.search(r"(?ims)^\.subckt\s+tansy_core\b(.*?)^\.ends", cells_text)
    if core is None:
        raise StudyError("the cells file holds no tansy_core")
    found = {gate: [] for gate in SWITCHES}
    for line in core.group(1).splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[2].lower() not in SWITCHES:
            continue
        if words[5].lower() != "sky130_fd_pr__nfet_01v8":
            raise StudyError(f"{words[0]} on {words[2]} is not an nfet_01v8")
        gate = words[2].lower()
        if {words[1].lower(), words[3].lower()} != set(SWITCHES[gate]):
            raise StudyError(f"{words[0]} on {gate} joins {words[1]} and {words[3]}, not {' and '.join(SWITCHES[gate])}")
        found[gate].append(words[0].lower())
    empty = [gate for gate, names in found.items() if not names]
    if empty:
        raise StudyError(f"no switch finger on {', '.join(empty)} in the flat tansy_core; the study needs the extracted core")
    return found


def device_vector(device, quantity):
    return f"@m.xcore.{device}.msky130_fd_pr__nfet_01v8[{quantity}]"


def device_vectors(fingers):
    """{name in the raw file: device parameter}: Vdsat of every finger, and Vth, gm, gmbs and gds of the first
    finger of each switch."""
    found = {}
    for gate in SWITCHES:
        for device in fingers[gate]:
            found[f"vdsat_{device}"] = device_vector(device, "vdsat")
        first = fingers[gate][0]
        for quantity in SMALL_SIGNAL:
            found[f"{quantity}_{first}"] = device_vector(first, quantity)
    return found


def phase_source(name, node, wave, frequency):
    """A behavioural source that plays one period of samples back as a function of the LO phase, the first
    sample repeated at the period's end. A PWL source would put a breakpoint on every sample, which
    cut ngspice's step to about 2 ps and made a run nine times longer."""
    values = np.append(wave, wave[0])
    pairs = [f"{k / len(wave):.8f},{value:.6f}" for k, value in enumerate(values)]
    phase = f"time*{frequency:.9g}-floor(time*{frequency:.9g})"
    lines = [f"{name} {node} 0 V = pwl({phase},"]
    for first in range(0, len(pairs), 8):
        lines.append("+ " + ", ".join(pairs[first:first + 8]) + ("," if first + 8 < len(pairs) else ")"))
    return "\n".join(lines)


CONV_TONES = """* ONE RF TONE AT LO + 2 MHZ, -40 DBM AVAILABLE FROM 200 OHM DIFFERENTIAL, AS IN CONV
Vrfp rfp_src 0 sin(0 {half:.9g} {frequency:.9g} 0 0 0)
Vrfn rfn_src 0 sin(0 {half:.9g} {frequency:.9g} 0 0 180)"""


def transistor_deck(case, waves, fingers, title, drive="twotone"):
    """Deck of tansy_core and tansy_load with the four gates driven from waves, under the two tones of
    benches/twotone.sp or the single tone and length of benches/conv.sp."""
    tone = model_bench.tone_amplitude()
    sources = "\n".join(phase_source(f"Bg{net[2:]}", net, wave, LO) for net, wave in waves.items())
    vectors = device_vectors(fingers)
    saved = " ".join(vectors.values())
    lets = "\n".join(f"let {name} = {parameter}" for name, parameter in vectors.items())
    written = " ".join(vectors)
    text = f"""{title}
.include {case.header}
.include {case.cells}

* SUPPLY AND STATIC PINS
Vdd vdd 0 {case.vdd:g}
Vrange range_src 0 {case.range * case.vdd:g}
Rrange range_src range 1k
Iref vdd iref 10u
* The driver's bias line, held where the model's tables hold it
Vblo iblo 0 0.9

* TWO RF TONES, EACH AT -30 DBM AVAILABLE FROM 200 OHM DIFFERENTIAL
Vrfp1 rfp_src rfp_mid sin(0 {tone / 2:.9g} {RF1:.9g} 0 0 0)
Vrfp2 rfp_mid 0 sin(0 {tone / 2:.9g} {RF2:.9g} 0 0 0)
Vrfn1 rfn_src rfn_mid sin(0 {tone / 2:.9g} {RF1:.9g} 0 0 180)
Vrfn2 rfn_mid 0 sin(0 {tone / 2:.9g} {RF2:.9g} 0 0 180)
Rrfp rfp_src rfp_c 100
Rrfn rfn_src rfn_c 100
Crfp rfp_c rfp 10p
Crfn rfn_c rfn 10p

* QUAD GATES, CONTROLLED SOURCES
{sources}

* CORE, LOAD AND IF LOAD
xcore rfp rfn loap loan lobp lobn ifp ifn iref range iblo vdd 0 tansy_core
xload ifp ifn range vdd 0 tansy_load
{top_capacitors(ROOT)}
Cifp ifp 0 1p
Cifn ifn 0 1p

.save v(ifp) v(ifn) v(rfp) v(rfn) v(xcore.d1) v(xcore.d2) v(xcore.s1) v(xcore.s2) {saved}
.tran 20p {STOP:.6g} 0 20p

.control
set num_threads=1
run
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let ifp = v(ifp)
let ifn = v(ifn)
let d1 = v(xcore.d1)
let d2 = v(xcore.d2)
let vds_m1 = v(xcore.d1) - v(xcore.s1)
let vds_m2 = v(xcore.d2) - v(xcore.s2)
{lets}
write gate_level.raw time vif vrf ifp ifn d1 d2 vds_m1 vds_m2 {written}
.endc
.end
"""
    if drive == "twotone":
        return text
    if drive != "conv":
        raise StudyError(f"no drive {drive!r}")
    tones = text[text.index("* TWO RF TONES"):text.index("Rrfp rfp_src")]
    single = CONV_TONES.format(half=model_bench.tone_amplitude(model_bench.CONV_DBM) / 2, frequency=RF1) + "\n"
    return text.replace(tones, single).replace(f".tran 20p {STOP:.6g} 0 20p", f".tran 20p {CONV_STOP:.6g} 0 20p")


# READING A RUN

def flat_mask(times, wave, period):
    """Where a gate waveform, played back periodically, lies in the flat part of its on half."""
    low, high = swing(wave)
    phase = (times / period) % 1.0
    grid = np.arange(len(wave) + 1) / len(wave)
    level = np.interp(phase, grid, np.append(wave, wave[0]))
    return level >= low + FLAT * (high - low)


def vector(plot, name, source):
    if name not in plot:
        raise StudyError(f"{source} holds no vector {name}")
    return np.real(np.asarray(plot[name]))


def drive_figures(plot, waves, source, names):
    """IM2 phasor, gain, IIP3, IIP2, IF levels and the flat D1 and D2 levels of a two-tone run. names maps
    d1, d2, ifp and ifn to the run's vector names."""
    times = vector(plot, "time", source)
    signals = {"time": times, "vrf": vector(plot, "vrf", source), "vif": vector(plot, "vif", source)}
    result = two_tone(times, signals["vrf"], signals["vif"], LO, RF1, RF2, SETTLE)
    run = plot_run(signals, LO, RF1, RF2, SETTLE)
    start, stop = window(times, SETTLE, 1 / LO)
    inside = (times >= start) & (times <= stop)
    figures = {"im2": run.im2, "iip2_dbm": result.iip2_dbm, "gain_db": result.gain_db, "iip3_dbm": result.iip3_dbm,
               "if_offset_mv": float(np.mean(signals["vif"][inside])) * 1e3}
    for node in ("ifp", "ifn"):
        figures[f"{node}_v"] = float(np.mean(vector(plot, names[node], source)[inside]))
    for drain, nets in (("d1", ("loap", "loan")), ("d2", ("lobp", "lobn"))):
        flat = inside & (flat_mask(times, waves[nets[0]], 1 / LO) | flat_mask(times, waves[nets[1]], 1 / LO))
        if np.count_nonzero(flat) < 100:
            raise StudyError(f"{source}: too few samples in the flat part of the {drain.upper()} gates")
        figures[f"{drain}_flat_v"] = float(np.mean(vector(plot, names[drain], source)[flat]))
        figures[f"{drain}_min_v"] = float(np.min(vector(plot, names[drain], source)[inside]))
    return figures, inside


def switch_figures(plot, waves, fingers, inside, path):
    """Per switch, over the flat part of its on half: Vds less Vdsat (BSIM4) as a mean over the run and at
    its least, Vds less (Vgs - Vth), and the share gds / (gm + gmbs + gds) by which its source (D1 or D2)
    follows its drain (the IF) at a fixed current. The worst switch of each."""
    times = vector(plot, "time", path)
    rest, least, square, follow = {}, {}, {}, {}
    for gate, (drain, if_node) in SWITCHES.items():
        flat = inside & flat_mask(times, waves[gate], 1 / LO)
        source_level = vector(plot, drain, path)[flat]
        vds = vector(plot, if_node, path)[flat] - source_level
        margins = [vds - vector(plot, f"vdsat_{device}", path)[flat] for device in fingers[gate]]
        rest[gate] = min(float(np.mean(margin)) for margin in margins)
        least[gate] = min(float(np.min(margin)) for margin in margins)
        first = fingers[gate][0]
        parameter = {quantity: vector(plot, f"{quantity}_{first}", path)[flat] for quantity in SMALL_SIGNAL}
        gate_level = np.interp((times[flat] * LO) % 1.0, np.arange(len(waves[gate]) + 1) / len(waves[gate]),
                               np.append(waves[gate], waves[gate][0]))
        square[gate] = float(np.mean(vds - (gate_level - source_level - parameter["vth"])))
        follow[gate] = float(np.mean(parameter["gds"] / (parameter["gm"] + parameter["gmbs"] + parameter["gds"])))
    vds_gm = min(np.min(vector(plot, "vds_m1", path)[inside]), np.min(vector(plot, "vds_m2", path)[inside]))
    return {"vds_gm_min_v": float(vds_gm), "margin_rest_v": min(rest.values()), "margin_least_v": min(least.values()),
            "margin_square_v": min(square.values()), "follow": max(follow.values())}


def read_transistor(path, waves, fingers):
    """Figures of one two-tone transistor run, from its raw file."""
    plot = rawfile.last(path, "transient")
    names = {"d1": "d1", "d2": "d2", "ifp": "ifp", "ifn": "ifn"}
    figures, inside = drive_figures(plot, waves, path, names)
    figures.update(switch_figures(plot, waves, fingers, inside, path))
    return figures


def read_conv(path, waves, fingers):
    """Figures of one run under conv's drive: its gain, the flat D1 and D2 levels and the switch figures
    over conv's own window (whole IF periods after the settling)."""
    plot = rawfile.last(path, "transient")
    times = vector(plot, "time", path)
    start, stop = window(times, SETTLE, 1 / (RF1 - LO))
    inside = (times >= start) & (times <= stop)
    output = require_tone(times, vector(plot, "vif", path), RF1 - LO, start, stop, "the IF")
    rf = require_tone(times, vector(plot, "vrf", path), RF1, start, stop, "the RF")
    figures = {"gain_db": 20 * math.log10(output / rf)}
    for drain, nets in (("d1", ("loap", "loan")), ("d2", ("lobp", "lobn"))):
        flat = inside & (flat_mask(times, waves[nets[0]], 1 / LO) | flat_mask(times, waves[nets[1]], 1 / LO))
        figures[f"{drain}_flat_v"] = float(np.mean(vector(plot, drain, path)[flat]))
    figures.update(switch_figures(plot, waves, fingers, inside, path))
    return figures


def read_model(plot, waves, source):
    names = {"d1": "vd1", "d2": "vd2", "ifp": "vifp", "ifn": "vifn"}
    figures, _ = drive_figures(plot, waves, source, names)
    return figures


# CASES AND JOBS

@dataclass
class Case:
    corner: str
    range: int
    folder: Path       # model bench run folder
    header: Path
    cells: Path
    spiceinit: Path
    vdd: float
    gates_a: Gates
    gates_b: Gates

    @property
    def name(self):
        return f"{self.corner}_{self.range}"

    @property
    def title(self):
        return f"{self.corner}, {'hi' if self.range else 'lo'} (RANGE={self.range})"


def header_vdd(path):
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", Path(path).read_text())
    if not found:
        raise StudyError(f"{path} sets no vdd")
    return float(found[-1])


def read_cases(out):
    """The cases of a `signoff sim ... model --at compare=0` output folder, one per corner and range."""
    out = Path(out)
    spiceinit = out / "spice" / ".spiceinit"
    if not spiceinit.is_file() or "ngbehavior=hsa" not in spiceinit.read_text():
        raise StudyError(f"{spiceinit} is missing or does not set ngbehavior=hsa")
    cases = []
    for place in sorted(out.glob("spec/model/*")):
        match = RUN_FOLDER.match(place.name)
        if not place.is_dir() or not match:
            continue
        log = place / "command.log"
        if not log.is_file() or "gain_db" not in bench.parse_figures(log.read_text()):
            raise StudyError(f"the model run {place} did not finish; see {log}")
        header, cells = place / "header.spice", place / "cells.spice"
        paths = [header, cells, *gate_files(place, 0, 0, joint=True)]
        missing = [str(path) for path in paths if not path.is_file()]
        if missing:
            raise StudyError(f"{', '.join(missing)} missing")
        cases.append(Case(match["corner"], int(float(match["range"])), place, header, cells, spiceinit,
                          header_vdd(header), read_gates(paths[2]), read_gates(paths[3])))
    if not cases:
        raise StudyError(f"{out} holds no model run")
    return cases


@dataclass
class Job:
    case: Case
    kind: str     # transistor or model
    offset: int   # mV below VDD
    variant: str  # base or slow
    folder: Path

    @property
    def high(self):
        return self.case.vdd - self.offset * 1e-3

    def waves(self):
        return gate_set(self.case.gates_a, self.case.gates_b, self.high, self.variant == "slow")


def jobs_of(case, work, transistor_offsets, model_offsets):
    found = []
    for kind, offsets, variants in (("transistor", transistor_offsets, VARIANTS), ("model", model_offsets, VARIANTS),
                                    ("transistor", transistor_offsets, ("conv",))):
        for offset in offsets:
            for variant in variants:
                found.append(Job(case, kind, offset, variant, Path(work) / case.name / kind / f"{offset}mV_{variant}"))
    return found


def write_job_gates(job, waves):
    period = 1 / LO
    path_a, path_b = job.folder / "gates_a.tab", job.folder / "gates_b.tab"
    write_gates(path_a, "a", 0, period, waves["loap"], waves["loan"])
    write_gates(path_b, "b", 0, period, waves["lobp"], waves["lobn"])
    return path_a, path_b


def stamp(*parts):
    digest = hashlib.sha256()
    for part in parts:
        digest.update(part if isinstance(part, bytes) else str(part).encode())
    return digest.hexdigest()


def run_transistor(job):
    """Runs one transistor deck unless the folder holds the figures of exactly its inputs; returns the figures."""
    case, waves = job.case, job.waves()
    fingers = switch_fingers(case.cells.read_text())
    title = (f"Gate-level study (controlled sources at the quad's gates), {case.title}, high level {job.high:.3f} V, "
             f"{'LOAP fall slowed' if job.variant == 'slow' else 'gates as captured'}")
    if job.variant == "conv":
        title += ", conv's drive"
    deck = transistor_deck(case, waves, fingers, title, "conv" if job.variant == "conv" else "twotone")
    key = stamp(deck, case.header.read_bytes(), case.cells.read_bytes(), case.spiceinit.read_bytes())
    saved = job.folder / "figures.json"
    if saved.is_file():
        held = json.loads(saved.read_text())
        if held.get("stamp") == key:
            return decode(held["figures"]) | {"reused": 1}
    job.folder.mkdir(parents=True, exist_ok=True)
    saved.unlink(missing_ok=True)
    write_job_gates(job, waves)
    shutil.copyfile(case.spiceinit, job.folder / ".spiceinit")
    started = time.perf_counter()
    bench.run_deck(job.folder, "gate_level", deck, timeout=TIMEOUT, strict=True)
    seconds = time.perf_counter() - started
    raw = job.folder / "gate_level.raw"
    if not raw.is_file():
        raise bench.SimulationError(f"ngspice wrote no gate_level.raw in {job.folder}")
    figures = (read_conv if job.variant == "conv" else read_transistor)(raw, waves, fingers)
    figures["seconds"] = seconds
    saved.write_text(json.dumps({"stamp": key, "figures": encode(figures)}, indent=1) + "\n")
    raw.unlink()
    return figures


def run_model(job):
    """One model two-tone on the case's tables; a run that leaves the tables raises MeasureError."""
    waves = job.waves()
    shutil.rmtree(job.folder, ignore_errors=True)
    job.folder.mkdir(parents=True)
    gates_a, gates_b = write_job_gates(job, waves)
    started = time.perf_counter()
    try:
        _, _, _, plot = model_bench.model_two_tone(job.folder, job.case.folder / "tables", gates_a, gates_b)
        figures = read_model(plot, waves, job.folder / "twotone.out")
    finally:
        for output in job.folder.glob("*.out"):
            output.unlink()
    figures["seconds"] = time.perf_counter() - started
    return figures


def perform(job):
    return run_transistor(job) if job.kind == "transistor" else run_model(job)


def encode(figures):
    return {key: [value.real, value.imag] if isinstance(value, complex) else value for key, value in figures.items()}


def decode(figures):
    return {key: complex(*value) if isinstance(value, list) else value for key, value in figures.items()}


# ANALYSIS

@dataclass
class Curve:
    """Untrimmed IM2 and authority (volts, complex) against the offset below VDD (mV)."""
    offsets: np.ndarray
    im2: np.ndarray
    authority: np.ndarray

    def at(self, offset):
        return (complex(np.interp(offset, self.offsets, self.authority.real)
                        + 1j * np.interp(offset, self.offsets, self.authority.imag)))


def curve(results, offsets):
    """The curve of the offsets whose base and slowed runs both have figures."""
    kept = [offset for offset in offsets if isinstance(results.get((offset, "base")), dict)
            and isinstance(results.get((offset, "slow")), dict)]
    im2 = np.array([results[offset, "base"]["im2"] for offset in kept])
    slow = np.array([results[offset, "slow"]["im2"] for offset in kept])
    return Curve(np.array(kept, dtype=float), im2, slow - im2)


def interpolated(offsets, values, offset):
    return float(np.interp(offset, offsets, values))


def triode_exit(offsets, margins, need=SWITCH_MARGIN):
    """Smallest offset below VDD (mV) from which the rest margin stays at need or more down to the last
    offset; None where it never does, 0 where it already holds at VDD."""
    offsets, margins = np.asarray(offsets, dtype=float), np.asarray(margins, dtype=float)
    if margins[-1] < need:
        return None
    last_short = np.nonzero(margins < need)[0]
    if len(last_short) == 0:
        return 0.0
    k = last_short[-1]
    return float(offsets[k] + (need - margins[k]) * (offsets[k + 1] - offsets[k]) / (margins[k + 1] - margins[k]))


def least_projection(curve_, centre, half=REPLICA_ERROR, step=CANDIDATE_STEP):
    """The least component of the authority along its direction at centre, over centre +-half, in volts."""
    middle = curve_.at(centre)
    if middle == 0:
        return 0.0
    direction = middle / abs(middle)
    return min((curve_.at(offset) * direction.conjugate()).real
               for offset in np.arange(centre - half, centre + half + step / 2, step))


@dataclass
class Choice:
    centre: float = None
    least: float = None      # volts
    reason: str = ""
    feasible: bool = False


def choose(curve_, exit_offset, headroom_offsets, headroom_values, half=REPLICA_ERROR, step=CANDIDATE_STEP):
    """The centre offset whose window of +-half keeps the largest least authority along its own direction,
    among centres whose whole window keeps the switches out of triode and M1 and M2 at HEADROOM."""
    low, high = curve_.offsets[0] + half, curve_.offsets[-1] - half
    candidates = np.arange(low, high + step / 2, step)
    scored = []
    for centre in candidates:
        out_of_triode = exit_offset is not None and centre - half >= exit_offset - 1e-9
        headroom = interpolated(headroom_offsets, headroom_values, centre + half) >= HEADROOM
        scored.append((centre, least_projection(curve_, centre, half, step), out_of_triode, headroom))
    feasible = [item for item in scored if item[2] and item[3]]
    if feasible:
        centre, least, *_ = max(feasible, key=lambda item: item[1])
        reason = f"largest least authority among windows out of triode with M1 and M2 at {HEADROOM:g} V or more"
        if centre >= candidates[-1] - 1e-9:
            reason += "; the window ends at the lowest level run, and lower levels were not run"
        return Choice(centre, least, reason, True)
    out = [item for item in scored if item[2]]
    if out:
        centre, least, *_ = min(out, key=lambda item: item[0])
        return Choice(centre, least, f"no window out of triode keeps M1 and M2 at {HEADROOM:g} V at its low end; this is "
                                     "the highest window out of triode, which loses the least headroom")
    centre, least, *_ = max(scored, key=lambda item: item[1])
    return Choice(centre, least, "no window lies out of triode within the levels run; the best authority is shown")


# REPORT

def show(value):
    return f"{abs(value) * 1e6:8.2f} {math.degrees(cmath.phase(value)):7.1f}"


def case_table(case, transistor, model, transistor_offsets, model_offsets):
    head = (f"{'below':>5s} {'VH':>5s} | {'transistors: IM2':>16s} {'authority':>16s} {'IIP2':>5s} {'gain':>5s} {'D1':>5s} "
            f"{'D2':>5s} {'M1,M2':>5s} {'margin':>6s} | {'model: IM2':>16s} {'authority':>16s} {'IIP2':>5s} {'gain':>5s} "
            f"{'D1':>5s}")
    units = (f"{'mV':>5s} {'V':>5s} | {'uV deg':>16s} {'uV deg':>16s} {'dBm':>5s} {'dB':>5s} {'V':>5s} {'V':>5s} "
             f"{'Vds V':>5s} {'V':>6s} | {'uV deg':>16s} {'uV deg':>16s} {'dBm':>5s} {'dB':>5s} {'V':>5s}")
    lines = ["two tones at -30 dBm each; margin is the switches' least Vds less Vdsat under the swing", head, units]
    width = len(head.split("|")[1]) - 2
    for offset in sorted(set(transistor_offsets) | set(model_offsets)):
        cells = [f"{offset:5d} {case.vdd - offset * 1e-3:5.3f} |"]
        base, slow = transistor.get((offset, "base")), transistor.get((offset, "slow"))
        if isinstance(base, dict) and isinstance(slow, dict):
            cells.append(f"{show(base['im2'])} {show(slow['im2'] - base['im2'])} {base['iip2_dbm']:5.1f} "
                         f"{base['gain_db']:5.2f} {base['d1_flat_v']:5.3f} {base['d2_flat_v']:5.3f} "
                         f"{base['vds_gm_min_v']:5.3f} {base['margin_least_v']:+6.3f} |")
        elif offset in transistor_offsets:
            cells.append(f"{'no figures, see the end':>{width}s} |")
        else:
            cells.append(" " * width + " |")
        base, slow = model.get((offset, "base")), model.get((offset, "slow"))
        if isinstance(base, dict) and isinstance(slow, dict):
            cells.append(f"{show(base['im2'])} {show(slow['im2'] - base['im2'])} {base['iip2_dbm']:5.1f} "
                         f"{base['gain_db']:5.2f} {base['d1_flat_v']:5.3f}")
        elif offset in model_offsets:
            left = [variant for variant, item in zip(VARIANTS, (base, slow)) if isinstance(item, str) and "left its tables" in item]
            cells.append(f"left its tables ({', '.join(left)})" if left else "no figures, see the end")
        lines.append(" ".join(cells))

    lines += ["conv's drive (one tone at -40 dBm), base gates, transistors; margins over the flat part of each on half, "
              "worst switch",
              f"{'below':>5s} {'VH':>5s} | {'gain':>5s} {'D1':>5s} {'D2':>5s} {'M1,M2':>5s} {'Vdsat margin':>13s} "
              f"{'Vgs-Vth':>7s} {'follow':>6s}",
              f"{'mV':>5s} {'V':>5s} | {'dB':>5s} {'V':>5s} {'V':>5s} {'Vds V':>5s} {'least, mean V':>13s} "
              f"{'mean V':>7s} {'':>6s}"]
    for offset in transistor_offsets:
        conv = transistor.get((offset, "conv"))
        if isinstance(conv, dict):
            lines.append(f"{offset:5d} {case.vdd - offset * 1e-3:5.3f} | {conv['gain_db']:5.2f} {conv['d1_flat_v']:5.3f} "
                         f"{conv['d2_flat_v']:5.3f} {conv['vds_gm_min_v']:5.3f} {conv['margin_least_v']:+6.3f} "
                         f"{conv['margin_rest_v']:+6.3f} {conv['margin_square_v']:+7.3f} {conv['follow']:6.3f}")
        else:
            lines.append(f"{offset:5d} {case.vdd - offset * 1e-3:5.3f} | no figures, see the end")
    return lines


def floor_offset(offsets, values, need=HEADROOM):
    """Smallest offset below VDD (mV) at which a figure that falls with the offset reaches need, or None."""
    offsets, values = np.asarray(offsets, dtype=float), np.asarray(values, dtype=float)
    short = np.nonzero(values < need)[0]
    if len(short) == 0:
        return None
    k = short[0]
    if k == 0:
        return float(offsets[0])
    return float(offsets[k - 1] + (values[k - 1] - need) * (offsets[k] - offsets[k - 1]) / (values[k - 1] - values[k]))


def exit_text(case, offset, margins):
    if offset is None:
        return f"not within {margins[0]:.0f} mV"
    if offset == 0.0:
        return f"at or above VDD ({margins[1] * 1e3:+.0f} mV there)"
    return f"{offset:.0f} mV below VDD (VH {case.vdd - offset * 1e-3:.3f} V)"


def summarize_case(case, transistor, model, transistor_offsets, model_offsets):
    """The case's lines and its summary entry."""
    low_a, high_a = swing(case.gates_a.vp)
    lines = [f"== {case.title}, VDD {case.vdd:g} V, model run folder {case.folder}",
             f"gates at code 0: LOAP {low_a * 1e3:.1f} mV to {high_a:.4f} V, 10-90% fall {edge_percent(case.gates_a.vp):.2f}% "
             f"of the period, {edge_percent(slowed_fall(case.gates_a.vp)):.2f}% when slowed; high levels "
             + ", ".join(f"{name} {swing(wave)[1]:.4f} V" for name, wave in
                         (("LOAN", case.gates_a.vn), ("LOBP", case.gates_b.vp), ("LOBN", case.gates_b.vn)))]
    lines += case_table(case, transistor, model, transistor_offsets, model_offsets)
    entry = {"case": case.title}
    found = curve(transistor, transistor_offsets)
    kept = [int(offset) for offset in found.offsets]
    if len(kept) < 2:
        lines.append("fewer than two levels with both transistor runs; no choice")
        return lines, entry
    kept = [offset for offset in kept if isinstance(transistor.get((offset, "conv")), dict)]
    if len(kept) < 2:
        lines.append("fewer than two levels with conv-drive runs; no choice")
        return lines, entry
    figure = {name: [transistor[offset, "conv"][name] for offset in kept]
              for name in ("margin_rest_v", "margin_least_v", "margin_square_v", "vds_gm_min_v", "follow")}
    swing_margin = [transistor[offset, "base"]["margin_least_v"] for offset in kept]
    exits = {"vdsat": triode_exit(kept, figure["margin_least_v"]), "square": triode_exit(kept, figure["margin_square_v"]),
             "swing": triode_exit(kept, swing_margin)}
    floor = floor_offset(kept, figure["vds_gm_min_v"])
    entry.update(exits=exits, floor=floor, vdd=case.vdd)
    lines.append(f"switches {SWITCH_MARGIN * 1e3:.0f} mV out of triode over the flat part of their on half: by Vdsat under "
                 f"conv's drive {exit_text(case, exits['vdsat'], (kept[-1], figure['margin_least_v'][0]))}; by Vgs - Vth "
                 f"{exit_text(case, exits['square'], (kept[-1], figure['margin_square_v'][0]))}; by Vdsat under the -30 dBm "
                 f"two-tone swing {exit_text(case, exits['swing'], (kept[-1], swing_margin[0]))}")
    lines.append(f"M1 and M2 keep {HEADROOM:g} V under conv's drive " +
                 (f"down to {kept[-1]} mV below VDD" if floor is None else
                  f"down to {floor:.0f} mV below VDD (VH {case.vdd - floor * 1e-3:.3f} V)"))
    exit_offset = exits["vdsat"]
    choice = choose(found, exit_offset, kept, figure["vds_gm_min_v"])
    entry["choice"] = choice
    ends = [choice.centre - REPLICA_ERROR, choice.centre + REPLICA_ERROR]
    authority = found.at(choice.centre)
    sizes = [abs(found.at(offset)) for offset in np.arange(ends[0], ends[1] + 1, CANDIDATE_STEP)]
    if exit_offset is None:
        relative = ""
    elif exit_offset == 0.0:
        relative = ", with the switches out of triode by Vdsat at VDD already"
    else:
        relative = f", {choice.centre - exit_offset:.0f} mV below the Vdsat exit"
    lines.append(f"chosen: {choice.centre:.0f} mV below VDD (VH {case.vdd - choice.centre * 1e-3:.3f} V){relative}, "
                 f"{choice.reason}")
    lines.append(f"  authority {show(authority).strip()} uV deg there, {show(found.at(ends[0])).strip()} at "
                 f"{ends[0]:.0f} mV and {show(found.at(ends[1])).strip()} at {ends[1]:.0f} mV; over +-{REPLICA_ERROR} mV "
                 f"its size runs from {min(sizes) * 1e6:.1f} to {max(sizes) * 1e6:.1f} uV and its least component along "
                 f"its direction at the centre is {choice.least * 1e6:.1f} uV"
                 + (", so it changes sign within the window" if choice.least <= 0 else ""))
    untrimmed = complex(np.interp(choice.centre, found.offsets, found.im2.real), np.interp(choice.centre, found.offsets, found.im2.imag))
    lines.append(f"  untrimmed IM2 {abs(untrimmed) * 1e6:.2f} uV against {abs(found.im2[0]) * 1e6:.2f} uV at VDD; "
                 f"share by which D1 follows the IF {interpolated(kept, figure['follow'], choice.centre):.3f} against "
                 f"{figure['follow'][0]:.3f} at VDD (conv's drive); least Vds of M1 and M2 under conv's drive "
                 f"{interpolated(kept, figure['vds_gm_min_v'], ends[1]):.3f} V at {ends[1]:.0f} mV")
    model_curve = curve(model, model_offsets)
    if len(model_curve.offsets) >= 2 and model_curve.offsets[0] <= ends[0] and model_curve.offsets[-1] >= ends[1]:
        lines.append(f"  model over the same window: authority {show(model_curve.at(ends[0])).strip()} to "
                     f"{show(model_curve.at(ends[1])).strip()} uV deg, least component along the transistors' direction "
                     f"{least_along(model_curve, authority, ends) * 1e6:.1f} uV")
    else:
        lines.append("  the model has no figures over the whole window")
    entry.update(authority=authority, sizes=(min(sizes), max(sizes)), untrimmed=untrimmed)
    return lines, entry


def least_along(curve_, direction, ends, step=CANDIDATE_STEP):
    unit = direction / abs(direction)
    return min((curve_.at(offset) * unit.conjugate()).real for offset in np.arange(ends[0], ends[1] + step / 2, step))


def offset_text(offset):
    return "-" if offset is None else f"{offset:.0f}"


def summary(entries):
    lines = ["== summary (mV below VDD; exits where the switch margin reaches "
             f"{SWITCH_MARGIN * 1e3:.0f} mV, 0 where it holds at VDD; floor where M1 and M2 reach {HEADROOM:g} V)",
             f"{'case':24s} {'Vdsat exit':>10s} {'Vgs-Vth exit':>12s} {'swing exit':>10s} {'M1 floor':>8s} {'chosen':>6s} "
             f"{'authority uV deg':>16s} {'size over +-' + str(REPLICA_ERROR) + ' mV':>20s}"]
    for entry in entries:
        choice = entry.get("choice")
        if choice is None:
            lines.append(f"{entry['case']:24s} no choice")
            continue
        exits = entry["exits"]
        lines.append(f"{entry['case']:24s} {offset_text(exits['vdsat']):>10s} {offset_text(exits['square']):>12s} "
                     f"{offset_text(exits['swing']):>10s} {offset_text(entry['floor']):>8s} {choice.centre:6.0f} "
                     f"{show(entry['authority']):>16s} {entry['sizes'][0] * 1e6:9.1f} to {entry['sizes'][1] * 1e6:6.1f} uV"
                     + ("" if choice.feasible else "  (constraint short, see the case)"))
    return lines


def not_run(cases):
    corners = sorted({case.corner for case in cases})
    return ["== not run",
            f"- corners other than {' and '.join(corners)} (fast_hot and the crossings of benches/crossings.toml)",
            "- mismatch samples; every run is the nominal circuit, so the untrimmed IM2 here is the nominal circuit's own "
            "and not the offsets' IM2 that the level is meant to cut",
            "- a slowed fall of LOAN, LOBP or LOBN, and the trim's own codes; the slowed fall is a synthetic stretch of "
            "the captured LOAP fall",
            "- a level circuit: every level is the captured waveform scaled about its low level, with no droop, no "
            "change of edge and no replica error of its own",
            "- the -40 dBm repeat; at -30 dBm per tone the IF swing takes the switch margin under zero at the upper "
            "levels (the least margin column)",
            "- transistor levels between the 50 mV steps; the windows are read by linear interpolation between them"]


# MAIN

def run_all(jobs, workers):
    results = {}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [(job, pool.submit(perform, job)) for job in jobs]
        for job, future in futures:
            try:
                results[job.case.name, job.kind, job.offset, job.variant] = future.result()
            except MeasureError as error:
                text = str(error)
                results[job.case.name, job.kind, job.offset, job.variant] = (
                    f"left its tables: {text}" if "left the model" in text or "left its tables" in text else text)
            except (StudyError, bench.SimulationError, rawfile.RawError, TableError, ExtractError, KeyError, OSError) as error:
                results[job.case.name, job.kind, job.offset, job.variant] = str(error) or type(error).__name__
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model_out", help="--out folder of `signoff sim ... model --at compare=0`")
    parser.add_argument("--work", default="build/gate_level", help="folder of the study's runs")
    parser.add_argument("--jobs", type=int, default=3, help="runs at once, ngspice and model alike")
    parser.add_argument("--offsets", type=int, nargs="+", default=list(TRANSISTOR_OFFSETS),
                        help="transistor levels, mV below VDD")
    parser.add_argument("--model-step", type=int, default=MODEL_STEP, help="model level step, mV")
    parser.add_argument("--cases", nargs="+", help="only these cases, such as tt_1")
    args = parser.parse_args(argv)
    started = time.perf_counter()
    try:
        cases = read_cases(args.model_out)
        if args.cases:
            cases = [case for case in cases if case.name in args.cases]
        model_offsets = list(range(0, max(args.offsets) + 1, args.model_step))
        jobs = [job for case in cases for job in jobs_of(case, args.work, sorted(args.offsets), model_offsets)]
    except (StudyError, TableError, ExtractError, OSError) as error:
        return bench.fail("gate_level", error)
    results = run_all(jobs, args.jobs)

    print("Experiment on the circuit with controlled voltage sources at the quad's four gates (LOAP, LOAN, LOBP, LOBN),")
    print("not a circuit of the IP. tansy_core is the extracted core, tansy_load the schematic, no mismatch.")
    print(f"Gates: one settled LO period of the driver's own waveforms at code 0 at each corner and range (model bench,")
    print(f"{args.model_out}), each scaled about its low level so that its high level is VH. The slowed variant")
    print(f"stretches LOAP's full fall (10-90% time / 0.8) {SLOWING:g}-fold from where it starts and compresses the low")
    print("part before the next rise to make room. Two tones at 433.92 and 434.32 MHz, -30 dBm available each from")
    print("200 ohm, LO 431.92 MHz, 1 pF per IF pin and tansy_mixer's IF wire estimates, 5.35 us, window from 0.3 us.")
    print("IM2 is the IF phasor at the beat against the RF beat (measure/im2.py). Authority is the IM2 of the slowed")
    print("variant less the base IM2 at the same level. D1 and D2 are their means over the flat part of their gates'")
    print(f"on halves (gate above {FLAT:.0%} of its swing). The base gates run again under conv's drive (one tone at")
    print("-40 dBm, 2 MHz above the LO, 1.3 us), which gives the headroom row's least Vds of M1 and M2 and the switch")
    print("margins: Vds less Vdsat (BSIM4) at its least and its mean over the flat part of each on half, Vds less")
    print("(Vgs - Vth), and the share gds / (gm + gmbs + gds) by which D1 or D2 follows the IF at a fixed switch current.")
    print()
    entries, failures = [], []
    for case in cases:
        transistor = {(offset, variant): results[case.name, "transistor", offset, variant]
                      for offset in args.offsets for variant in VARIANTS + ("conv",)}
        model = {(offset, variant): results[case.name, "model", offset, variant]
                 for offset in model_offsets for variant in VARIANTS}
        lines, entry = summarize_case(case, transistor, model, args.offsets, model_offsets)
        print("\n".join(lines))
        print()
        entries.append(entry)
        for kind, found in (("transistor", transistor), ("model", model)):
            broken = {key: value for key, value in sorted(found.items()) if isinstance(value, str)}
            if broken:
                (offset, variant), first = next(iter(broken.items()))
                places = ", ".join(f"{offset} ({variant})" for offset, variant in broken)
                failures.append((kind, f"{case.title}, {kind}: no figures at {places} mV below VDD; the first, "
                                       f"{offset} mV {variant}: {first}"))

    print("\n".join(summary(entries)))
    print()
    print("== runs without figures")
    print("\n".join(text for _, text in failures) if failures else "none")
    print()
    print("\n".join(not_run(cases)))
    seconds = [value["seconds"] for key, value in results.items() if key[1] == "transistor" and isinstance(value, dict)]
    model_seconds = [value["seconds"] for key, value in results.items() if key[1] == "model" and isinstance(value, dict)]
    reused = sum(1 for value in results.values() if isinstance(value, dict) and value.get("reused"))
    print()
    print(f"time: {len(seconds)} transistor runs of {min(seconds, default=0):.0f} to {max(seconds, default=0):.0f} s "
          f"each ({sum(seconds):.0f} s in all), {len(model_seconds)} model runs of {min(model_seconds, default=0):.1f} to "
          f"{max(model_seconds, default=0):.1f} s ({sum(model_seconds):.0f} s in all), {args.jobs} at once; this command "
          f"took {time.perf_counter() - started:.0f} s. {reused} transistor runs were reused from an earlier command "
          "with exactly the same deck and inputs, and their times are those of the run that made them.")
    extraction = []
    for case in cases:
        figures = bench.parse_figures((case.folder / "command.log").read_text())
        extraction.append(figures.get("extract_s", math.nan))
        print(f"  model bench at {case.title}: extraction {extraction[-1]:.0f} s")
    total = sum(seconds) + sum(model_seconds) + sum(extraction)
    print(f"  {total / 60:.0f} min of run time in all, so about {total / 60 / 8:.0f} min on 8 cores if the runs share them "
          f"evenly (each run is one ngspice or model process on one thread)")
    if failures:
        sys.stdout.flush()
        print(f"gate_level: {'; '.join(text for _, text in failures)}", file=sys.stderr)
    return 1 if any(kind == "transistor" for kind, _ in failures) else 0

if __name__ == "__main__":
    sys.exit(main())
