import cmath
import math

import numpy as np
import pytest

from studies import im2_groups
from model.model_tables import Gates, GmTable, LoadTable, SwitchTable

NOMINAL = 2e-6 * cmath.exp(1j * math.radians(5))
AXIS = cmath.exp(1j * math.radians(175))


def parts_of(scales):
    return {group: scale * 10e-6 * AXIS for group, scale in zip(im2_groups.GROUPS, scales)}


# PHASOR ARITHMETIC

def test_groups_that_add_up_leave_nothing():
    parts = parts_of([3, -1, 0.2, 5, 1j])
    alone = {group: NOMINAL + value for group, value in parts.items()}
    found = im2_groups.contributions(NOMINAL, alone)
    whole = NOMINAL + sum(parts.values())
    left, share = im2_groups.closure(whole, NOMINAL, found)
    assert all(abs(found[group] - parts[group]) < 1e-18 for group in parts)
    assert abs(left) < 1e-18 and share < 1e-12


def test_an_interaction_shows_as_left_over():
    parts = parts_of([3, -1, 0.2, 5, 1])
    extra = 4e-6 * AXIS
    whole = NOMINAL + sum(parts.values()) + extra
    left, share = im2_groups.closure(whole, NOMINAL, im2_groups.contributions(NOMINAL, {
        group: NOMINAL + value for group, value in parts.items()}))
    assert abs(left - extra) < 1e-18
    assert share == pytest.approx(abs(extra) / abs(whole))


def test_sigma_is_complex_about_the_mean():
    values = [1 + 1j, 1 - 1j, -1 + 1j, -1 - 1j]
    assert im2_groups.sigma(values) == pytest.approx(math.sqrt(8 / 3))
    shifted = [value + 10 * AXIS for value in values]
    assert im2_groups.sigma(shifted) == pytest.approx(math.sqrt(8 / 3))
    assert im2_groups.rms(shifted) > 9


def test_sigma_of_one_sample_fails():
    with pytest.raises(im2_groups.GroupError):
        im2_groups.sigma([1j])


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_group_in_both_orders(reverse):
    parts = parts_of([3, -7, 0.2, 5, 1])
    items = list(parts.items())
    assert im2_groups.largest(dict(reversed(items) if reverse else items)) == "pair_b"


@pytest.mark.parametrize("reverse", [False, True])
def test_tie_goes_to_the_first_group_in_both_orders(reverse):
    parts = parts_of([1, 4, 0, -4, 1])
    items = list(parts.items())
    assert im2_groups.largest(dict(reversed(items) if reverse else items)) == "pair_b"


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_sample_in_both_orders(reverse):
    im2 = {1: 20e-6, 2: -150e-6j, 3: 90e-6 * AXIS, 4: 150e-6}
    items = list(im2.items())
    assert im2_groups.worst(dict(reversed(items) if reverse else items)) == 2


def test_weigh_reach_against_sigma():
    untrimmed = {1: 30e-6, 2: -30e-6, 3: 30e-6j, 4: -30e-6j}
    trimmed = {sample: value + step for (sample, value), step in zip(untrimmed.items(), (10e-6, 20e-6, 30e-6, 40e-6))}
    figures = im2_groups.weigh(untrimmed, trimmed)
    assert figures["sigma"] == pytest.approx(math.sqrt(4 * 900 / 3) * 1e-6)
    assert figures["reach_median"] == pytest.approx(25e-6)
    assert figures["reach_least"] == pytest.approx(10e-6)
    assert figures["ratio_median"] == pytest.approx(25e-6 / figures["sigma"])


def test_weigh_needs_the_same_samples():
    with pytest.raises(im2_groups.GroupError):
        im2_groups.weigh({1: 1e-6, 2: 2e-6}, {1: 1e-6, 3: 2e-6})


def test_central_difference_drops_the_even_term():
    def im2(offset):
        return NOMINAL + 8e-6 * AXIS * offset + 3e-6 * offset ** 2

    assert abs(im2_groups.slope(im2(2.0), im2(-2.0), 2.0) - 8e-6 * AXIS) < 1e-18


# TABLE CHANGES

def test_input_offset_shifts_the_polynomial():
    coefficients = np.array([1e-4, 5e-4, 2e-5, -3e-4])
    gm = GmTable(np.arange(4.0), np.arange(4.0), np.tile(coefficients, (4, 4, 1)), np.tile(-coefficients, (4, 4, 1)))
    moved = im2_groups.input_offset(gm, 0.01)
    for vrf in (-0.1, 0.0, 0.05):
        expected = np.polynomial.polynomial.polyval(vrf - 0.01, coefficients)
        assert np.polynomial.polynomial.polyval(vrf, moved.i1[2, 1]) == pytest.approx(expected, rel=1e-12)


def test_threshold_shift_moves_the_gate_axis():
    table = SwitchTable(np.linspace(0, 1.8, 10), np.linspace(0, 1.5, 5), np.linspace(0.9, 1.3, 4), np.zeros((10, 5, 4)))
    assert np.allclose(im2_groups.threshold_shift(table, 2e-3).vg, table.vg + 2e-3)


def test_delay_keeps_the_played_back_waveform():
    points, period = 64, 2.3e-9
    phase = np.arange(points) / points
    wave = 0.9 + 0.9 * np.tanh(8 * np.sin(2 * np.pi * phase))
    gates = Gates("a", 0, period, wave, wave[::-1].copy())
    delayed = im2_groups.gate_delay(gates, "p", 3, fine=4)
    moments = np.linspace(0, 3, 1000)

    def played(values, delay=0.0):
        grid = np.arange(len(values) + 1) / len(values)
        return np.interp((moments - delay) % 1.0, grid, np.append(values, values[0]))

    assert np.allclose(played(delayed.vp), played(wave, 3 / (4 * points)), atol=1e-12)
    assert np.allclose(played(delayed.vn), played(gates.vn), atol=1e-12)


def test_halved_load_offset():
    levels = np.linspace(0.6, 1.6, 21)
    nominal = LoadTable(levels, (1.8 - levels) / 6800, (1.8 - levels) / 6800)
    sample = LoadTable(levels + 0.003, (1.8 - levels - 0.003) / 6732, (1.8 - levels - 0.003) / 6868)
    halved = im2_groups.load_offsets_scaled(sample, nominal, 0.5)
    middle = (1.8 - sample.v) / 6800
    assert np.allclose(halved.ip - middle, (sample.ip - middle) / 2, rtol=1e-6, atol=1e-12)
    assert np.allclose(halved.v, sample.v)


def test_frozen_drain_levels():
    levels = np.linspace(0.05, 1.25, 13)
    slope = np.array([1e-5, 2e-4, 0.0])
    currents = np.array([[[1e-4, 5e-4, 2e-5] + slope * (d1 + 0.5 * d2) for d2 in levels] for d1 in levels])
    gm = GmTable(levels, levels, currents, -currents)
    frozen = im2_groups.drain_frozen(gm, 0.75, 0.70)
    expected = np.array([1e-4, 5e-4, 2e-5]) + slope * (0.75 + 0.35)
    assert np.allclose(frozen.i1, expected, rtol=1e-9, atol=1e-15)
    assert np.allclose(frozen.i2, -expected, rtol=1e-9, atol=1e-15)


# LEVERS

@pytest.mark.parametrize("reverse", [False, True])
def test_best_lever_in_both_orders(reverse):
    def case(**ratios):
        items = [(lever, {"ratio_median": value}) for lever, value in ratios.items()]
        return dict(reversed(items) if reverse else items)

    summary = {"tt hi": case(none=0.03, a=0.04, b_if=0.07, b_gate_150=0.16),
               "tt lo": case(none=0.02, a=0.03, b_if=0.05, b_gate_150=0.04),
               "slow_cold hi": case(none=0.02, a=0.03, b_if=0.06, b_gate_150=0.09)}
    items = list(summary.items())
    choice, wins = im2_groups.best_lever(dict(reversed(items) if reverse else items))
    assert choice == "b_gate_150" and wins == {"a": 0, "b_gate_150": 2, "b_if": 1}


@pytest.mark.parametrize("reverse", [False, True])
def test_best_lever_tie_goes_to_the_larger_mean(reverse):
    items = [("tt hi", {"none": {"ratio_median": 0.03}, "a": {"ratio_median": 0.2}, "c": {"ratio_median": 0.1}}),
             ("tt lo", {"none": {"ratio_median": 0.03}, "a": {"ratio_median": 0.05}, "c": {"ratio_median": 0.11}})]
    choice, _ = im2_groups.best_lever(dict(reversed(items) if reverse else items))
    assert choice == "a"


def figures(ratio, d1):
    return {"ratio_median": ratio, "sigma": 80e-6, "reach_median": ratio * 80e-6, "gain_db": 12.6, "iip3_dbm": -2.9,
            "d1_min_v": d1, "samples": 20}


def test_a_lever_that_keeps_the_headroom_and_beats_the_circuit_is_taken():
    summary = {"tt hi": {"none": figures(0.046, 0.569), "b_gate_250": figures(0.086, 0.372),
                         "b_if": figures(0.060, 0.571), "a": figures(0.053, 0.569)},
               "tt lo": {"none": figures(0.020, 0.752), "b_gate_250": figures(0.160, 0.549),
                         "b_if": figures(0.030, 0.753), "a": figures(0.020, 0.752)}}
    lines = im2_groups.recommendation(summary)
    assert any(line.startswith("Lever b_gate_250") for line in lines)
    assert lines[-1] == "We recommend that the next stage takes lever b_if."


def test_a_costly_lever_is_taken_when_nothing_else_pays():
    summary = {"tt hi": {"none": figures(0.046, 0.569), "b_gate_250": figures(0.086, 0.372),
                         "b_if": figures(0.058, 0.571)},
               "tt lo": {"none": figures(0.022, 0.752), "b_gate_250": figures(0.164, 0.549),
                         "b_if": figures(0.017, 0.753)}}
    lines = im2_groups.recommendation(summary)
    assert lines[-1].startswith("We recommend that the next stage takes lever b_gate_250 and buys back the 203 mV")
