"""Quasi-static gain, IIP3 and IIP2 of the frozen-LO model tables, weighted by the LO waveform.

Every phase of the LO period is frozen, D1 and D2 are solved at DC and the differential IF current is
expanded in vrf. The coefficient waveforms are then weighted over the period as in Noise and
Nonlinearity Modeling of Active Mixers for Fast and Accurate Estimation (Section IV, equations 17 to 21
and 25 to 27). The real-number model integrates D1 and D2 on their capacitance instead, and the two
are printed side by side, so that what the drain states do at the LO rate is on record.
"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure import bench
from measure.spectrum import dbm_200
from .model_tables import TableError, read_all, read_gates

LO = 431.92e6
RF1 = 433.92e6
RF2 = 434.32e6
STEP = 10e-3          # vrf step of the difference stencil
PROBE = 1e-6          # drain step of the numerical Jacobian
SLEW = 0.1            # most a drain level moves in one Newton step
GMIN = 1e-12          # least slope of a node's residual in its own level
SETTLED = 1e-13       # Newton step at which a solve has converged
ITERATIONS = 60
BALANCE = 1e-6        # residual share of the drain current that still counts as a solution
PERIOD_MATCH = 1e-6

OFFSETS = STEP * np.arange(-2, 3)

# rows give b1, b2, b3 from i_diff at vrf = -2h, -h, 0, h, 2h
STENCIL = np.array([
    [1, -8, 0, 8, -1],
    [-1, 16, -30, 16, -1],
    [-1, 2, 0, -2, 1],
]) / np.array([[12 * STEP], [24 * STEP ** 2], [12 * STEP ** 3]])


class QuasiStaticError(ValueError):
    """The tables and gates give no quasi-static reading."""


# INTERPOLATION

class CatmullRom:
    """Tensor-product Catmull-Rom cubic of a table on uniform grids, read by index as the model reads it.

    The neighbour beyond an edge is the linear extrapolation of the edge cell, and a point outside a
    grid is clamped to the grid's end. Axes of values beyond the grids are carried along. The cubic
    reproduces a quadratic exactly in the inner cells and a linear function everywhere. A cubic term
    c x^3 is read with the error c h^3 t (t - 1) (2 t - 1) in an inner cell, which vanishes at the
    nodes and at the middle of the cell.
    """

    def __init__(self, grids, values):
        values = np.asarray(values, float)
        self.start = np.array([grid[0] for grid in grids], float)
        self.count = np.array([len(grid) for grid in grids])
        self.step = np.array([(grid[-1] - grid[0]) / (len(grid) - 1) for grid in grids])
        for axis in range(len(grids)):
            first = 2 * np.take(values, [0], axis) - np.take(values, [1], axis)
            last = 2 * np.take(values, [-1], axis) - np.take(values, [-2], axis)
            values = np.concatenate([first, values, last], axis)
        self.padded = values
        self.tail = values.ndim - len(grids)

    def __call__(self, *points):
        points = np.broadcast_arrays(*(np.asarray(point, float) for point in points))
        shape, axes = points[0].shape, len(points)
        index, weight = [], 1.0
        for axis, point in enumerate(points):
            position = np.clip((point - self.start[axis]) / self.step[axis], 0, self.count[axis] - 1)
            cell = np.minimum(np.floor(position).astype(int), self.count[axis] - 2)
            t = position - cell
            layout = shape + tuple(4 if other == axis else 1 for other in range(axes))
            index.append((cell[..., None] + np.arange(4)).reshape(layout))
            weight = weight * _weights(t).reshape(layout)
        gathered = self.padded[tuple(index)]
        weight = np.reshape(weight, np.shape(weight) + (1,) * self.tail)
        return np.sum(gathered * weight, axis=tuple(range(len(shape), len(shape) + axes)))


def _weights(t):
    t2, t3 = t * t, t * t * t
    return 0.5 * np.stack([-t + 2 * t2 - t3, 2 - 5 * t2 + 3 * t3, t + 4 * t2 - 3 * t3, t3 - t2], -1)


def gate_samples(gates, points):
    """LOxP and LOxN at the phases k / points, interpolated linearly in phase around the period."""
    count = len(gates.vp)
    position = np.arange(points) * count / points
    lower = np.floor(position).astype(int) % count
    share = position - np.floor(position)
    upper = (lower + 1) % count
    return tuple((1 - share) * wave[lower] + share * wave[upper] for wave in (gates.vp, gates.vn))


# DEVICE

class Device:
    """The mixer as the model reads its tables, with the IF nodes held at fixed levels.

    A switch table's vs axis is its D1 or D2 side and its vd axis its IF node."""

    def __init__(self, tables, if_levels):
        gm = tables.gm
        self.gm = CatmullRom((gm.vd1, gm.vd2), np.stack([gm.i1, gm.i2], axis=2))
        self.powers = np.arange(gm.i1.shape[2])
        self.switch = {name: CatmullRom((table.vg, table.vs, table.vd), table.current)
                       for name, table in tables.switches.items()}
        self.vifp, self.vifn = if_levels

        # drain ranges that every table covers
        switches = tables.switches
        self.lower = np.array([max(gm.vd1[0], switches["ap"].vs[0], switches["an"].vs[0]),
                               max(gm.vd2[0], switches["bp"].vs[0], switches["bn"].vs[0])])
        self.upper = np.array([min(gm.vd1[-1], switches["ap"].vs[-1], switches["an"].vs[-1]),
                               min(gm.vd2[-1], switches["bp"].vs[-1], switches["bn"].vs[-1])])
        if np.any(self.lower >= self.upper):
            raise QuasiStaticError("the gm and switch grids share no range of D1 or D2")

    def currents(self, gates, vd1, vd2, vrf):
        """KCL residuals of D1 and D2 (switch current in less gm current out) and the four switch currents."""
        ap, an, bp, bn = gates
        iap = self.switch["ap"](ap, vd1, self.vifp)
        ian = self.switch["an"](an, vd1, self.vifn)
        ibp = self.switch["bp"](bp, vd2, self.vifn)
        ibn = self.switch["bn"](bn, vd2, self.vifp)
        coefficients = self.gm(vd1, vd2)
        drawn = np.sum(coefficients * np.asarray(vrf)[..., None, None] ** self.powers, axis=-1)
        residual = np.stack([iap + ian - drawn[..., 0], ibp + ibn - drawn[..., 1]])
        return residual, drawn, (iap, ian, ibp, ibn)

    def solve(self, gates, vrf, start):
        """D1 and D2 (rows) for each vrf by damped Newton inside the grids, and whether each solved."""
        levels = np.clip(np.array(start, float), self.lower[:, None], self.upper[:, None])
        lower, upper = self.lower[:, None], self.upper[:, None]
        for _ in range(ITERATIONS):
            probe = np.where(levels + PROBE <= upper, PROBE, -PROBE)
            vd1 = np.stack([levels[0], levels[0] + probe[0], levels[0]])
            vd2 = np.stack([levels[1], levels[1], levels[1] + probe[1]])
            residual = self.currents(gates, vd1, vd2, vrf)[0]
            f = residual[:, 0]
            slope = (residual[:, 1:] - residual[:, :1]) / probe[None]

            # A node whose tables are clamped flat has no slope of its own. GMIN keeps its Newton step
            # finite and in the direction its net current drives it.
            j00, j01 = np.minimum(slope[0, 0], -GMIN), slope[0, 1]
            j10, j11 = slope[1, 0], np.minimum(slope[1, 1], -GMIN)
            with np.errstate(divide="ignore", invalid="ignore"):
                determinant = j00 * j11 - j01 * j10
                both = np.stack([j01 * f[1] - j11 * f[0], j10 * f[0] - j00 * f[1]]) / determinant
            alone = np.stack([-f[0] / j00, -f[1] / j11])
            both = np.where(np.isfinite(both).all(axis=0), both, alone)

            # a node driven against the edge of its grid stays there, and the other is solved alone
            pinned = ((levels <= lower) & (f < 0)) | ((levels >= upper) & (f > 0))
            step = np.where(pinned[::-1], alone, both)
            step = np.clip(np.where(pinned, 0.0, step), -SLEW, SLEW)

            moved = np.clip(levels + step, lower, upper)
            change = np.max(np.abs(moved - levels))
            levels = moved
            if change < SETTLED:
                break

        residual, drawn, switched = self.currents(gates, levels[0], levels[1], vrf)
        iap, ian, ibp, ibn = (np.abs(current) for current in switched)
        scale = np.maximum(np.abs(drawn.T), np.stack([iap + ian, ibp + ibn]))
        solved = np.all(np.abs(residual) <= BALANCE * scale + 1e-15, axis=0)
        return levels, solved, switched


# COEFFICIENTS

@dataclass
class QuasiStatic:
    gain_db: float
    iip3_dbm: float
    iip2_dbm: float
    b1: complex             # S, first Fourier coefficient of b1
    b2: float               # A/V^2, mean of b2
    b3: complex             # A/V^3, first Fourier coefficient of b3
    phase: np.ndarray       # share of the LO period
    b1_wave: np.ndarray     # S
    b2_wave: np.ndarray     # A/V^2
    b3_wave: np.ndarray     # A/V^3
    vd1: np.ndarray         # V, at vrf = 0
    vd2: np.ndarray
    solved: np.ndarray      # False where a drain is driven to the edge of its grid
    unsolved: int
    r_load: tuple           # ohm, IFP and IFN sides at the IF levels
    if_levels: tuple        # V, IFP and IFN


def load_impedance(tables, if_levels):
    """R_L of each side at its IF level and the mean IF impedance of the two sides, as a function of frequency."""
    load, nodes = tables.load, tables.nodes
    resistances = []
    for name, current, level in (("IFP", load.ip, if_levels[0]), ("IFN", load.in_, if_levels[1])):
        curve = CatmullRom((load.v,), current)
        below, above = max(level - 1e-4, load.v[0]), min(level + 1e-4, load.v[-1])
        if not above > below:
            raise QuasiStaticError(f"the {name} level of {level:.4f} V lies outside the load grid")
        resistance = -(above - below) / float(curve(above) - curve(below))
        if not 0 < resistance < np.inf:
            raise QuasiStaticError(f"the load gives no positive resistance on {name} at {level:.4f} V")
        resistances.append(resistance)
    capacitances = (nodes["c_ifp"], nodes["c_ifn"])

    def impedance(frequency):
        return np.mean([r / (1 + 2j * np.pi * frequency * r * c) for r, c in zip(resistances, capacitances)])

    return tuple(resistances), impedance


def figures(b1, b2, b3, impedance):
    """Gain, IIP3 and IIP2 in dB and dBm of the weighted coefficients and the IF impedance.

    With vrf = A cos(w1 t) + A cos(w2 t), the differential IF current is b1(t) vrf + b2(t) vrf^2 +
    b3(t) vrf^3. A real b(t) holds B e^(j wLO t) + B* e^(-j wLO t), where B is its first Fourier
    coefficient. Against A cos(w1 t) = (A/2) (e^(j w1 t) + e^(-j w1 t)) this leaves (A/2) B* at
    w1 - wLO and (A/2) B at its negative, a tone of amplitude |B1| A. vrf^3 holds
    (3/4) A^3 cos((2 w1 - w2) t), so the IM3 tone is (3/4) |B3| A^3. vrf^2 holds A^2 cos((w2 - w1) t),
    which only the mean B2 of b2 keeps at the beat, so the IM2 tone is |B2| A^2. Each tone sees the IF
    impedance at its own frequency, so IIP3 lies at A^2 = (4/3) |B1| |Z(IF)| / (|B3| |Z(IM3)|) and
    IIP2 at A = |B1| |Z(IF)| / (|B2| |Z(IM2)|), both in dBm of A in 200 ohm. The gain is read at
    w1 - wLO (2 MHz, the IF of the conversion bench). The intercepts are read as
    measure.spectrum.two_tone reads a run, with the mean of the two IF tones as the fundamental and
    the larger of the two IM3 tones.
    """
    frequencies = {"if1": RF1 - LO, "if2": RF2 - LO, "im3_low": 2 * RF1 - RF2 - LO,
                   "im3_high": 2 * RF2 - RF1 - LO, "im2": RF2 - RF1}
    if b1 == 0:
        raise QuasiStaticError("the gates and tables give no conversion at the first LO harmonic")
    z = {name: abs(impedance(f)) for name, f in frequencies.items()}
    fundamental = abs(b1) * (z["if1"] + z["if2"]) / 2
    im3 = 0.75 * abs(b3) * max(z["im3_low"], z["im3_high"])
    im2 = abs(b2) * z["im2"]
    iip3 = np.sqrt(fundamental / im3) if im3 > 0 else np.inf
    iip2 = fundamental / im2 if im2 > 0 else np.inf
    return {"gain_db": float(20 * np.log10(abs(b1) * z["if1"])), "iip3_dbm": float(dbm_200(iip3)),
            "iip2_dbm": float(dbm_200(iip2))}


def coefficients(tables, gates_a, gates_b, if_levels=None):
    """Quasi-static reading of the tables with the gates of pair A and pair B over one LO period.

    A phase whose drain is driven to the edge of its grid is counted in unsolved, and it enters the
    sums with that drain held at the edge."""
    if (gates_a.pair, gates_b.pair) != ("a", "b"):
        raise QuasiStaticError(f"the gates are of pairs {gates_a.pair} and {gates_b.pair}, not a and b")
    if abs(gates_a.period - gates_b.period) > PERIOD_MATCH * gates_a.period:
        raise QuasiStaticError(f"the gates of pair A span {gates_a.period * 1e12:.3f} ps and those of pair B "
                               f"{gates_b.period * 1e12:.3f} ps")
    nodes = tables.nodes
    if_levels = (nodes["v_ifp"], nodes["v_ifn"]) if if_levels is None else tuple(float(v) for v in if_levels)
    r_load, impedance = load_impedance(tables, if_levels)
    device = Device(tables, if_levels)

    points = max(len(gates_a.vp), len(gates_b.vp))
    ap, an = gate_samples(gates_a, points)
    bp, bn = gate_samples(gates_b, points)

    # phases in order, each from the last one's drain levels
    levels = np.repeat([[nodes["v_d1"]], [nodes["v_d2"]]], len(OFFSETS), axis=1)
    expansion = np.empty((3, points))
    drains = np.empty((2, points))
    solved = np.empty(points, bool)
    for k in range(points):
        levels, solved_each, (iap, ian, ibp, ibn) = device.solve((ap[k], an[k], bp[k], bn[k]), OFFSETS, levels)
        expansion[:, k] = STENCIL @ ((iap + ibn) - (ian + ibp))
        drains[:, k] = levels[:, 2]
        solved[k] = solved_each.all()
    if not solved.any():
        raise QuasiStaticError("no phase of the LO period has a DC state inside the grids")

    rotation = np.exp(-2j * np.pi * np.arange(points) / points)
    b1 = complex(np.mean(expansion[0] * rotation))
    b2 = float(np.mean(expansion[1]))
    b3 = complex(np.mean(expansion[2] * rotation))
    found = figures(b1, b2, b3, impedance)
    return QuasiStatic(found["gain_db"], found["iip3_dbm"], found["iip2_dbm"], b1, b2, b3,
                       np.arange(points) / points, expansion[0], expansion[1], expansion[2], drains[0], drains[1],
                       solved, int(np.count_nonzero(~solved)), r_load, if_levels)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.quasistatic", description=__doc__.splitlines()[0])
    parser.add_argument("tables", help="folder of gm.tab, switch_*.tab, load.tab and nodes.tab")
    parser.add_argument("gates_a", help="gates file of pair A")
    parser.add_argument("gates_b", help="gates file of pair B")
    parser.add_argument("--if-levels", nargs=2, type=float, metavar=("VIFP", "VIFN"),
                        help="IF levels in V (default: those of nodes.tab)")
    args = parser.parse_args(argv)
    try:
        result = coefficients(read_all(args.tables), read_gates(args.gates_a), read_gates(args.gates_b), args.if_levels)
    except (TableError, QuasiStaticError) as error:
        return bench.fail("quasistatic", error)
    return bench.print_figures({
        "qs_gain_db": result.gain_db,
        "qs_iip3_dbm": result.iip3_dbm,
        "qs_iip2_dbm": result.iip2_dbm,
        "qs_b1_ms": abs(result.b1) * 1e3,
        "qs_b2": result.b2,
        "qs_b3": abs(result.b3),
        "qs_unsolved": result.unsolved,
    })


if __name__ == "__main__":
    sys.exit(main())
