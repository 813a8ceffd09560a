"""Tables and LO gate waveforms of the real-number model, from the bench's own corner and sample.

The core and the load are instantiated alone, in the order that tansy_mixer gives them, so that the
kit draws the same mismatch for them as in a run of the whole IP. D1, D2, the four gates and the IF
nodes are held by sources, and each table is a DC sweep with the other nodes free. The gate
waveforms come from a transient of the whole IP, whose LO driver draws its own mismatch last.
"""

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure import bench, rawfile
from measure.lowave import bits, pwl
from .model_tables import (GmTable, LoadTable, SwitchTable, Tables, TableError, gates_name, write_all,
                           write_gates)

LO = 431.92e6
GATE_NETS = ("loap", "loan", "lobp", "lobn")
GATES = """Vgap loap 0 {vdd}
Vgan loan 0 0
Vgbp lobp 0 {vdd}
Vgbn lobn 0 0"""
# In the switch deck pair B's gates and D2 follow pair A's gates and D1, so that one sweep gives a
# switch of each pair: AP with BP, and AN with BN.
FOLLOWING = """Vgap loap 0 0
Vgan loan 0 0
Egbp lobp 0 loap 0 1
Egbn lobn 0 loan 0 1"""
SWEPT_TOGETHER = (("vgap", ("ap", "bp")), ("vgan", ("an", "bn")))
SWITCH_IF = {"ap": "vifp", "an": "vifn", "bp": "vifn", "bn": "vifp"}  # the IF node of each switch

# GRIDS
RF_SPAN = 0.16
RF_STEP = 0.02
GM_ORDER = 7
DRAIN_GRID = (0.05, 1.25, 13)
GATE_POINTS = 23
GATE_MARGIN = 0.2  # the gates overshoot the rails by 25 mV, and by 0.1 V on slow edges
SOURCE_GRID = (0.0, 0.30, 17)  # from 0 V to VDD - 0.30 V
IF_SPAN = (0.32, 11)  # IF level +-0.32 V around its operating point, beyond the two-tone swing at slow_cold lo
IF_ORDER = 7
IF_POINTS = 16
LOAD_SPAN = (0.5, 21)

# LO CAPTURE
SETTLE = 250e-9  # the chain drifts by 6 uV of IM2 between 100 and 250 ns, and by 0.2 uV after
STEP = 40e-9
PERIODS = 8
POINTS = 256

CORE_DECK = """{title}
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
Vrange range 0 {range_volts}
Iref vdd iref 10u
Vrf rfp rfn 0
Rrfp rfp_c 0 100
Rrfn rfn_c 0 100
Crfp rfp_c rfp 10p
Crfn rfn_c rfn 10p
xcore rfp rfn loap loan lobp lobn ifp ifn iref range iblo vdd 0 tansy_core
xload ifp ifn range vdd 0 tansy_load
Vblo iblo 0 {iblo}
Cifp ifp 0 1p
Cifn ifn 0 1p
{top}
{held}
.control
set num_threads=1
set appendwrite
{analyses}
.endc
.end
"""

LO_DECK = """LO gate waveforms of every trim state
.include {header}
.include {netlist}
.include {root}/circuits/tansy_mixer.spice
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vrange range 0 {range_volts}
{drive}
{codes}
xdut rfp rfn lop lon ifp ifn iref range ta2 ta1 ta0 tb2 tb1 tb0 vdd 0 tansy_mixer
Cifp ifp 0 1p
Cifn ifn 0 1p
.save v(xdut.loap) v(xdut.loan) v(xdut.lobp) v(xdut.lobn) v(xdut.xcore.d1) v(xdut.xcore.d2)
.tran 20p {stop:.5e} {start:.5e} 20p
.control
set num_threads=1
run
let loap = v(xdut.loap)
let loan = v(xdut.loan)
let lobp = v(xdut.lobp)
let lobn = v(xdut.lobn)
let d1 = v(xdut.xcore.d1)
let d2 = v(xdut.xcore.d2)
write lo.raw time loap loan lobp lobn d1 d2
.endc
.end
"""


class ExtractError(ValueError):
    pass


@dataclass
class Timing:
    seconds: dict = field(default_factory=dict)

    def add(self, name, start):
        self.seconds[name] = self.seconds.get(name, 0.0) + time.perf_counter() - start


# NETLIST NAMES

def gatehi_node(netlist_text):
    """The tail's RANGE pass-gate node. It carries no DC current, and with it free ngspice fell back
    to gmin stepping at every point of a DC sweep (about 150 iterations a point), so the sweeps hold
    it at its operating point."""
    core = re.search(r"(?ims)^\.subckt\s+tansy_core\b(.*?)^\.ends", netlist_text)
    if core is None:
        raise ExtractError("the netlist holds no tansy_core")
    if re.search(r"(?i)\bxtail_gatehi\b", core.group(1)):
        return "xcore.xtail_gatehi"
    if re.search(r"(?im)^\s*xtail\s.*\btansy_tail\b", core.group(1)) and re.search(r"(?i)\.subckt\s+tansy_tail\b", netlist_text):
        return "xcore.xtail.gatehi"
    raise ExtractError("the tail's gatehi node is not found in tansy_core")


def top_capacitors(root):
    """The capacitors that tansy_mixer puts on IFP and IFN itself (wire estimates), as deck lines."""
    text = (Path(root) / "circuits" / "tansy_mixer.spice").read_text()
    body = re.search(r"(?ims)^\.subckt\s+tansy_mixer\b(.*?)^\.ends", text)
    if body is None:
        raise ExtractError("circuits/tansy_mixer.spice holds no tansy_mixer")
    lines = []
    for line in body.group(1).splitlines():
        words = line.split("$")[0].split()
        if len(words) == 4 and words[0][0] in "cC" and words[1].lower() in ("ifp", "ifn") and words[2].upper() == "VSS":
            lines.append(f"{words[0]}_top {words[1].lower()} 0 {words[3]}")
    return "\n".join(lines)


# OPERATING POINT

def operating_point(folder, settings, gatehi):
    """Levels of D1, D2, IFP, IFN and the tail's pass-gate node with one switch of each pair on. AP and BP
    are the ones on, so that each IF node carries half of the tail as it does on average over a period."""
    analyses = f"""op
let v_d1 = v(xcore.d1)
let v_d2 = v(xcore.d2)
let v_ifp = v(ifp)
let v_ifn = v(ifn)
let v_gatehi = v({gatehi})
write op.raw v_d1 v_d2 v_ifp v_ifn v_gatehi"""
    text = CORE_DECK.format(title="model operating point", held=GATES.format(vdd=settings["vdd"]), analyses=analyses, iblo=0.9,
                            top=top_capacitors(settings["root"]), **settings)
    bench.run_deck(folder, "op", text, timeout=300, strict=True)
    plot = rawfile.last(folder / "op.raw", "operating point")
    return {name: float(np.real(plot[name][0])) for name in ("v_d1", "v_d2", "v_ifp", "v_ifn", "v_gatehi")}


# DC TABLES AND AC SOLVES

@dataclass
class Grids:
    vrf: np.ndarray
    drain: np.ndarray
    gate: np.ndarray
    source: np.ndarray
    if_p: np.ndarray
    if_n: np.ndarray
    load: np.ndarray


def grids(vdd, levels):
    if_level = (levels["v_ifp"] + levels["v_ifn"]) / 2
    count = int(round(2 * RF_SPAN / RF_STEP)) + 1
    return Grids(vrf=np.linspace(-RF_SPAN, RF_SPAN, count),
                 drain=np.linspace(*DRAIN_GRID),
                 gate=np.linspace(-GATE_MARGIN, vdd + GATE_MARGIN, GATE_POINTS),
                 source=np.linspace(SOURCE_GRID[0], vdd - SOURCE_GRID[1], SOURCE_GRID[2]),
                 if_p=np.linspace(levels["v_ifp"] - IF_SPAN[0], levels["v_ifp"] + IF_SPAN[0], IF_SPAN[1]),
                 if_n=np.linspace(levels["v_ifn"] - IF_SPAN[0], levels["v_ifn"] + IF_SPAN[0], IF_SPAN[1]),
                 load=np.linspace(if_level - LOAD_SPAN[0], min(if_level + LOAD_SPAN[0], vdd - 0.05), LOAD_SPAN[1]))


def _sweep(source, values):
    step = (values[-1] - values[0]) / (len(values) - 1)
    return f"{source} {values[0]:.6g} {values[-1] + step / 4:.6g} {step:.6g}"


def table_analyses(vdd, levels, found):
    """Control lines of the table deck. Every sweep appends its plot to tables.raw in this order:
    the AC solves, the gm sweeps (one per D2 level) and the load sweeps."""
    lines = []

    # capacitance of D1, D2 (LO frequency) and IFP, IFN (IF), at both one-switch-on states
    for gates in ((vdd, 0, 0, vdd), (0, vdd, vdd, 0)):
        lines += [f"alter v{net} dc = {value:.6g}" for net, value in zip(("gap", "gan", "gbp", "gbn"), gates)]
        for source, frequency in (("vd1", LO), ("vd2", LO), ("vifp", 2e6), ("vifn", 2e6)):
            lines += [f"alter @{source}[acmag] = 1", f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                      f"let y = -i({source})", "write tables.raw y", f"alter @{source}[acmag] = 0"]

    # transconductor: every switch off
    lines += ["alter vgap dc = 0", "alter vgan dc = 0", "alter vgbp dc = 0", "alter vgbn dc = 0"]
    for level in found.drain:
        lines += [f"alter vd2 dc = {level:.6g}", f"dc {_sweep('vrf', found.vrf)} {_sweep('vd1', found.drain)}",
                  "let i1 = -i(vd1)", "let i2 = -i(vd2)", "write tables.raw i1 i2"]

    # load: switches off, each IF node swept alone
    lines += ["alter vifp dc = {0:.6g}".format(levels["v_ifp"]), "alter vifn dc = {0:.6g}".format(levels["v_ifn"]),
              f"dc {_sweep('vifp', found.load)}", "let ip = i(vifp)", "write tables.raw ip",
              f"dc {_sweep('vifn', found.load)}", "let in = i(vifn)", "write tables.raw in"]
    return "\n".join(lines)


def switch_analyses(found):
    """Control lines of the switch deck: for each IF level (each node about its own level) one gate of
    each pair swept against D1, the other gates off, appended to switches.raw."""
    lines = []
    for gate, _ in SWEPT_TOGETHER:
        for level_p, level_n in zip(found.if_p, found.if_n):
            lines += ["alter vifp dc = {0:.6g}".format(level_p), "alter vifn dc = {0:.6g}".format(level_n),
                      f"dc {_sweep(gate, found.gate)} {_sweep('vd1', found.source)}",
                      "let current_a = i(vd1)", "let current_b = i(ed2)", "write switches.raw current_a current_b"]
    return "\n".join(lines)


def table_decks(settings, levels, found, gatehi):
    held = [f"Vgh {gatehi} 0 {levels['v_gatehi']:.6g}", f"Vd1 xcore.d1 0 {levels['v_d1']:.6g}",
            f"Vifp ifp 0 {levels['v_ifp']:.6g}", f"Vifn ifn 0 {levels['v_ifn']:.6g}"]
    common = dict(iblo=0.9, top=top_capacitors(settings["root"]), **settings)
    tables = CORE_DECK.format(title="model tables", analyses=table_analyses(settings["vdd"], levels, found),
                              held="\n".join([GATES.format(vdd=settings["vdd"]), *held, f"Vd2 xcore.d2 0 {levels['v_d2']:.6g}"]),
                              **common)
    switches = CORE_DECK.format(title="model switch tables", analyses=switch_analyses(found),
                                held="\n".join([FOLLOWING, *held, "Ed2 xcore.d2 0 xcore.d1 0 1"]), **common)
    return tables, switches


def _fit(vrf, current, order):
    scale = RF_SPAN
    coefficients = np.polynomial.polynomial.polyfit(vrf / scale, current, order)
    residual = np.max(np.abs(np.polynomial.polynomial.polyval(vrf / scale, coefficients) - current))
    return coefficients / scale ** np.arange(order + 1), residual


def read_tables(path, switch_path, found, levels, vdd):
    plots = rawfile.read(path)
    expected = 8 + len(found.drain) + 2
    if len(plots) != expected:
        raise ExtractError(f"{path} holds {len(plots)} plots, not {expected}")
    sweeps = rawfile.read(switch_path)
    if len(sweeps) != len(SWEPT_TOGETHER) * len(found.if_p):
        raise ExtractError(f"{switch_path} holds {len(sweeps)} plots, not {len(SWEPT_TOGETHER) * len(found.if_p)}")

    # node capacitances, the mean of the two states
    admittance = np.array([complex(plot["y"][0]) for plot in plots[:8]]).reshape(2, 4)
    omega = 2 * np.pi * np.array([LO, LO, 2e6, 2e6])
    capacitance = np.mean(admittance.imag / omega, axis=0)
    if np.any(capacitance <= 0):
        raise ExtractError(f"a node capacitance is not positive: {capacitance}")
    nodes = dict(zip(("c_d1", "c_d2", "c_ifp", "c_ifn"), capacitance))
    nodes.update({key: levels[key] for key in ("v_d1", "v_d2", "v_ifp", "v_ifn")}, vdd=vdd)
    position = 8

    # transconductor, vd1 outer and vrf inner in each sweep
    count_rf, count_drain = len(found.vrf), len(found.drain)
    i1 = np.zeros((count_drain, count_drain, GM_ORDER + 1))
    i2 = np.zeros_like(i1)
    worst = 0.0
    for k in range(count_drain):
        plot = plots[position + k]
        one = np.real(plot["i1"]).reshape(count_drain, count_rf)
        two = np.real(plot["i2"]).reshape(count_drain, count_rf)
        for j in range(count_drain):
            i1[j, k], residual1 = _fit(found.vrf, one[j], GM_ORDER)
            i2[j, k], residual2 = _fit(found.vrf, two[j], GM_ORDER)
            worst = max(worst, residual1, residual2)
    position += count_drain

    # switches: the gate-off column is the transconductor's own current, taken off each sweep.
    # The IF swing crosses the grid lines of the IF dimension every IF cycle, and a cubic through the
    # raw points kinks there and made 10 uV of intermodulation at 400 kHz of its own. Each column is
    # therefore fitted with a polynomial in the IF level and resampled on a grid twice as fine.
    switches, switch_residual = {}, 0.0
    for number, (_, names) in enumerate(SWEPT_TOGETHER):
        for name, column in zip(names, ("current_a", "current_b")):
            if_grid = found.if_p if SWITCH_IF[name] == "vifp" else found.if_n
            current = np.zeros((len(found.gate), len(found.source), len(if_grid)))
            for m in range(len(if_grid)):
                raw = np.real(sweeps[number * len(if_grid) + m][column]).reshape(len(found.source), len(found.gate))
                current[:, :, m] = (raw - raw[:, :1]).T
            centre = np.mean(if_grid)
            flat = current.reshape(-1, len(if_grid))
            fitted = np.polynomial.polynomial.polyfit(if_grid - centre, flat.T, IF_ORDER)
            switch_residual = max(switch_residual, float(np.max(np.abs(
                np.polynomial.polynomial.polyval(if_grid - centre, fitted) - flat))))
            fine = np.linspace(if_grid[0], if_grid[-1], IF_POINTS)
            current = np.polynomial.polynomial.polyval(fine - centre, fitted).reshape(len(found.gate), len(found.source), IF_POINTS)
            switches[name] = SwitchTable(found.gate, found.source, fine, current)

    load = LoadTable(found.load, np.real(plots[position]["ip"]), np.real(plots[position + 1]["in"]))
    return Tables(GmTable(found.drain, found.drain, i1, i2), switches, load, nodes), {"gm_fit_residual_ua": worst * 1e6,
                                                                                  "switch_fit_residual_ua": switch_residual * 1e6}


# LO GATE WAVEFORMS

def code_sources(states, vdd):
    """PWL sources of the six trim pins stepping through the states, the first from time 0."""
    sources = []
    for pair, index in (("a", 0), ("b", 1)):
        for bit in range(3):
            levels = [(0.0 if number == 0 else SETTLE + (number - 1) * STEP, bits(state[index])[2 - bit])
                      for number, state in enumerate(states)]
            sources.append(f"Vt{pair}{bit} t{pair}{bit}_src 0 {pwl(levels, vdd)}\nRt{pair}{bit} t{pair}{bit}_src t{pair}{bit} 1k")
    return "\n".join(sources)


def windows(states):
    """(state, start, stop) of the capture at the end of each state's step."""
    found = []
    for number, state in enumerate(states):
        stop = SETTLE + number * STEP
        found.append((state, stop - PERIODS / LO, stop))
    return found


def fold(time, values, start, stop, frequency=LO, points=POINTS):
    """One period of a periodic wave on a uniform phase grid, the mean of the whole periods in the window."""
    phases = np.arange(points) / points
    count = int(round((stop - start) * frequency))
    first = np.ceil(start * frequency - 1e-9)
    stack = [np.interp((first + cycle + phases) / frequency, time, values) for cycle in range(count - 1)]
    if len(stack) < 2 or (first + count - 1) / frequency > time[-1] + 1e-15:
        raise ExtractError("the capture window holds fewer than two whole LO periods")
    return np.mean(stack, axis=0)


def capture_gates(folder, settings, states, timing):
    """Writes the gate files of every state into folder; returns {state: (d1 min, d2 min)} of the transistors."""
    stop = SETTLE + (len(states) - 1) * STEP
    text = LO_DECK.format(drive=bench.ip_drive(LO), codes=code_sources(states, settings["vdd"]), stop=stop,
                          start=max(0.0, SETTLE - PERIODS / LO - 5e-9), **settings)
    start = time.perf_counter()
    bench.run_deck(folder, "lo", text, timeout=1800, strict=True)
    timing.add("lo_transient_s", start)
    plot = rawfile.last(folder / "lo.raw", "transient")
    moments = plot["time"]
    drains = {}
    for (code_a, code_b), begin, end in windows(states):
        waves = {net: fold(moments, plot[net], begin, end) for net in GATE_NETS}
        for name, wave in waves.items():
            if np.max(wave) < 0.9 * settings["vdd"] or np.min(wave) > 0.1 * settings["vdd"]:
                raise ExtractError(f"{name} does not swing from 10% to 90% of VDD at codes {code_a}, {code_b}")
        place = folder / f"joint_{code_a}_{code_b}"
        place.mkdir(exist_ok=True)
        write_gates(place / gates_name("a", code_a), "a", code_a, 1 / LO, waves["loap"], waves["loan"])
        write_gates(place / gates_name("b", code_b), "b", code_b, 1 / LO, waves["lobp"], waves["lobn"])
        inside = (moments >= begin) & (moments <= end)
        drains[code_a, code_b] = (float(np.min(plot["d1"][inside])), float(np.min(plot["d2"][inside])))
    return drains


def gate_files(folder, code_a, code_b, joint=False):
    """Gate files of pair A at code_a and pair B at code_b: from the joint state, or each pair from the
    state where the other pair sits at 0."""
    if joint:
        place = Path(folder) / f"joint_{code_a}_{code_b}"
        return place / gates_name("a", code_a), place / gates_name("b", code_b)
    return (Path(folder) / f"joint_{code_a}_0" / gates_name("a", code_a),
            Path(folder) / f"joint_0_{code_b}" / gates_name("b", code_b))


# WHOLE EXTRACTION

def extract(folder, settings, states, timing=None):
    """Tables into folder/tables and gate files for every (code_a, code_b) state; returns the tables,
    the operating levels and the transistors' least D1 and D2 in each state's capture."""
    timing = timing or Timing()
    folder = Path(folder)
    if not states or states[0] != (0, 0):
        raise ExtractError("the first LO state must be codes (0, 0)")
    gatehi = gatehi_node(Path(settings["netlist"]).read_text())

    start = time.perf_counter()
    levels = operating_point(folder, settings, gatehi)
    found = grids(settings["vdd"], levels)
    tables_text, switches_text = table_decks(settings, levels, found, gatehi)
    for name, text in (("tables", tables_text), ("switches", switches_text)):
        (folder / f"{name}.raw").unlink(missing_ok=True)
        bench.run_deck(folder, name, text, timeout=1800, strict=True)
    tables, residual = read_tables(folder / "tables.raw", folder / "switches.raw", found, levels, settings["vdd"])
    write_all(folder / "tables", tables)
    timing.add("tables_s", start)

    drains = capture_gates(folder, settings, states, timing)
    return tables, levels, drains, residual


__all__ = ["extract", "gate_files", "ExtractError", "TableError", "Timing"]
