"""Table files of the real-number model: small-block DC tables, node capacitances and LO gate waveforms.

Every file is text. Its first line is 'tansy-table KIND' and its last line is 'end', so that a
truncated file is told from a whole one. Grids are uniform and increasing, because the model
interpolates them by index.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

NODE_KEYS = ("c_d1", "c_d2", "c_ifp", "c_ifn", "v_d1", "v_d2", "v_ifp", "v_ifn", "vdd")
SWITCHES = ("ap", "an", "bp", "bn")
UNIFORM = 1e-6


class TableError(ValueError):
    """A table file is missing, truncated, garbled or not of the kind asked for."""


@dataclass
class GmTable:
    vd1: np.ndarray
    vd2: np.ndarray
    i1: np.ndarray  # [vd1, vd2, power of vrf]: current from D1 into the drain of M1
    i2: np.ndarray  # the same for D2 and M2


@dataclass
class SwitchTable:
    vg: np.ndarray
    vs: np.ndarray
    vd: np.ndarray
    current: np.ndarray  # [vg, vs, vd]: current from the IF node through the switch into D1 or D2


@dataclass
class LoadTable:
    v: np.ndarray
    ip: np.ndarray  # current from the load into IFP with IFP at v
    in_: np.ndarray  # the same for IFN


@dataclass
class Gates:
    pair: str
    code: int
    period: float
    vp: np.ndarray  # LOAP (pair A) or LOBP (pair B), sample k at phase k / N of the LO period
    vn: np.ndarray  # LOAN or LOBN


@dataclass
class Tables:
    gm: GmTable
    switches: dict
    load: LoadTable
    nodes: dict


# WRITING

def _number(value):
    return f"{float(value):.10e}"


def _grid_line(name, values):
    return f"{name} {len(values)} " + " ".join(_number(value) for value in values)


def _write(path, kind, lines):
    Path(path).write_text("\n".join([f"tansy-table {kind}", *lines, "end"]) + "\n")


def write_gm(path, vd1, vd2, i1, i2):
    vd1, vd2 = _checked_grid("vd1", vd1), _checked_grid("vd2", vd2)
    i1, i2 = np.asarray(i1, float), np.asarray(i2, float)
    if i1.shape != i2.shape or i1.shape[:2] != (len(vd1), len(vd2)) or i1.ndim != 3:
        raise TableError(f"gm coefficients of shape {i1.shape} and {i2.shape} do not fit the grid {len(vd1)} x {len(vd2)}")
    rows = [" ".join(_number(value) for value in [*i1[j, k], *i2[j, k]]) for j in range(len(vd1)) for k in range(len(vd2))]
    _write(path, "gm", [_grid_line("vd1", vd1), _grid_line("vd2", vd2), f"order {i1.shape[2] - 1}", *rows])


def write_switch(path, vg, vs, vd, current):
    vg, vs, vd = _checked_grid("vg", vg), _checked_grid("vs", vs), _checked_grid("vd", vd)
    current = np.asarray(current, float)
    if current.shape != (len(vg), len(vs), len(vd)):
        raise TableError(f"switch currents of shape {current.shape} do not fit the grid")
    rows = [" ".join(_number(value) for value in current[i, j]) for i in range(len(vg)) for j in range(len(vs))]
    _write(path, "switch", [_grid_line("vg", vg), _grid_line("vs", vs), _grid_line("vd", vd), *rows])


def write_load(path, v, ip, in_):
    v = _checked_grid("v", v)
    if len(ip) != len(v) or len(in_) != len(v):
        raise TableError("load currents do not fit the grid")
    _write(path, "load", [_grid_line("v", v), *(f"{_number(a)} {_number(b)}" for a, b in zip(ip, in_))])


def write_nodes(path, values):
    missing = [key for key in NODE_KEYS if key not in values]
    if missing:
        raise TableError(f"node values lack {', '.join(missing)}")
    _write(path, "nodes", [f"{key} {_number(values[key])}" for key in NODE_KEYS])


def write_gates(path, pair, code, period, vp, vn):
    if pair not in ("a", "b") or len(vp) != len(vn) or len(vp) < 64 or not period > 0:
        raise TableError("gate waveforms need pair a or b, a positive period and at least 64 points per side")
    lines = [f"pair {pair}", f"code {int(code)}", f"period {_number(period)}", f"points {len(vp)}"]
    _write(path, "gates", lines + [f"{_number(a)} {_number(b)}" for a, b in zip(vp, vn)])


def write_all(folder, tables):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gm = tables.gm
    write_gm(folder / "gm.tab", gm.vd1, gm.vd2, gm.i1, gm.i2)
    for name in SWITCHES:
        table = tables.switches[name]
        write_switch(folder / f"switch_{name}.tab", table.vg, table.vs, table.vd, table.current)
    write_load(folder / "load.tab", tables.load.v, tables.load.ip, tables.load.in_)
    write_nodes(folder / "nodes.tab", tables.nodes)


# READING

class _Lines:
    def __init__(self, path, kind):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise TableError(f"{path}: {error}") from None
        self.path = path
        self.lines = [line.split() for line in text.splitlines() if line.strip()]
        if not self.lines or self.lines[0] != ["tansy-table", kind]:
            raise TableError(f"{path} is not a {kind} table")
        if self.lines[-1] != ["end"]:
            raise TableError(f"{path} is truncated: its last line is not 'end'")
        self.lines = self.lines[1:-1]
        self.position = 0

    def next(self, name=None, count=None):
        if self.position >= len(self.lines):
            raise TableError(f"{self.path} ends early")
        words = self.lines[self.position]
        self.position += 1
        if name is not None:
            if words[0] != name:
                raise TableError(f"{self.path}: expected '{name}', found '{words[0]}'")
            words = words[1:]
        if count is not None and len(words) != count:
            raise TableError(f"{self.path}: a line holds {len(words)} values, not {count}")
        return words

    def numbers(self, words):
        try:
            values = np.array([float(word) for word in words])
        except ValueError:
            raise TableError(f"{self.path} holds a value that is not a number") from None
        if not np.all(np.isfinite(values)):
            raise TableError(f"{self.path} holds a value that is not finite")
        return values

    def grid(self, name):
        words = self.next(name)
        try:
            count = int(words[0])
        except (ValueError, IndexError):
            raise TableError(f"{self.path}: grid {name} has no point count") from None
        values = self.numbers(words[1:])
        if len(values) != count:
            raise TableError(f"{self.path}: grid {name} announces {count} points and holds {len(values)}")
        return _checked_grid(name, values, self.path)

    def rows(self, count, width):
        return np.array([self.numbers(self.next(count=width)) for _ in range(count)])

    def done(self):
        if self.position != len(self.lines):
            raise TableError(f"{self.path} holds {len(self.lines) - self.position} lines more than its grids")


def _checked_grid(name, values, path="table"):
    values = np.asarray(values, float)
    if len(values) < 4:
        raise TableError(f"{path}: grid {name} needs at least 4 points")
    steps = np.diff(values)
    if not np.all(steps > 0) or np.max(np.abs(steps - steps[0])) > UNIFORM * abs(steps[0]) + 1e-15:
        raise TableError(f"{path}: grid {name} is not uniform and increasing")
    return values


def read_gm(path):
    lines = _Lines(path, "gm")
    vd1, vd2 = lines.grid("vd1"), lines.grid("vd2")
    words = lines.next("order", 1)
    try:
        order = int(words[0])
    except ValueError:
        raise TableError(f"{path}: the order is not a whole number") from None
    if not 1 <= order <= 9:
        raise TableError(f"{path}: order {order} lies outside 1 to 9")
    rows = lines.rows(len(vd1) * len(vd2), 2 * (order + 1)).reshape(len(vd1), len(vd2), 2, order + 1)
    lines.done()
    return GmTable(vd1, vd2, rows[:, :, 0, :], rows[:, :, 1, :])


def read_switch(path):
    lines = _Lines(path, "switch")
    vg, vs, vd = lines.grid("vg"), lines.grid("vs"), lines.grid("vd")
    current = lines.rows(len(vg) * len(vs), len(vd)).reshape(len(vg), len(vs), len(vd))
    lines.done()
    return SwitchTable(vg, vs, vd, current)


def read_load(path):
    lines = _Lines(path, "load")
    v = lines.grid("v")
    rows = lines.rows(len(v), 2)
    lines.done()
    return LoadTable(v, rows[:, 0], rows[:, 1])


def read_nodes(path):
    lines = _Lines(path, "nodes")
    values = {}
    for key in NODE_KEYS:
        values[key] = float(lines.numbers(lines.next(key, 1))[0])
    lines.done()
    for key in ("c_d1", "c_d2", "c_ifp", "c_ifn", "vdd"):
        if not values[key] > 0:
            raise TableError(f"{path}: {key} is not positive")
    return values


def read_gates(path):
    lines = _Lines(path, "gates")
    pair = lines.next("pair", 1)[0]
    if pair not in ("a", "b"):
        raise TableError(f"{path}: pair {pair} is neither a nor b")
    try:
        code = int(lines.next("code", 1)[0])
        period = float(lines.numbers(lines.next("period", 1))[0])
        points = int(lines.next("points", 1)[0])
    except ValueError:
        raise TableError(f"{path}: the code or point count is not a whole number") from None
    if not -4 <= code <= 3 or not period > 0 or points < 64:
        raise TableError(f"{path}: code {code}, period {period} or {points} points is out of range")
    rows = lines.rows(points, 2)
    lines.done()
    return Gates(pair, code, period, rows[:, 0], rows[:, 1])


def read_all(folder):
    folder = Path(folder)
    return Tables(read_gm(folder / "gm.tab"), {name: read_switch(folder / f"switch_{name}.tab") for name in SWITCHES},
                  read_load(folder / "load.tab"), read_nodes(folder / "nodes.tab"))


def gates_name(pair, code):
    """File name of one pair's gate waveforms at one code: gates_a_m4.tab, gates_b_0.tab, gates_a_p3.tab."""
    label = f"m{-code}" if code < 0 else (f"p{code}" if code > 0 else "0")
    return f"gates_{pair}_{label}.tab"


def lo_phase_samples(points):
    """Phases (shares of the LO period) of the samples of a gates file."""
    return np.arange(points) / points

