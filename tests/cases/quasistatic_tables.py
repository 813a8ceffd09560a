"""Synthetic model tables and LO gates for the quasi-static tests, written with model/model_tables.py.

The polynomial set has a known answer. M1 and M2 draw I0 + a1 v + a2 v^2 + a3 v^3 and
I0 - a1 v + a2 v^2 - a3 v^3 whatever their drains, every switch passes G (gate / VDD) (VREF - v_s)
whatever its IF node, and the gates of each pair sum to VDD, so each pair carries its transconductor's
current and splits it in the ratio of its gates. The device set is smooth and nonlinear and has the
grid sizes of the real tables, for the solver and its speed.
"""

from pathlib import Path

import numpy as np

from model import model_tables

VDD = 1.8
PERIOD = 1 / 431.92e6
POINTS = 256
RAMP = 12             # samples per gate edge
HIGH_A = 128          # samples of pair A's difference above zero
HIGH_B = 130          # the same for pair B, the duty offset that gives an IM2

I0 = 100e-6
A1, A2, A3 = 0.5e-3, 0.2e-3, -3e-3  # S, A/V^2, A/V^3
G_SWITCH = 2e-3
V_REF = 0.9
RL_P, RL_N = 6.8e3, 7.0e3
C_IFP, C_IFN = 2.7e-12, 2.5e-12
IF_LEVEL = 1.1

VG = np.linspace(0.0, VDD, 25)
VS = np.linspace(0.5, 1.0, 17)
VD = np.linspace(0.8, 1.4, 7)
VD12 = np.linspace(0.6, 1.0, 9)
LOAD_V = np.linspace(0.6, 1.7, 12)


def trapezoid(high, ramp=RAMP, points=POINTS, vdd=VDD):
    """0 to VDD samples that cross VDD/2 rising at sample 0 and falling at sample high, with edges of
    ramp samples. The kinks fall on samples when ramp is even."""
    since = np.arange(points)
    inside = np.minimum(since, high - since)
    outside = -np.minimum(since - high, points - since)
    distance = np.where(since <= high, inside, outside)
    return vdd * np.clip(0.5 + distance / ramp, 0.0, 1.0)


def nodes():
    return {"c_d1": 0.3e-12, "c_d2": 0.3e-12, "c_ifp": C_IFP, "c_ifn": C_IFN, "v_d1": 0.8, "v_d2": 0.8,
            "v_ifp": IF_LEVEL, "v_ifn": IF_LEVEL, "vdd": VDD}


def linear_load():
    return model_tables.LoadTable(LOAD_V, (VDD - LOAD_V) / RL_P, (VDD - LOAD_V) / RL_N)


def polynomial_tables():
    shape = (len(VD12), len(VD12), 4)
    i1 = np.broadcast_to([I0, A1, A2, A3], shape)
    i2 = np.broadcast_to([I0, -A1, A2, -A3], shape)
    gate, source, _ = np.meshgrid(VG, VS, VD, indexing="ij")
    current = G_SWITCH * gate / VDD * (V_REF - source)
    switch = model_tables.SwitchTable(VG, VS, VD, current)
    return model_tables.Tables(model_tables.GmTable(VD12, VD12, i1, i2), {name: switch for name in model_tables.SWITCHES},
                               linear_load(), nodes())


def _softplus_squared(x, width=0.07):
    return (width * np.logaddexp(0.0, x / width)) ** 2


def device_tables():
    """Square-law switches with a smooth subthreshold, forward less reverse, and a transconductor
    that falls out of saturation below 0.3 V on its drain and leans on the other drain through the tail."""
    vg, vs, vd = np.linspace(0.0, VDD, 25), np.linspace(0.0, 1.2, 17), np.linspace(0.8, 1.4, 7)
    vd12 = np.linspace(0.0, 1.2, 9)
    gate, source, drain = np.meshgrid(vg, vs, vd, indexing="ij")
    threshold = 0.75
    current = 2.2e-3 * (_softplus_squared(gate - threshold - source) - _softplus_squared(gate - threshold - drain))
    switch = model_tables.SwitchTable(vg, vs, vd, current)

    own, other = np.meshgrid(vd12, vd12, indexing="ij")
    saturation = np.tanh(own / 0.15)[..., None] * (1 + 0.05 * own + 0.02 * (other - 0.8))[..., None]
    i1 = saturation * np.array([I0, A1, A2, A3])
    i2 = np.swapaxes(saturation, 0, 1) * np.array([I0, -A1, A2, -A3])
    load_v = np.linspace(0.6, 1.7, 12)
    load = model_tables.LoadTable(load_v, (VDD - load_v) / RL_P + 2e-5 * (load_v - IF_LEVEL) ** 2,
                                  (VDD - load_v) / RL_N - 1e-5 * (load_v - IF_LEVEL) ** 2)
    values = nodes() | {"v_d1": 0.8, "v_d2": 0.8}
    return model_tables.Tables(model_tables.GmTable(vd12, vd12, i1, i2), {name: switch for name in model_tables.SWITCHES},
                               load, values)


def write(folder, tables, high_a=HIGH_A, high_b=HIGH_B, ramp=RAMP, period_b=PERIOD, swap_b=False):
    """Writes the tables and the gates of both pairs at code 0 into folder and returns the paths of
    the two gates files. Pair B's P gate follows pair A's P gate, as the LO driver wires them."""
    folder = Path(folder)
    model_tables.write_all(folder, tables)
    paths = []
    for pair, high, period in (("a", high_a, PERIOD), ("b", high_b, period_b)):
        positive = trapezoid(high, ramp)
        waves = (VDD - positive, positive) if pair == "b" and swap_b else (positive, VDD - positive)
        path = folder / model_tables.gates_name(pair, 0)
        model_tables.write_gates(path, pair, 0, period, *waves)
        paths.append(path)
    return tuple(paths)
