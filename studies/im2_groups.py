import argparse
import cmath
import math
import re
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, RectBivariateSpline

from measure import bench, rawfile
from measure.spectrum import MeasureError
from model import extract, model
from model.model_tables import (TableError, read_gates, read_gm, read_load, read_nodes, read_switch, write_gates, write_gm,
                           write_load, write_nodes, write_switch)
from model.trim import model_point

DESCRIPTION = ("IM2 of each mismatch sample on the real-number model, split into offset groups, the sensitivity of "
               "each group on the nominal tables, and three levers weighed by the trim's reach against the "
               "untrimmed IM2 sigma.")

GROUPS = ("pair_a", "pair_b", "gm", "load", "lo")
LABELS = {"pair_a": "switch pair A", "pair_b": "switch pair B", "gm": "M1 and M2", "load": "load pair",
          "lo": "LO chain"}
GROUP_TABLES = {"pair_a": ("switch_ap", "switch_an"), "pair_b": ("switch_bp", "switch_bn"), "gm": ("gm",),
                "load": ("load",), "lo": ()}
TABLES = ("gm", "switch_ap", "switch_an", "switch_bp", "switch_bn", "load", "nodes")
TRIMMED = (3, 3)
RUN = re.compile(r"^(?P<corner>[a-z_]+?)_(?:compare_[\d.]+_)?range_(?P<range>[01])(?:\.0)?"
                 r"(?:_search_[\d.]+)?(?:_sample_(?P<sample>\d+))?$")

# PERTURBATION STEPS
THRESHOLD_MV = 2.0
OFFSET_MV = 1.0
LOAD_PERCENT = 1.0
# The model steps at the gate files' sample spacing (256 steps a period), so only a delay of whole
# samples is exact. A quarter-sample delay is run as well, as a check on it.
FINE = 4
PERTURBATIONS = ("vt_ap", "vt_an", "vt_bp", "vt_bn", "vos_m1", "vos_m2", "load_p", "load_n",
                 "delay_ap", "delay_an", "delay_bp", "delay_bn", "quarter_ap", "quarter_an", "quarter_bp", "quarter_bn")
LEVER_PERTURBATIONS = ("vt_ap", "load_p", "delay_ap")

# LEVER SETTINGS
GATE_DROPS = (0.15, 0.25)  # volts off the high level of the gate waveforms
# The IF level can rise only as far as the switch tables' IF grid (+-0.24 V about the operating point)
# still holds the two-tone swing and the samples' offsets. The steps below keep the nominal two-tone on
# the grid with 1% of load mismatch. At slow_cold lo a 1% mismatch leaves the grid with no rise at all,
# so that case and any other not listed go without this lever.
IF_RAISE = {("tt", 1): 0.06, ("tt", 0): 0.02, ("slow_cold", 1): 0.04}
DRAIN_RAISE = 0.10
LOAD_OFFSET = 0.5  # share of the load mismatch left at four times the area
REQUIRED_RATIO = 3.5
SMALL_OFFSET_MV = 1e-3
# The headroom row leaves 54 mV at slow_cold hi (least Vds of M1 0.154 V against 0.1 V), so a lever
# that lowers the model's least D1 by more than that is set aside from the recommendation.
HEADROOM_MARGIN = 0.054


class GroupError(ValueError):
    pass


# PHASOR ARITHMETIC

def contributions(nominal, alone):
    """{group: IM2 of the nominal circuit with that group's mismatch alone, less the nominal IM2}."""
    return {group: alone[group] - nominal for group in GROUPS if group in alone}


def closure(whole, nominal, parts):
    """Phasor left over when the groups' sum is taken from the sample's own change, and its share of
    the sample's IM2."""
    left = (whole - nominal) - sum(parts.values())
    return left, abs(left) / abs(whole) if abs(whole) > 0 else math.inf


def sigma(values):
    """Complex standard deviation about the mean, sqrt(sum |v - mean|^2 / (n - 1))."""
    values = np.asarray(list(values), dtype=complex)
    if len(values) < 2:
        raise GroupError("a sigma needs at least two samples")
    return float(np.sqrt(np.sum(np.abs(values - values.mean()) ** 2) / (len(values) - 1)))


def rms(values):
    values = np.asarray(list(values), dtype=complex)
    return float(np.sqrt(np.mean(np.abs(values) ** 2)))


def largest(parts):
    """The group whose contribution is largest. On a tie the first in GROUPS wins, whatever the order given."""
    ranked = [group for group in GROUPS if group in parts]
    if not ranked:
        raise GroupError("no group to rank")
    return max(ranked, key=lambda group: (abs(parts[group]), -GROUPS.index(group)))


def worst(im2):
    """The sample of largest IM2. On a tie the lowest sample number wins."""
    if not im2:
        raise GroupError("no sample to rank")
    return min(im2, key=lambda sample: (-abs(im2[sample]), sample))


def slope(plus, minus, step):
    """Central difference of two phasors taken at +step and -step."""
    return (plus - minus) / (2 * step)


def weigh(untrimmed, trimmed):
    """Untrimmed sigma, each sample's reach, and the median and least reach against the sigma."""
    samples = sorted(untrimmed)
    if sorted(trimmed) != samples:
        raise GroupError("the trimmed runs do not cover the same samples as the untrimmed ones")
    spread = sigma(untrimmed[sample] for sample in samples)
    reach = np.array([abs(trimmed[sample] - untrimmed[sample]) for sample in samples])
    return {"sigma": spread, "reach_median": float(np.median(reach)), "reach_least": float(reach.min()),
            "ratio_median": float(np.median(reach)) / spread, "ratio_least": float(reach.min()) / spread}


# TABLE CHANGES

def threshold_shift(table, volts):
    """The switch's threshold raised by volts: the same currents at gate levels volts higher."""
    return replace(table, vg=table.vg + volts)


def input_offset(gm, volts):
    """M1's threshold raised by volts. For the tail-fed pair this is a differential input offset, so both
    polynomials are taken at vrf - volts."""
    order = gm.i1.shape[2] - 1
    matrix = np.zeros((order + 1, order + 1))
    for power in range(order + 1):
        for lower in range(power + 1):
            matrix[lower, power] = math.comb(power, lower) * (-volts) ** (power - lower)
    return replace(gm, i1=gm.i1 @ matrix.T, i2=gm.i2 @ matrix.T)


def load_scale(load, side, share):
    """One side's load current scaled by 1 + share."""
    if side == "p":
        return replace(load, ip=load.ip * (1 + share))
    return replace(load, in_=load.in_ * (1 + share))


def gate_delay(gates, side, points, fine=4):
    """One gate waveform delayed by points of a grid fine times finer than the file's. The file is resampled
    linearly on that grid, which keeps the waveform that the model plays back, and rolled. The model reads
    at most 1024 points a period."""
    count = len(gates.vp)
    phases = np.arange(count * fine) / (count * fine)
    known = np.arange(count + 1) / count

    def finer(wave):
        return np.interp(phases, known, np.append(wave, wave[0]))

    vp, vn = finer(gates.vp), finer(gates.vn)
    if side == "p":
        vp = np.roll(vp, points)
    else:
        vn = np.roll(vn, points)
    return replace(gates, vp=vp, vn=vn)


def gate_scale(gates, factor):
    return replace(gates, vp=gates.vp * factor, vn=gates.vn * factor)


def load_raise(load, volts):
    """The load returned to a level volts higher: the same currents at IF levels volts higher."""
    return replace(load, v=load.v + volts)


def drain_raise(gm, volts):
    """The transconductor read volts higher in D1 and D2 than the nodes."""
    return replace(gm, vd1=gm.vd1 - volts, vd2=gm.vd2 - volts)


def drain_frozen(gm, level_1, level_2):
    """The transconductor's currents held at their values at the given D1 and D2 levels over the whole
    grid, the limit of a channel so long that the drain levels no longer matter."""
    frozen = []
    for currents in (gm.i1, gm.i2):
        held = [RectBivariateSpline(gm.vd1, gm.vd2, currents[:, :, power])(level_1, level_2)[0, 0]
                for power in range(currents.shape[2])]
        frozen.append(np.broadcast_to(np.array(held), currents.shape).copy())
    return replace(gm, i1=frozen[0], i2=frozen[1])


def load_offsets_scaled(sample, nominal, share):
    """The sample's load with its difference from the nominal load scaled by share, on the sample's grid."""
    ip = CubicSpline(nominal.v, nominal.ip)(sample.v)
    in_ = CubicSpline(nominal.v, nominal.in_)(sample.v)
    return replace(sample, ip=ip + share * (sample.ip - ip), in_=in_ + share * (sample.in_ - in_))


# RUN FOLDERS

@dataclass
class Circuit:
    tables: Path
    gates: dict  # {(code_a, code_b): (gates_a, gates_b)}


def parse_name(name):
    match = RUN.match(name)
    if not match:
        raise GroupError(f"run folder {name} names no corner and range")
    return match["corner"], int(match["range"]), int(match["sample"]) if match["sample"] else None


def nominal_circuit(folder):
    runs = sorted(path for path in Path(folder).glob("spec/model/*") if path.is_dir())
    if len(runs) != 1:
        raise GroupError(f"{folder} holds {len(runs)} model runs, not one")
    run = runs[0]
    gates = extract.gate_files(run, 0, 0, joint=True)
    for path in [run / "tables" / f"{name}.tab" for name in TABLES] + list(gates):
        if not path.is_file():
            raise GroupError(f"{path} is missing; the model run did not finish")
    return run, Circuit(run / "tables", {(0, 0): gates})


def sample_circuits(folder):
    """{sample: (run folder, Circuit)} of a trim record, and the names of runs that are incomplete."""
    found, broken = {}, []
    for run in sorted(Path(folder).glob("spec/trim/*")):
        if not run.is_dir():
            continue
        _, _, sample = parse_name(run.name)
        if sample is None:
            raise GroupError(f"{run} names no sample")
        gates = {codes: extract.gate_files(run, *codes) for codes in ((0, 0), TRIMMED)}
        paths = [run / "tables" / f"{name}.tab" for name in TABLES] + [path for pair in gates.values() for path in pair]
        missing = [path for path in paths if not path.is_file()]
        if missing:
            broken.append(f"{run.name} (no {missing[0].relative_to(run)})")
            continue
        found[sample] = (run, Circuit(run / "tables", gates))
    if not found:
        raise GroupError(f"no complete trim run below {folder}")
    return found, broken


def grid_point(run, codes):
    """The IM2 phasor (volts) that the trim bench wrote into grid.csv for a code pair, or None."""
    path = Path(run) / "grid.csv"
    if not path.is_file():
        return None
    for line in path.read_text().splitlines()[1:]:
        words = line.split(",")
        if (int(words[0]), int(words[1])) == codes:
            return complex(float(words[2]), float(words[3])) * 1e-6
    return None


# MODEL JOBS
# A job names the table files and gate waveforms of one model run. Each entry is a path to an existing
# file or a table or Gates object that the worker writes first. The worker's folder is removed after a
# good run, because a report makes about 500 of them for each case.

@dataclass
class Job:
    place: Path
    tables: dict  # {name: path or table}
    gates_a: object
    gates_b: object
    kind: str = "point"


def job(place, circuit, codes=(0, 0), kind="point", **changes):
    tables = {name: circuit.tables / f"{name}.tab" for name in TABLES}
    gates_a, gates_b = circuit.gates[codes]
    for name, value in changes.items():
        if name == "gates_a":
            gates_a = value
        elif name == "gates_b":
            gates_b = value
        elif name in TABLES:
            tables[name] = value
        else:
            raise GroupError(f"a job cannot change {name}")
    return Job(Path(place), tables, gates_a, gates_b, kind)


def _write_table(path, name, value):
    if name == "gm":
        write_gm(path, value.vd1, value.vd2, value.i1, value.i2)
    elif name == "load":
        write_load(path, value.v, value.ip, value.in_)
    elif name == "nodes":
        write_nodes(path, value)
    else:
        write_switch(path, value.vg, value.vs, value.vd, value.current)


def _place_gates(path, value):
    if isinstance(value, Path):
        return value
    write_gates(path, value.pair, value.code, value.period, value.vp, value.vn)
    return path


def perform(task):
    place = task.place
    shutil.rmtree(place, ignore_errors=True)
    (place / "tables").mkdir(parents=True)
    for name, value in task.tables.items():
        target = place / "tables" / f"{name}.tab"
        if isinstance(value, Path):
            target.symlink_to(value.resolve())
        else:
            _write_table(target, name, value)
    gates_a = _place_gates(place / "gates_a.tab", task.gates_a)
    gates_b = _place_gates(place / "gates_b.tab", task.gates_b)
    try:
        if task.kind == "point":
            point, _ = model_point(place, place / "tables", gates_a, gates_b, "model")
            result = {"im2": complex(point.im2), "iip2_dbm": float(point.iip2_dbm),
                      "offset_mv": float(point.offset_mv)}
        else:
            gain = model.model_gain(place, place / "tables", gates_a, gates_b, "conv")
            two, _, drains, _ = model.model_two_tone(place, place / "tables", gates_a, gates_b, "twotone")
            result = {"gain_db": float(gain), "iip3_dbm": float(two.iip3_dbm), "iip2_dbm": float(two.iip2_dbm),
                      "d1_min_v": drains[0], "d2_min_v": drains[1]}
    finally:
        # a failed run keeps its folder and log, but not its 9 MB output
        for output in place.glob("*.out"):
            output.unlink()
    shutil.rmtree(place)
    return result


def run_all(jobs, workers):
    """{key: result or the error text} of every job in {key: Job}."""
    results = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(perform, task) for key, task in jobs.items()}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (MeasureError, TableError, bench.SimulationError, rawfile.RawError, OSError, ValueError) as error:
                results[key] = f"{type(error).__name__}: {error}"
    return results


# FORMATTING

def polar(value, width=7):
    return f"{abs(value) * 1e6:{width}.2f} {math.degrees(cmath.phase(value)):5.0f}d"


def phrase(value):
    return f"{abs(value) * 1e6:.2f} uV at {math.degrees(cmath.phase(value)):.0f} deg"


def per_offset(im2, offset_mv):
    """|IM2| in uV per mV of IF offset that the same change makes, or None where the change makes almost
    no offset."""
    return abs(im2) * 1e6 / abs(offset_mv) if abs(offset_mv) > SMALL_OFFSET_MV else None


def ratio_text(value, width=8):
    return f"{'-':>{width}s}" if value is None else f"{value:{width}.2f}"


# ONE CASE: A CORNER AND RANGE

@dataclass
class Case:
    corner: str
    range_: int
    nominal_run: Path
    nominal: Circuit
    records: Path
    samples: dict
    broken: list

    @property
    def title(self):
        return f"{self.corner} {'hi' if self.range_ else 'lo'}"

    def steps(self):
        """Perturbation steps in their units; the gate delays in ps."""
        gates = read_gates(self.nominal.gates[0, 0][0])
        spacing = gates.period / len(gates.vp) * 1e12
        return {"vt": THRESHOLD_MV, "vos": OFFSET_MV, "load": LOAD_PERCENT, "delay": spacing, "quarter": spacing / FINE}


def load_case(nominal_folder, record_folder):
    nominal_run, nominal = nominal_circuit(nominal_folder)
    samples, broken = sample_circuits(record_folder)
    corner, range_, _ = parse_name(nominal_run.name)
    for run, _ in samples.values():
        other = parse_name(run.name)[:2]
        if other != (corner, range_):
            raise GroupError(f"{run} is at {other[0]} range {other[1]}, the nominal run at {corner} range {range_}")
    return Case(corner, range_, nominal_run, nominal, Path(record_folder), samples, broken)


def levers(case):
    """{lever: (function(circuit, codes) -> job changes, setting)}. The function applies the lever to a
    sample's own circuit or to the nominal one."""
    nominal_gates = [read_gates(path) for path in case.nominal.gates[0, 0]]
    top = max(float(np.max(wave)) for gates in nominal_gates for wave in (gates.vp, gates.vn))
    nominal_load = read_load(case.nominal.tables / "load.tab")
    rise = IF_RAISE.get((case.corner, case.range_))

    def none(circuit, codes):
        return {}

    def area(circuit, codes):
        own = read_load(circuit.tables / "load.tab")
        return {"load": load_offsets_scaled(own, nominal_load, LOAD_OFFSET)}

    def gate(factor):
        def change(circuit, codes):
            return {"gates_a": gate_scale(read_gates(circuit.gates[codes][0]), factor),
                    "gates_b": gate_scale(read_gates(circuit.gates[codes][1]), factor)}
        return change

    def if_level(circuit, codes):
        return {"load": load_raise(read_load(circuit.tables / "load.tab"), rise)}

    def drain(circuit, codes):
        return {"gm": drain_raise(read_gm(circuit.tables / "gm.tab"), DRAIN_RAISE)}

    def frozen(circuit, codes):
        levels = read_nodes(circuit.tables / "nodes.tab")
        return {"gm": drain_frozen(read_gm(circuit.tables / "gm.tab"), levels["v_d1"], levels["v_d2"])}

    found = {"none": (none, "as drawn"),
             "a": (area, f"load resistors of four times the area: each sample's load mismatch scaled by {LOAD_OFFSET:g}")}
    for drop in GATE_DROPS:
        factor = (top - drop) / top
        found[f"b_gate_{drop * 1e3:.0f}"] = (gate(factor), f"every gate waveform scaled by {factor:.3f}, so that the "
                                             f"nominal high level is {top - drop:.2f} V instead of {top:.2f} V")
    if rise is not None:
        found["b_if"] = (if_level, f"load table shifted {rise * 1e3:.0f} mV up, so the IF level is {rise * 1e3:.0f} "
                                   "mV higher at the same load slope (about the most that the switch tables' IF grid "
                                   "holds)")
    found["c"] = (drain, f"gm table read {DRAIN_RAISE * 1e3:.0f} mV higher in D1 and D2 than the nodes")
    found["c_frozen"] = (frozen, "gm table held at its values at the operating D1 and D2 (the sample's own nodes.tab) "
                                 "over the whole grid, the limit of a long channel")
    return found


def _given(changes, key, reader, path):
    value = changes.get(key)
    return reader(path) if value is None else value


def perturbed(case, name, sign, changes):
    """Job changes of one perturbation at +step (sign 1) or -step (sign -1), on top of a lever's changes."""
    kind, part = name.split("_")
    if kind == "vt":
        table = _given(changes, f"switch_{part}", read_switch, case.nominal.tables / f"switch_{part}.tab")
        return {**changes, f"switch_{part}": threshold_shift(table, sign * THRESHOLD_MV * 1e-3)}
    if kind == "vos":
        # M2's threshold offset is M1's with the sign of vrf turned
        table = _given(changes, "gm", read_gm, case.nominal.tables / "gm.tab")
        return {**changes, "gm": input_offset(table, (1 if part == "m1" else -1) * sign * OFFSET_MV * 1e-3)}
    if kind == "load":
        table = _given(changes, "load", read_load, case.nominal.tables / "load.tab")
        return {**changes, "load": load_scale(table, part, sign * LOAD_PERCENT / 100)}
    key = f"gates_{part[0]}"
    gates = _given(changes, key, read_gates, case.nominal.gates[0, 0][0 if part[0] == "a" else 1])
    return {**changes, key: gate_delay(gates, part[1], sign * (FINE if kind == "delay" else 1), FINE)}


def per_unit(name, plus, minus, steps):
    """IM2 (volts) and IF offset (mV) per unit of a perturbation, from its runs at +step and -step."""
    step = steps[name.split("_")[0]]
    return slope(plus["im2"], minus["im2"], step), (plus["offset_mv"] - minus["offset_mv"]) / (2 * step)


def case_jobs(case, work):
    jobs = {"nominal": job(work / "nominal", case.nominal)}

    # attribution
    for sample, (_, circuit) in case.samples.items():
        for group in GROUPS:
            if group == "lo":
                changes = dict(zip(("gates_a", "gates_b"), circuit.gates[0, 0]))
            else:
                changes = {name: circuit.tables / f"{name}.tab" for name in GROUP_TABLES[group]}
            jobs["group", sample, group] = job(work / f"s{sample}_{group}", case.nominal, **changes)
        jobs["joined", sample] = job(work / f"s{sample}_joined", circuit, nodes=case.nominal.tables / "nodes.tab")

    # sensitivities on the nominal circuit
    for name in PERTURBATIONS:
        for sign in (1, -1):
            jobs["sensitivity", "none", name, sign] = job(work / f"{name}_{sign}", case.nominal,
                                                          **perturbed(case, name, sign, {}))

    # levers on every sample, untrimmed and at the short side's codes, and on the nominal circuit
    for lever, (change, _) in levers(case).items():
        for sample, (_, circuit) in case.samples.items():
            for codes in ((0, 0), TRIMMED):
                jobs["sample", sample, lever, codes] = job(work / f"s{sample}_{lever}_{codes[0]}{codes[1]}", circuit,
                                                           codes, **change(circuit, codes))
        changes = change(case.nominal, (0, 0))
        jobs["figures", lever] = job(work / f"figures_{lever}", case.nominal, kind="twotone", **changes)
        if lever == "none":
            continue
        jobs["lever base", lever] = job(work / f"base_{lever}", case.nominal, **changes)
        for name in LEVER_PERTURBATIONS:
            for sign in (1, -1):
                jobs["sensitivity", lever, name, sign] = job(work / f"{lever}_{name}_{sign}", case.nominal,
                                                             **perturbed(case, name, sign, changes))
    return jobs


# REPORT

def _good(results, key):
    return key in results and not isinstance(results[key], str)


def attribution(case, results, lines, problems):
    """Lines of the attribution; returns {sample: (own IM2, {group: contribution})} of the complete samples."""
    nominal = results["nominal"]["im2"]
    found = {}
    lines += ["", "Attribution at codes (0, 0) (model). Each group column is the IM2 of the nominal circuit with only "
              "that group's tables or gate", "waveforms taken from the sample, less the nominal IM2. The LO chain "
              "column takes the sample's gate files at codes (0, 0). The sample's", "own node capacitances and "
              "starting levels (nodes.tab) enter only its own run, so they fall in the left-over column. Phasors "
              "are", "in uV at a phase in degrees against the RF beat.", "",
              "sample  own IM2         IIP2    " + "".join(f"{LABELS[group]:15s}" for group in GROUPS)
              + "sum of groups  left over      share  largest group"]
    for sample in sorted(case.samples):
        keys = [("sample", sample, "none", (0, 0))] + [("group", sample, group) for group in GROUPS]
        bad = [key for key in keys if not _good(results, key)]
        if bad:
            problems.append(f"{case.title} sample {sample}: {results.get(bad[0], 'not run')}")
            lines.append(f"{sample:6d}  not evaluated, a run failed: {results.get(bad[0], 'not run')}")
            continue
        whole = results[keys[0]]["im2"]
        parts = contributions(nominal, {group: results["group", sample, group]["im2"] for group in GROUPS})
        left, share = closure(whole, nominal, parts)
        found[sample] = (whole, parts)
        lines.append(f"{sample:6d}  {polar(whole)} {results[keys[0]]['iip2_dbm']:6.2f}  "
                     + "".join(f"{polar(parts[group])} " for group in GROUPS)
                     + f"{polar(sum(parts.values()))} {polar(left)} {share * 100:5.1f}%  {LABELS[largest(parts)]}")
    split(case, results, found, lines, problems)
    if len(found) > 1:
        lefts = [closure(whole, nominal, parts)[0] for whole, parts in found.values()]
        spread = sigma(whole for whole, _ in found.values())
        big = worst({sample: whole for sample, (whole, _) in found.items()})
        lines += ["", f"The left-over phasor is at most {max(abs(left) for left in lefts) * 1e6:.2f} uV (median "
                  f"{np.median(np.abs(lefts)) * 1e6:.2f} uV) over {len(found)} samples, against an untrimmed sigma "
                  f"of {spread * 1e6:.2f} uV.", f"The largest untrimmed IM2 is that of sample {big}, "
                  f"{phrase(found[big][0])} (IIP2 {results['sample', big, 'none', (0, 0)]['iip2_dbm']:.2f} dBm)."]
    return found


def split(case, results, found, lines, problems):
    """The left-over phasor split into the part that the sample's own nodes.tab makes and the rest, which
    is the groups acting on each other."""
    nominal = results["nominal"]["im2"]
    lines += ["", "Left over, split by a run of the sample's own tables and gates with the nominal nodes.tab (model):",
              "", "sample  left over      own nodes.tab  interaction"]
    for sample, (whole, parts) in sorted(found.items()):
        key = ("joined", sample)
        left, _ = closure(whole, nominal, parts)
        if not _good(results, key):
            problems.append(f"{case.title} sample {sample} with the nominal nodes.tab: {results.get(key, 'not run')}")
            lines.append(f"{sample:6d}  {polar(left)} not split, the run failed: {results.get(key, 'not run')}")
            continue
        own = whole - results[key]["im2"]
        lines.append(f"{sample:6d}  {polar(left)} {polar(own)} {polar(left - own)}")


def grid_check(case, results, lines):
    differences = []
    for sample, (run, _) in case.samples.items():
        for codes in ((0, 0), TRIMMED):
            recorded = grid_point(run, codes)
            key = ("sample", sample, "none", codes)
            if recorded is not None and _good(results, key):
                differences.append(abs(results[key]["im2"] - recorded))
    if differences:
        lines.append(f"Our reruns of the samples as drawn agree with grid.csv of the trim record within "
                     f"{max(differences) * 1e6:.3g} uV at codes (0, 0) and {TRIMMED} ({len(differences)} points).")
    else:
        lines.append("The trim record holds no grid.csv, so our reruns were not compared with it.")


def sensitivities(case, results, lines, problems):
    steps = case.steps()
    units = {"vt": "mV of threshold", "vos": "mV of input offset", "load": "% of load current",
             "delay": "ps of delay", "quarter": "ps of delay"}
    names = {"vt": "switch {0}", "vos": "{0}", "load": "load into IF{0}", "delay": "gate LO{0}", "quarter": "gate LO{0}"}
    lines += ["", "Sensitivities on the nominal circuit (model), central differences at +-{0:g} mV of threshold, "
              "+-{1:g} mV of input offset,".format(THRESHOLD_MV, OFFSET_MV),
              f"+-{LOAD_PERCENT:g}% of one load's current and +-{steps['delay']:.2f} ps (+-{steps['quarter']:.2f} ps on "
              "the rows marked quarter) of one gate waveform.",
              "A switch's threshold offset shifts its table along the gate axis. An input offset of M1 shifts both "
              "gm polynomials in vrf,", "because for the tail-fed pair it is a differential offset. A load mismatch "
              "scales one side's load current. A gate delay", "rolls one waveform of the gate file by one sample, "
              "which is one model step, so it is exact. The quarter-sample rows", "resample the file on a grid four "
              "times finer and roll it by one point. The model still samples the gates once a step, so these",
              "change the sampled edge shape as well and only check the whole-sample rows.", "",
              f"{'change':46s}  IM2 per unit     IF offset per unit (mV)  uV per mV of IF offset"]
    for name in PERTURBATIONS:
        keys = [("sensitivity", "none", name, sign) for sign in (1, -1)]
        kind, part = name.split("_")
        label = f"{names[kind].format(part.upper())}, per {units[kind]}"
        label += " (quarter)" if kind == "quarter" else ""
        if not all(_good(results, key) for key in keys):
            problems.append(f"{case.title} sensitivity {name}: a run failed")
            lines.append(f"{label:46s}  not evaluated, a run failed")
            continue
        value, offset = per_unit(name, results[keys[0]], results[keys[1]], steps)
        lines.append(f"{label:46s}  {polar(value)}   {offset:10.4f}               {ratio_text(per_offset(value, offset))}")


def spreads(found, lines):
    lines += ["", "Sigma over the samples (model). sigma is the complex standard deviation of the phasors about "
              "their mean,", "sqrt(sum |x - mean|^2 / (n - 1)), and rms |x| is taken about zero.", "",
              f"{'term':16s}  sigma (uV)  rms |x| (uV)  mean (uV, deg)   largest group in"]
    if len(found) < 2:
        lines.append("Fewer than two complete samples, so no sigma.")
        return
    ranked = [largest(parts) for _, parts in found.values()]
    for group in GROUPS:
        values = [parts[group] for _, parts in found.values()]
        lines.append(f"{LABELS[group]:16s}  {sigma(values) * 1e6:10.2f}  {rms(values) * 1e6:12.2f}  "
                     f"{polar(np.mean(values))}   {ranked.count(group)} of {len(found)} samples")
    sums = [sum(parts.values()) for _, parts in found.values()]
    wholes = [whole for whole, _ in found.values()]
    lines.append(f"{'sum of groups':16s}  {sigma(sums) * 1e6:10.2f}  {rms(sums) * 1e6:12.2f}  {polar(np.mean(sums))}")
    lines.append(f"{'untrimmed IM2':16s}  {sigma(wholes) * 1e6:10.2f}  {rms(wholes) * 1e6:12.2f}  "
                 f"{polar(np.mean(wholes))}")


def weighing(case, results, lines, problems):
    """Lines of the levers; returns {lever: weighed figures} of the levers that ran on every sample."""
    table = levers(case)
    steps = case.steps()
    samples = sorted(case.samples)
    lines += ["", f"Levers (model), each applied to every sample's own tables and gate files. The reach is the IM2 "
              f"change from codes (0, 0)", f"to {TRIMMED}, the short side, on the sample's own gate files at those "
              "codes with the lever applied. The IF offset change is", "that of the same step, and uV/mV is the "
              "median of |reach| over it. Gain (conv drive), IIP3, IIP2 and the least D1 and D2 are", "those of the "
              "nominal circuit with the lever. The model has no S1 node, so its headroom is judged by the least D1 "
              "only.", "NF is not evaluated on the model.", ""]
    for lever, (_, setting) in table.items():
        lines.append(f"{lever:10s} {setting}")
    if "b_if" not in table:
        lines.append(f"{'b_if':10s} not run at {case.title}, because the switch tables' IF grid holds no rise of the "
                     "IF level there")
    lines += ["", "lever       sigma   reach (uV)       reach/sigma      IF offset  change at  uV/mV  gain   IIP3   "
              "IIP2 nom  least D1  least D2  mean reach",
              "            (uV)    median  least   median  least    sigma (mV) (3,3) (mV)         (dB)   (dBm)  "
              "(dBm)     (V)       (V)       (uV, deg)"]
    weighed = {}
    for lever in table:
        keys = [("sample", sample, lever, codes) for sample in samples for codes in ((0, 0), TRIMMED)]
        bad = [key for key in keys + [("figures", lever)] if not _good(results, key)]
        if bad:
            problems.append(f"{case.title} lever {lever}: {len(bad)} runs failed, first {bad[0]}: {results.get(bad[0])}")
            lines.append(f"{lever:10s} not evaluated, {len(bad)} runs failed, first {bad[0]}: {results.get(bad[0])}")
            continue
        untrimmed = {sample: results["sample", sample, lever, (0, 0)] for sample in samples}
        trimmed = {sample: results["sample", sample, lever, TRIMMED] for sample in samples}
        figures = weigh({sample: untrimmed[sample]["im2"] for sample in samples},
                        {sample: trimmed[sample]["im2"] for sample in samples})
        offsets = np.array([untrimmed[sample]["offset_mv"] for sample in samples])
        moves = np.array([trimmed[sample]["offset_mv"] - untrimmed[sample]["offset_mv"] for sample in samples])
        ratios = [per_offset(trimmed[sample]["im2"] - untrimmed[sample]["im2"], move)
                  for sample, move in zip(samples, moves)]
        ratios = [value for value in ratios if value is not None]
        reaches = [trimmed[sample]["im2"] - untrimmed[sample]["im2"] for sample in samples]
        nominal = results["figures", lever]
        weighed[lever] = {**figures, **nominal, "samples": len(samples)}
        lines.append(f"{lever:10s} {figures['sigma'] * 1e6:6.2f}  {figures['reach_median'] * 1e6:6.2f}  "
                     f"{figures['reach_least'] * 1e6:6.2f}   {figures['ratio_median']:6.3f}  "
                     f"{figures['ratio_least']:6.3f}   {np.std(offsets, ddof=1):8.3f}  {np.median(moves):9.3f}  "
                     f"{ratio_text(np.median(ratios) if ratios else None, 6)}  {nominal['gain_db']:5.2f}  "
                     f"{nominal['iip3_dbm']:5.2f}  {nominal['iip2_dbm']:7.2f}  {nominal['d1_min_v']:8.3f}  "
                     f"{nominal['d2_min_v']:8.3f}  {polar(np.mean(reaches))}")

    # sensitivities under each lever
    lines += ["", "Sensitivities on the nominal circuit with each lever (model, central differences as above).", "",
              "lever       nominal IM2     switch AP per mV  load IFP per %    gate LOAP per ps"]
    for lever in table:
        base = "nominal" if lever == "none" else ("lever base", lever)
        keys = [base] + [("sensitivity", lever, name, sign) for name in LEVER_PERTURBATIONS for sign in (1, -1)]
        if not all(_good(results, key) for key in keys):
            problems.append(f"{case.title} lever {lever}: a sensitivity run failed")
            lines.append(f"{lever:10s} not evaluated, a run failed")
            continue
        values = [per_unit(name, results["sensitivity", lever, name, 1], results["sensitivity", lever, name, -1],
                           steps)[0] for name in LEVER_PERTURBATIONS]
        lines.append(f"{lever:10s} {polar(results[base]['im2'])}  " + "  ".join(polar(value) for value in values))
    return weighed


def report_case(case, results):
    problems = [f"{case.title}: incomplete trim run {name}" for name in case.broken]
    lines = [f"== {case.title}: model runs on the nominal tables and gate files of {case.nominal_run}",
             f"   and on the {len(case.samples)} samples of {case.records}/spec/trim"]
    lines += [f"   incomplete trim run, not evaluated: {name}" for name in case.broken]
    if not _good(results, "nominal"):
        problems.append(f"{case.title}: the nominal run failed: {results.get('nominal')}")
        lines.append(f"The nominal run failed, so nothing of this case is evaluated: {results.get('nominal')}")
        return lines, problems, {}
    nominal = results["nominal"]
    lines.append(f"Nominal circuit (model): IM2 {phrase(nominal['im2'])}, IIP2 {nominal['iip2_dbm']:.2f} dBm, "
                 f"IF offset {nominal['offset_mv']:.3f} mV.")
    found = attribution(case, results, lines, problems)
    grid_check(case, results, lines)
    sensitivities(case, results, lines, problems)
    spreads(found, lines)
    weighed = weighing(case, results, lines, problems)
    if weighed:
        ranked = sorted(weighed, key=lambda lever: -weighed[lever]["ratio_median"])
        lines += ["", "Levers by median reach over sigma (model): " + ", ".join(
            f"{lever} {weighed[lever]['ratio_median']:.3f}" for lever in ranked) + "."]
    return lines, problems, weighed


def best_lever(summary):
    """The lever, other than none, that has the largest median reach over sigma at the most cases, then
    the largest mean of that ratio. A lever missing from a case counts a ratio of 0 there."""
    cases = [weighed for weighed in summary.values() if "none" in weighed]
    candidates = sorted({lever for weighed in cases for lever in weighed if lever != "none"})
    if not candidates:
        raise GroupError("no lever was weighed against the circuit as drawn")
    wins = {lever: 0 for lever in candidates}
    for weighed in cases:
        ratios = {lever: weighed[lever]["ratio_median"] for lever in candidates if lever in weighed}
        if ratios:
            wins[max(sorted(ratios), key=lambda lever: ratios[lever])] += 1
    mean = {lever: np.mean([weighed[lever]["ratio_median"] if lever in weighed else 0.0 for weighed in cases])
            for lever in candidates}
    return max(candidates, key=lambda lever: (wins[lever], mean[lever])), wins


def short_name(lever):
    if lever.startswith("b_gate_"):
        return f"the gate waveforms scaled so that their high level is {lever.split('_')[-1]} mV lower"
    return {"none": "as drawn", "a": "load resistors of four times the area",
            "b_if": "the IF level raised at the same load slope",
            "c": f"M1 and M2 read {DRAIN_RAISE * 1e3:.0f} mV higher in D1 and D2",
            "c_frozen": "M1 and M2 independent of D1 and D2"}[lever]


def headroom_falls(cases):
    """{lever: (largest fall of the model's least D1 against the circuit as drawn, case title)}."""
    falls = {}
    for title, weighed in cases.items():
        for lever, figures in weighed.items():
            fall = weighed["none"]["d1_min_v"] - figures["d1_min_v"]
            if lever not in falls or fall > falls[lever][0]:
                falls[lever] = (fall, title)
    return falls


def ahead(summary, lever):
    """The cases at which a lever's median reach over sigma beats the circuit as drawn by more than the
    sampling error of a sigma."""
    found = []
    for title, weighed in summary.items():
        if lever in weighed:
            spread = 1 / math.sqrt(2 * (weighed[lever]["samples"] - 1))
            if weighed[lever]["ratio_median"] > (1 + spread) * weighed["none"]["ratio_median"]:
                found.append(title)
    return found


def case_line(title, drawn, taken):
    return (f"- {title}: {taken['ratio_median']:.3f} against {drawn['ratio_median']:.3f} as drawn, sigma "
            f"{drawn['sigma'] * 1e6:.1f} to {taken['sigma'] * 1e6:.1f} uV, median reach "
            f"{drawn['reach_median'] * 1e6:.2f} to {taken['reach_median'] * 1e6:.2f} uV, gain "
            f"{taken['gain_db'] - drawn['gain_db']:+.2f} dB, IIP3 {taken['iip3_dbm'] - drawn['iip3_dbm']:+.2f} dB, "
            f"least D1 {(taken['d1_min_v'] - drawn['d1_min_v']) * 1e3:+.0f} mV to {taken['d1_min_v']:.3f} V")


def recommendation(summary):
    """The lever for the next stage. The lever of best reach over sigma is taken, unless it costs more D1
    than the headroom row leaves and a lever that keeps the headroom beats the circuit as drawn beyond the
    sampling error at every case."""
    cases = {title: weighed for title, weighed in summary.items() if "none" in weighed}
    lines = ["", "== Recommendation (model)"]
    try:
        choice, wins = best_lever(cases)
    except GroupError as error:
        return lines + [f"None, because {error}."]
    falls = headroom_falls(cases)
    lines.append(f"Lever {choice} ({short_name(choice)}) has the largest median reach over sigma at {wins[choice]} of "
                 f"{len(cases)} cases:")
    lines += [case_line(title, weighed["none"], weighed[choice]) for title, weighed in cases.items() if choice in weighed]
    fall, where = falls[choice]
    costly = fall > HEADROOM_MARGIN
    taken = choice
    if costly:
        lines.append(f"It lowers the model's least D1 by {fall * 1e3:.0f} mV at {where}, more than the "
                     f"{HEADROOM_MARGIN * 1e3:.0f} mV that the headroom row leaves at slow_cold hi.")
        kept = {title: {lever: figures for lever, figures in weighed.items() if falls[lever][0] <= HEADROOM_MARGIN}
                for title, weighed in cases.items()}
        try:
            second, _ = best_lever(kept)
        except GroupError:
            second = None
        if second is not None:
            beaten = ahead(kept, second)
            lines.append(f"Of the levers that keep the headroom, {second} ({short_name(second)}) does best and "
                         f"beats the circuit as drawn beyond the sampling error of sigma at {len(beaten)} of "
                         f"{len(cases)} cases:")
            lines += [case_line(title, weighed["none"], weighed[second]) for title, weighed in kept.items()
                      if second in weighed]
            if len(beaten) == len(cases):
                taken, costly = second, False
    least = min(weighed[taken]["ratio_median"] for weighed in cases.values() if taken in weighed)
    lines.append(f"With lever {taken} the trim's reach at {TRIMMED} must still grow about {REQUIRED_RATIO / least:.0f} "
                 f"times to reach {REQUIRED_RATIO:g} sigma.")
    if costly:
        lines.append(f"We recommend that the next stage takes lever {taken} and buys back the {fall * 1e3:.0f} mV of D1 "
                     "that it costs, because no lever that keeps the headroom beats the circuit as drawn at every case.")
    else:
        lines.append(f"We recommend that the next stage takes lever {taken}.")
    return lines


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("--case", nargs=2, action="append", required=True, metavar=("NOMINAL", "RECORD"),
                        help="--out folder of the model bench without mismatch, and the --out folder of "
                             "`signoff sim ... trim --at search=2` at the same corner and range")
    parser.add_argument("--work", required=True, help="scratch folder of the model runs")
    parser.add_argument("--jobs", type=int, default=2, help="model runs at a time")
    args = parser.parse_args(argv)
    problems, summary = [], {}
    try:
        cases = [load_case(nominal, record) for nominal, record in args.case]
        for number, case in enumerate(cases):
            results = run_all(case_jobs(case, Path(args.work) / f"{case.corner}_{case.range_}"), args.jobs)
            lines, found, weighed = report_case(case, results)
            problems += found
            summary[case.title] = weighed
            print("\n".join(([""] if number else []) + lines), flush=True)
        print("\n".join(recommendation(summary)))
    except (GroupError, TableError, MeasureError, OSError) as error:
        return bench.fail("im2_groups", error)
    if problems:
        print("\n".join(["", "Runs that failed, so their figures are missing above:"] + problems))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
