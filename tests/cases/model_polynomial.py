"""Writes model tables of a mixer whose two-tone response is known in closed form.

Generated test input: run `python tests/cases/model_polynomial.py FOLDER` to write the tables there.
M1 and M2 are the polynomials i1 = I0 + a1 v + a2 v^2 + a3 v^3 and i2 = I0 - a1 v + a2 v^2 - a3 v^3 of
the RF voltage v, whatever D1 and D2 are. Each switch passes G_S (vg / VDD) (V_REF - vs), and the gates
of a pair sum to VDD, so a pair carries its transconductor's current low-passed by C_D / G_S and splits
it in the ratio of its gates. The loads are resistors R_L from VDD. Pair A has a duty error and pair B
the opposite one, which is what makes an IM2.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import model_tables  # noqa: E402

LO = 431.92e6
RF1 = 433.92e6
RF2 = 434.32e6
AMPLITUDE = 0.04  # per tone, peak differential at the pins

VDD = 1.8
I0, A1, A2, A3 = 100e-6, 0.5e-3, 2e-3, -5e-3  # A, A/V, A/V^2, A/V^3
G_S = 2e-3     # conductance of a pair, S
V_REF = 0.35   # D1 and D2 sit at V_REF - I0 / G_S
R_L = 6800.0
C_D = 150e-15
C_IF = 2.7e-12

POINTS = 256   # gate samples per LO period
EDGE = 0.05    # rise and fall, share of the period
DUTY = 0.005   # pair A high for 0.5 + DUTY of the period

VD_GRID = np.linspace(0.05, 0.6, 5)
VG_GRID = np.linspace(0.0, VDD, 10)
VS_GRID = np.linspace(0.1, 0.5, 9)
VIF_GRID = np.linspace(0.5, VDD, 6)
LOAD_GRID = np.linspace(0.4, VDD, 15)


def gm_coefficients():
    """[i1 coefficients, i2 coefficients] in rising powers of v."""
    return np.array([I0, A1, A2, A3]), np.array([I0, -A1, A2, -A3])


def switch_current(vg, vs):
    return G_S * (vg / VDD) * (V_REF - vs)


def load_current(v):
    return (VDD - v) / R_L


def pair_a():
    """LOAP and LOAN: a trapezoid high for 0.5 + DUTY of the period (at half swing), and its complement."""
    half = (0.5 + DUTY) / 2
    offset = (model_tables.lo_phase_samples(POINTS) - half + 0.5) % 1.0 - 0.5
    high = np.clip(0.5 - (abs(offset) - half) / EDGE, 0.0, 1.0)
    return VDD * high, VDD * (1.0 - high)


def pair_b():
    """Pair A's waveforms with P and N exchanged half a period later: LOBP in phase with LOAP, duty error reversed."""
    vp, vn = pair_a()
    return np.roll(vn, -POINTS // 2), np.roll(vp, -POINTS // 2)


def write(folder):
    """Writes gm, switch, load, nodes and both gates files into folder and returns it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    first, second = gm_coefficients()
    shape = (len(VD_GRID), len(VD_GRID), len(first))
    model_tables.write_gm(folder / "gm.tab", VD_GRID, VD_GRID, np.broadcast_to(first, shape), np.broadcast_to(second, shape))
    vg, vs, _ = np.meshgrid(VG_GRID, VS_GRID, VIF_GRID, indexing="ij")
    for name in model_tables.SWITCHES:
        model_tables.write_switch(folder / f"switch_{name}.tab", VG_GRID, VS_GRID, VIF_GRID, switch_current(vg, vs))
    model_tables.write_load(folder / "load.tab", LOAD_GRID, load_current(LOAD_GRID), load_current(LOAD_GRID))
    v_d, v_if = V_REF - I0 / G_S, VDD - R_L * I0
    model_tables.write_nodes(folder / "nodes.tab", {"c_d1": C_D, "c_d2": C_D, "c_ifp": C_IF, "c_ifn": C_IF, "v_d1": v_d,
                                                    "v_d2": v_d, "v_ifp": v_if, "v_ifn": v_if, "vdd": VDD})
    model_tables.write_gates(folder / "gates_a.tab", "a", 0, 1.0 / LO, *pair_a())
    model_tables.write_gates(folder / "gates_b.tab", "b", 0, 1.0 / LO, *pair_b())
    return folder


# CLOSED FORM

def fourier(samples):
    """Fourier coefficients c_k (k = 0, 1, ..., -1 in FFT order) of the periodic waveform that runs linearly
    between the samples, as the model plays the gates back."""
    points = len(samples)
    k = np.fft.fftfreq(points, 1.0 / points)
    return np.fft.fft(samples) / points * np.sinc(k / points) ** 2


def expected(amplitude=AMPLITUDE, lo=LO, rf1=RF1, rf2=RF2):
    """Gain, IIP3 and IIP2 as measure.spectrum.two_tone reports them.

    The differential IF current drawn from the loads is LP(i1) wA - LP(i2) wB, with LP the low-pass of D1
    and D2 and wA, wB the normalised gate differences (LOAP - LOAN) / VDD and (LOBP - LOBN) / VDD. The odd
    part of the currents meets wA + wB, the even part wA - wB. At first order in the tones the IF tones
    therefore come from the first Fourier coefficient of wA + wB and the IM2 from the mean of wA - wB.
    """
    vp, vn = pair_a()
    bp, bn = pair_b()
    sum_coefficients = fourier((vp - vn) / VDD) + fourier((bp - bn) / VDD)
    difference_coefficients = fourier((vp - vn) / VDD) - fourier((bp - bn) / VDD)
    odd, even = abs(sum_coefficients[1]), abs(difference_coefficients[0])

    def drain(f):
        return abs(1.0 / (1.0 + 2j * np.pi * f * C_D / G_S))

    def load(f):
        return abs(R_L / (1.0 + 2j * np.pi * f * R_L * C_IF))

    a = amplitude
    fundamental = abs(A1 * a + 2.25 * A3 * a ** 3)
    if1, if2 = rf1 - lo, rf2 - lo
    tones = [load(if1) * drain(rf1) * odd * fundamental, load(if2) * drain(rf2) * odd * fundamental]
    im3 = max(load(2 * if1 - if2) * drain(2 * rf1 - rf2), load(2 * if2 - if1) * drain(2 * rf2 - rf1)) * odd * 0.75 * abs(A3) * a ** 3
    im2 = load(rf2 - rf1) * drain(rf2 - rf1) * even * abs(A2) * a ** 2
    output = np.mean(tones)
    input_dbm = 10 * np.log10(a ** 2 / 400 / 1e-3)
    return {"gain_db": 20 * np.log10(output / a), "iip3_dbm": input_dbm + 10 * np.log10(output / im3),
            "iip2_dbm": input_dbm + 20 * np.log10(output / im2)}


if __name__ == "__main__":
    write(sys.argv[1])
