import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

import quasistatic_tables as cases
from measure import bench
from model import model_tables, quasistatic
from measure.spectrum import dbm_200

ROOT = Path(__file__).resolve().parents[2]
FREQUENCIES = {"if1": 2.0e6, "if2": 2.4e6, "im3_low": 1.6e6, "im3_high": 2.8e6, "im2": 0.4e6}


def load(folder, paths):
    return (model_tables.read_all(folder), model_tables.read_gates(paths[0]), model_tables.read_gates(paths[1]))


def run(*args):
    return subprocess.run([sys.executable, "-m", "model.quasistatic", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# CLOSED FORM

def trapezoid_coefficient(n, high, ramp=cases.RAMP, points=cases.POINTS):
    """Fourier coefficient n of the gate difference of one pair, +-1 above zero from 0 to high, which
    is a square wave smoothed by a box as wide as an edge."""
    duty, width = high / points, ramp / points
    if n == 0:
        return 2 * duty - 1
    return (1 - np.exp(-2j * np.pi * n * duty)) / (1j * np.pi * n) * np.sinc(n * width)


def mean_impedance(frequency):
    sides = [r / (1 + 2j * np.pi * frequency * r * c) for r, c in ((cases.RL_P, cases.C_IFP), (cases.RL_N, cases.C_IFN))]
    return abs(np.mean(sides))


def closed_form():
    """i_diff = s_A i1 - s_B i2 = (s_A - s_B)(I0 + a2 v^2) + (s_A + s_B)(a1 v + a3 v^3)."""
    first = trapezoid_coefficient(1, cases.HIGH_A) + trapezoid_coefficient(1, cases.HIGH_B)
    b1, b3 = cases.A1 * first, cases.A3 * first
    b2 = cases.A2 * (trapezoid_coefficient(0, cases.HIGH_A) - trapezoid_coefficient(0, cases.HIGH_B))
    z = {name: mean_impedance(f) for name, f in FREQUENCIES.items()}
    fundamental = abs(b1) * (z["if1"] + z["if2"]) / 2
    return {"b1": b1, "b2": b2, "b3": b3, "gain_db": 20 * np.log10(abs(b1) * z["if1"]),
            "iip3_dbm": dbm_200(np.sqrt(fundamental / (0.75 * abs(b3) * max(z["im3_low"], z["im3_high"])))),
            "iip2_dbm": dbm_200(fundamental / (abs(b2) * z["im2"]))}


def test_tables_hold_the_closed_form_assumptions(tmp_path):
    tables, gates_a, gates_b = load(tmp_path, cases.write(tmp_path, cases.polynomial_tables()))
    assert np.allclose(tables.gm.i1, [cases.I0, cases.A1, cases.A2, cases.A3], rtol=1e-9, atol=0)
    assert np.allclose(tables.gm.i2, [cases.I0, -cases.A1, cases.A2, -cases.A3], rtol=1e-9, atol=0)
    for table in tables.switches.values():
        gate, source = np.meshgrid(table.vg, table.vs, indexing="ij")
        expected = cases.G_SWITCH * gate / cases.VDD * (cases.V_REF - source)
        assert np.allclose(table.current, expected[..., None], rtol=1e-9, atol=1e-15)
    for gates in (gates_a, gates_b):
        assert np.allclose(gates.vp + gates.vn, cases.VDD, rtol=1e-12)
    # pair B's P gate rises with pair A's and stays up two samples longer
    assert np.allclose(gates_b.vp[:64], gates_a.vp[:64])
    assert np.mean(gates_b.vp) - np.mean(gates_a.vp) == pytest.approx(cases.VDD * 2 / cases.POINTS, rel=1e-9)
    assert np.allclose(np.diff(tables.load.ip) / np.diff(tables.load.v), -1 / cases.RL_P, rtol=1e-9)
    assert np.allclose(np.diff(tables.load.in_) / np.diff(tables.load.v), -1 / cases.RL_N, rtol=1e-9)
    assert tables.nodes["v_ifp"] == tables.nodes["v_ifn"] == cases.IF_LEVEL


def test_polynomial_tables_give_the_closed_form(tmp_path):
    result = quasistatic.coefficients(*load(tmp_path, cases.write(tmp_path, cases.polynomial_tables())))
    expected = closed_form()
    assert result.unsolved == 0 and result.solved.all()
    assert result.r_load == pytest.approx((cases.RL_P, cases.RL_N), rel=1e-6)
    for name in ("gain_db", "iip3_dbm", "iip2_dbm"):
        assert getattr(result, name) == pytest.approx(expected[name], abs=0.1), name
    for name in ("b1", "b2", "b3"):
        assert abs(getattr(result, name) - expected[name]) < 2e-3 * abs(expected[name]), name
    assert np.allclose(result.vd1, cases.V_REF - cases.I0 / cases.G_SWITCH, atol=1e-9)


def test_pair_b_in_the_wrong_phase_loses_the_fundamental(tmp_path):
    tables = cases.polynomial_tables()
    right = quasistatic.coefficients(*load(tmp_path / "right", cases.write(tmp_path / "right", tables)))
    wrong = quasistatic.coefficients(*load(tmp_path / "wrong", cases.write(tmp_path / "wrong", tables, swap_b=True)))
    assert wrong.gain_db < right.gain_db - 25
    leak = cases.A1 * (trapezoid_coefficient(1, cases.HIGH_A) - trapezoid_coefficient(1, cases.HIGH_B))
    assert abs(wrong.b1 - leak) < 0.02 * abs(leak)


# INTERPOLATION

GRIDS = (np.linspace(-1.0, 2.0, 7), np.linspace(0.5, 1.3, 5), np.linspace(3.0, 4.0, 6))


def inner(grid, count, rng):
    return rng.uniform(grid[1], grid[-2], count)


def evaluate(function):
    mesh = np.meshgrid(*GRIDS, indexing="ij")
    return quasistatic.CatmullRom(GRIDS, function(*mesh))


def test_interpolation_reproduces_quadratics_inside_and_lines_everywhere():
    rng = np.random.default_rng(7)

    def quadratic(x, y, z):
        return (1 + 2 * x - x ** 2) * (3 - y + 2 * y ** 2) * (0.5 + z - 0.3 * z ** 2) + x * y * z

    def linear(x, y, z):
        return 1 - 2 * x + 3 * y - 0.5 * z + 0.7 * x * y * z

    points = [inner(grid, 200, rng) for grid in GRIDS]
    assert np.allclose(evaluate(quadratic)(*points), quadratic(*points), rtol=1e-12, atol=1e-12)
    points = [rng.uniform(grid[0], grid[-1], 200) for grid in GRIDS]
    assert np.allclose(evaluate(linear)(*points), linear(*points), rtol=1e-12, atol=1e-12)


@pytest.mark.parametrize("axis", range(3))
def test_interpolation_of_a_cubic_in_each_dimension(axis):
    """Catmull-Rom reads c x^3 with the error c h^3 t (t - 1)(2 t - 1) in an inner cell, so the cubic
    is exact at the nodes and the middles of the cells."""
    rng = np.random.default_rng(axis)
    grid = GRIDS[axis]
    step = grid[1] - grid[0]

    def cubic(*xyz):
        x = xyz[axis]
        return 0.4 - x + 0.3 * x ** 2 + 2.5 * x ** 3

    table = evaluate(cubic)
    points = [inner(g, 200, rng) for g in GRIDS]
    t = (points[axis] - grid[0]) / step % 1.0
    assert np.allclose(table(*points), cubic(*points) + 2.5 * step ** 3 * t * (t - 1) * (2 * t - 1), rtol=1e-12, atol=1e-12)

    places = np.sort(np.concatenate([grid, (grid[1:] + grid[:-1]) / 2]))
    places = places[(places >= grid[1]) & (places <= grid[-2])]
    points = [np.full(len(places), g[2]) for g in GRIDS]
    points[axis] = places
    assert np.allclose(table(*points), cubic(*points), rtol=1e-12, atol=1e-12)


def test_edge_cells_take_the_linear_extrapolation_as_neighbour():
    # x^2 on 0, 1, 2, ... with the neighbour -1 beyond the first node reads 0.375 half way into the first cell
    grid = np.arange(6.0)
    table = quasistatic.CatmullRom((grid,), grid ** 2)
    assert table(0.5) == pytest.approx(0.375, rel=1e-14)
    assert table(4.5) == pytest.approx(20.375, rel=1e-14)
    assert table(1.5) == pytest.approx(2.25, rel=1e-14)


def test_interpolation_clamps_outside_the_grids():
    table = evaluate(lambda x, y, z: np.sin(x) * np.cos(2 * y) + z ** 3)
    middle = [g[2] + 0.1 * (g[1] - g[0]) for g in GRIDS]
    for axis, grid in enumerate(GRIDS):
        for outside, end in ((grid[0] - 0.7, grid[0]), (grid[-1] + 3.0, grid[-1])):
            point, edge = list(middle), list(middle)
            point[axis], edge[axis] = outside, end
            assert table(*point) == pytest.approx(float(table(*edge)), rel=1e-14)
            assert table(*point) != pytest.approx(float(table(*middle)), rel=1e-6)


def test_interpolation_carries_trailing_axes_and_gates_wrap_in_phase():
    values = np.arange(7 * 5 * 2 * 4, dtype=float).reshape(7, 5, 2, 4)
    table = quasistatic.CatmullRom(GRIDS[:2], values)
    assert table(GRIDS[0][3], GRIDS[1][1]).shape == (2, 4)
    assert np.allclose(table(GRIDS[0][3], GRIDS[1][1]), values[3, 1], rtol=1e-12)
    assert table(np.zeros(6), np.ones(6)).shape == (6, 2, 4)
    wave = np.arange(64, dtype=float)
    vp, vn = quasistatic.gate_samples(model_tables.Gates("a", 0, 1e-9, wave, -wave), 128)
    assert np.array_equal(vp[::2], wave) and np.allclose(vp[1:-1:2], wave[:-1] + 0.5)
    assert vp[-1] == pytest.approx(31.5) and vn[-1] == pytest.approx(-31.5)


# FAULTS

def test_command_prints_figures_and_fails_on_a_truncated_table(tmp_path):
    gates_a, gates_b = cases.write(tmp_path, cases.polynomial_tables())
    good = run(tmp_path, gates_a, gates_b)
    assert good.returncode == 0, good.stderr
    figures = bench.parse_figures(good.stdout)
    assert list(figures) == ["qs_gain_db", "qs_iip3_dbm", "qs_iip2_dbm", "qs_b1_ms", "qs_b2", "qs_b3", "qs_unsolved"]
    assert figures["qs_gain_db"] == pytest.approx(closed_form()["gain_db"], abs=0.1)
    assert figures["qs_unsolved"] == 0

    path = tmp_path / "switch_bn.tab"
    path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
    bad = run(tmp_path, gates_a, gates_b)
    assert bad.returncode != 0 and "truncated" in bad.stderr and "qs_gain_db" not in bad.stdout


def test_gates_of_different_periods_or_pairs_fail(tmp_path):
    paths = cases.write(tmp_path, cases.polynomial_tables(), period_b=cases.PERIOD * 1.01)
    with pytest.raises(quasistatic.QuasiStaticError, match="span"):
        quasistatic.coefficients(*load(tmp_path, paths))
    assert quasistatic.main([str(tmp_path), *map(str, paths)]) != 0
    tables, gates_a, gates_b = load(tmp_path, cases.write(tmp_path, cases.polynomial_tables()))
    with pytest.raises(quasistatic.QuasiStaticError, match="pairs b and a"):
        quasistatic.coefficients(tables, gates_b, gates_a)


def test_phases_without_a_solution_are_counted(tmp_path):
    paths = cases.write(tmp_path, cases.polynomial_tables())
    tables, gates_a, gates_b = load(tmp_path, paths)

    # both switches of pair A off, then both at 5% of VDD, which would put D1 at 0.4 V below the grid
    gates_a.vp[100:105] = gates_a.vn[100:105] = 0.0
    gates_a.vp[105:110] = gates_a.vn[105:110] = 0.05 * cases.VDD
    result = quasistatic.coefficients(tables, gates_a, gates_b)
    assert result.unsolved == 10
    assert not result.solved[100:110].any() and result.solved[:100].all() and result.solved[110:].all()
    assert np.allclose(result.vd1[100:110], 0.6) and np.allclose(result.vd1[110:], 0.85, atol=1e-9)

    gates_a.vp[:] = gates_a.vn[:] = 0.0
    with pytest.raises(quasistatic.QuasiStaticError, match="no phase"):
        quasistatic.coefficients(tables, gates_a, gates_b)
    model_tables.write_gates(tmp_path / "off.tab", "a", 0, gates_a.period, gates_a.vp, gates_a.vn)
    dead = run(tmp_path, tmp_path / "off.tab", paths[1])
    assert dead.returncode != 0 and "no phase" in dead.stderr


def test_if_level_outside_the_load_grid_fails(tmp_path):
    tables, gates_a, gates_b = load(tmp_path, cases.write(tmp_path, cases.polynomial_tables()))
    with pytest.raises(quasistatic.QuasiStaticError, match="IFN"):
        quasistatic.coefficients(tables, gates_a, gates_b, if_levels=(1.1, cases.LOAD_V[-1] + 0.2))


# WORST OF TWO

@pytest.mark.parametrize("peak", ["im3_low", "im3_high"])
def test_iip3_takes_the_larger_im3_tone_in_either_order(peak):
    """The fundamental is the mean of the two IF tones and the gain is read at the lower one."""
    levels = {"if1": 1000.0, "if2": 3000.0, "im3_low": 1000.0, "im3_high": 1000.0, "im2": 500.0, peak: 2500.0}

    def impedance(frequency):
        return next(level for name, level in levels.items() if abs(frequency - FREQUENCIES[name]) < 1e3)

    found = quasistatic.figures(1e-3, -1e-6, 4e-3j, impedance)
    fundamental = 1e-3 * 2000.0
    assert found["gain_db"] == pytest.approx(0.0, abs=1e-9)
    assert found["iip3_dbm"] == pytest.approx(dbm_200(np.sqrt(fundamental / (0.75 * 4e-3 * 2500.0))), abs=1e-9)
    assert found["iip2_dbm"] == pytest.approx(dbm_200(fundamental / (1e-6 * 500.0)), abs=1e-9)


# DEVICE-LIKE TABLES

def test_nonlinear_tables_solve_every_phase_quickly(tmp_path):
    tables, gates_a, gates_b = load(tmp_path, cases.write(tmp_path, cases.device_tables()))
    assert tables.switches["ap"].current.shape == (25, 17, 7) and tables.gm.i1.shape[:2] == (9, 9)
    start = time.perf_counter()
    result = quasistatic.coefficients(tables, gates_a, gates_b)
    assert time.perf_counter() - start < 5.0
    assert result.unsolved == 0 and len(result.phase) == cases.POINTS

    # KCL of D1 and D2 at vrf = 0 holds at the levels reported
    device = quasistatic.Device(tables, result.if_levels)
    vp_a, vn_a = quasistatic.gate_samples(gates_a, cases.POINTS)
    vp_b, vn_b = quasistatic.gate_samples(gates_b, cases.POINTS)
    residual, drawn, _ = device.currents((vp_a, vn_a, vp_b, vn_b), result.vd1, result.vd2, 0.0)
    assert np.max(np.abs(residual)) < 1e-9 * np.max(np.abs(drawn))
    assert np.ptp(result.vd1) > 0.3
