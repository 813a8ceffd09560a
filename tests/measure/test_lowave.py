import numpy as np
import pytest

import make_twotone
from measure import lowave

PERIOD = 1 / lowave.LO


def differential(time, shifts):
    """A trapezoid-free differential LO whose high time grows by 2 * shift seconds during each step."""
    phase = (time / PERIOD) % 1.0
    waves = {}
    for pair in "ab":
        half = np.zeros_like(time)
        for step_pair, code, start, stop in lowave.schedule():
            inside = (time >= start) & (time < stop) & (step_pair == pair)
            half[inside] = shifts[pair](code) / PERIOD
        # high from (0.25 - half) to (0.75 + half) of each period, with 50 ps linear edges
        distance = np.minimum(phase - (0.25 - half), (0.75 + half) - phase) * PERIOD
        waves[pair] = np.clip(distance / 50e-12, -1.0, 1.0)
    return waves


def rows_for(shifts):
    time = np.arange(lowave.SETTLE - 0.1e-6, lowave.schedule()[-1][3], 1e-12)
    return lowave.measure(time, differential(time, shifts), lowave.schedule())


def test_known_shifts_per_code():
    rows = rows_for({"a": lambda code: 1e-12 * code, "b": lambda code: 0.125e-12 * code})
    for pair, code, rise, fall, duty in rows:
        expected = (1.0 if pair == "a" else 0.125) * code
        assert (fall - rise) / 2 == pytest.approx(expected, abs=0.02)
        assert rise == pytest.approx(-expected, abs=0.02)
    assert lowave.monotonic([(fall - rise) / 2 for pair, _, rise, fall, _ in rows if pair == "a"])


def test_non_monotonic_code_is_found():
    rows = rows_for({"a": lambda code: 1e-12 * (code if code >= 0 else -code - 8), "b": lambda code: 0.0})
    assert not lowave.monotonic([(fall - rise) / 2 for pair, _, rise, fall, _ in rows if pair == "a"])


def test_bits_are_twos_complement():
    assert [lowave.bits(code) for code in (-4, -1, 0, 3)] == [(1, 0, 0), (1, 1, 1), (0, 0, 0), (0, 1, 1)]


def test_pair_that_stops_switching_fails():
    time = np.arange(lowave.SETTLE - 0.1e-6, lowave.schedule()[-1][3], 1e-12)
    waves = differential(time, {"a": lambda code: 0.0, "b": lambda code: 0.0})
    waves["b"] = np.ones_like(time)
    with pytest.raises(ValueError):
        lowave.measure(time, waves, lowave.schedule())


def test_truncated_raw_fails(tmp_path):
    time = np.arange(0, 1e-7, 1e-11)
    make_twotone.write_raw(tmp_path / "lowave.raw", {"time": time, "loap": np.sin(time), "loan": np.cos(time), "lobp": np.sin(time), "lobn": np.cos(time)})
    (tmp_path / "cut.raw").write_bytes((tmp_path / "lowave.raw").read_bytes()[:-80])
    assert lowave.main(["--raw", str(tmp_path / "cut.raw")]) != 0


def trapezoid(time, rise, fall, delay=0.0):
    """A 0 to VDD trapezoid of the LO period whose 0-100% edges are rise and fall shares of the period,
    high for half the period measured at mid-swing."""
    vdd = 1.8
    phase = ((time - delay) / PERIOD) % 1.0
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - 0.5) / fall, 0, 1)
    wave = np.where(phase < 0.5, up, 1 - down)
    # centre the high time on the mid-swing points
    return vdd * wave


def test_edges_of_known_trapezoids():
    time = np.arange(0, 200e-9, 0.5e-12)
    rise, fall = 0.06, 0.10
    gates = {"loap": trapezoid(time, rise, fall), "lobp": trapezoid(time, rise, fall),
             "loan": trapezoid(time, rise, fall, PERIOD / 2), "lobn": trapezoid(time, rise, fall, PERIOD / 2)}
    shape = lowave.edges(time, gates, 50e-9, 200e-9, 1.8)
    assert shape["rise_share"] == pytest.approx(0.8 * rise, abs=0.002)
    assert shape["fall_share"] == pytest.approx(0.8 * fall, abs=0.002)
    # the rising gate meets the falling one where u / rise = 1 - u / fall from their own starts
    assert shape["cross_a_share"] == pytest.approx(fall / (rise + fall), abs=0.01)
    assert shape["cross_b_share"] == pytest.approx(fall / (rise + fall), abs=0.01)
    # mid-swing high time is 0.5 - rise/2 + fall/2 of the period
    assert shape["duty"] == pytest.approx(0.5 - rise / 2 + fall / 2, abs=0.005)


def test_edges_need_full_swing():
    time = np.arange(0, 200e-9, 0.5e-12)
    gates = {name: 0.5 * trapezoid(time, 0.06, 0.1, delay) for name, delay in
             (("loap", 0), ("lobp", 0), ("loan", PERIOD / 2), ("lobn", PERIOD / 2))}
    with pytest.raises(ValueError):
        lowave.edges(time, gates, 50e-9, 200e-9, 1.8)


def test_duty_change_from_phases_on_uneven_grid():
    # 1 ps steps in the first half of each period and 25 ps in the second, as on ngspice's grid where
    # edges crowd one half: a count of samples would read a duty change of the wrong size and sign
    coarse = np.arange(lowave.SETTLE - 0.1e-6, lowave.schedule()[-1][3], 25e-12)
    fine = np.arange(lowave.SETTLE - 0.1e-6, lowave.schedule()[-1][3], 1e-12)
    time = np.union1d(coarse, fine[((fine / PERIOD) % 1.0) < 0.5])
    rows = lowave.measure(time, differential(time, {"a": lambda code: 1e-12 * code, "b": lambda code: -0.5e-12 * code}), lowave.schedule())
    for pair, code, rise, fall, duty in rows:
        shift = (1.0 if pair == "a" else -0.5) * code * 1e-12
        assert duty == pytest.approx(2 * shift / PERIOD, abs=2e-5)
    minus_four = [duty for pair, code, _, _, duty in rows if pair == "a" and code == -4][0]
    assert minus_four < 0


def single_ended(time, highs):
    """Complementary gates of both pairs; the high level of pair A's gates is highs(code) during its steps."""
    waves = differential(time, {"a": lambda code: 0.0, "b": lambda code: 0.0})
    high = np.full_like(time, 1.65)
    for pair, code, start, stop in lowave.schedule():
        if pair == "a":
            high[(time >= start) & (time < stop)] = highs(code)
    gates = {}
    for pair, (one, other) in lowave.PAIR_GATES.items():
        level = high if pair == "a" else np.full_like(time, 1.65)
        gates[one] = level * (1 + waves[pair]) / 2
        gates[other] = level * (1 - waves[pair]) / 2
    return gates


def test_gate_levels_and_high_move():
    time = np.arange(lowave.SETTLE - 0.1e-6, lowave.schedule()[-1][3], 1e-12)
    gates = single_ended(time, lambda code: 1.65 + 1e-3 * code)
    figures = lowave.gate_levels_at_codes(time, gates, lowave.schedule())
    assert figures["loap_high_a_m4_v"] == pytest.approx(1.646, abs=1e-4)
    assert figures["loan_high_a_p3_v"] == pytest.approx(1.653, abs=1e-4)
    assert figures["lobn_low_b_p0_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["high_move_a_mv"] == pytest.approx(7.0, abs=0.1)
    assert figures["high_move_b_mv"] == pytest.approx(0.0, abs=0.1)
    # complementary gates cross at half their swing, both ways
    assert figures["cross_up_a_m4_v"] == pytest.approx(1.646 / 2, abs=2e-3)
    assert figures["cross_down_b_p0_v"] == pytest.approx(1.65 / 2, abs=2e-3)


def test_gate_levels_need_every_code():
    time = np.arange(lowave.SETTLE - 0.1e-6, lowave.schedule()[-1][3], 1e-12)
    gates = single_ended(time, lambda code: 1.65)
    steps = [step for step in lowave.schedule() if not (step[0] == "b" and step[1] == 3)]
    with pytest.raises(ValueError):
        lowave.gate_levels_at_codes(time, gates, steps)


def test_rail_droop_over_one_period():
    time = np.arange(0.0, 20 * PERIOD, 1e-12)
    dips = 1.65 - 0.02 * np.maximum(0.0, np.cos(4 * np.pi * time / PERIOD)) ** 50
    figures = lowave.rail(time, dips, 20 * PERIOD)
    assert figures["rail_min_v"] == pytest.approx(1.63, abs=1e-4)
    assert 1.645 < figures["rail_mean_v"] < 1.65
