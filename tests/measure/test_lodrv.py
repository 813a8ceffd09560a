import numpy as np
import pytest

import make_twotone
from measure import bench, lodrv

PERIOD = 1 / lodrv.LO
VDD = 1.8


def uneven_grid(start, stop):
    """A time grid 1 ps apart in the first half of each LO period and 25 ps apart in the second, so a
    count of samples above zero would read a duty far from the true one."""
    coarse = np.arange(start, stop, 25e-12)
    fine = np.arange(start, stop, 1e-12)
    fine = fine[((fine / PERIOD) % 1.0) < 0.5]
    return np.union1d(coarse, fine)


def gate(time, high_from, high_to, edge=60e-12):
    """0 to VDD trapezoid, above VDD/2 from high_from to high_to (shares of the period)."""
    width = high_to - high_from
    since = (time / PERIOD - high_from) % 1.0
    inside = np.minimum(since, width - since)
    outside = -np.minimum(since - width, 1.0 - since)
    distance = np.where(since <= width, inside, outside) * PERIOD
    return VDD * np.clip(0.5 + distance / edge, 0.0, 1.0)


def gates(time, error_a, error_b, overlap=0.0):
    """Four gates whose pairs have the given duty errors in seconds. Each gate of a pair stays high
    for half a period plus its share of the error plus the overlap, so the gates cross above VDD/2
    for a positive overlap."""
    half = 0.5
    a_err, b_err = error_a / PERIOD / 2, error_b / PERIOD / 2
    o = overlap / PERIOD / 2
    return {
        "loap": gate(time, 0.10 - a_err - o, 0.10 + half + a_err + o),
        "loan": gate(time, 0.60 + a_err - o, 0.60 + half - a_err + o),
        "lobn": gate(time, 0.10 - b_err - o, 0.10 + half + b_err + o),
        "lobp": gate(time, 0.60 + b_err - o, 0.60 + half - b_err + o),
    }


def test_known_duty_errors_on_uneven_grid():
    time = uneven_grid(0.0, 250e-9)
    figures = lodrv.duty_errors(time, gates(time, 3e-12, -1.5e-12), VDD, 150e-9, 250e-9)
    assert figures["duty_err_a_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["duty_err_b_ps"] == pytest.approx(-1.5, abs=0.05)


def test_sample_count_would_fail_on_this_grid():
    time = uneven_grid(0.0, 250e-9)
    wave = gates(time, 3e-12, 0.0)
    inside = time >= 150e-9
    counted = np.mean((wave["loap"] - wave["loan"])[inside] > 0)
    assert abs((counted - 0.5) * PERIOD * 1e12) > 30


def test_swapped_gates_swap_the_sign():
    time = uneven_grid(0.0, 250e-9)
    wave = gates(time, 3e-12, 2e-12)
    wave["loap"], wave["loan"] = wave["loan"], wave["loap"]
    figures = lodrv.duty_errors(time, wave, VDD, 150e-9, 250e-9)
    assert figures["duty_err_a_ps"] == pytest.approx(-3.0, abs=0.05)
    assert figures["duty_err_b_ps"] == pytest.approx(2.0, abs=0.05)


def test_crossing_level_follows_the_overlap():
    time = np.arange(0.0, 250e-9, 2e-12)
    low = lodrv.duty_errors(time, gates(time, 0.0, 0.0, overlap=-20e-12), VDD, 150e-9, 250e-9)
    high = lodrv.duty_errors(time, gates(time, 0.0, 0.0, overlap=20e-12), VDD, 150e-9, 250e-9)
    # 60 ps edges: 20 ps of overlap lifts the crossing by a third of the swing
    assert high["cross_a_share"] == pytest.approx(0.5 + 1 / 6, abs=0.01)
    assert low["cross_a_share"] == pytest.approx(0.5 - 1 / 6, abs=0.01)
    assert high["cross_b_share"] == pytest.approx(0.5 + 1 / 6, abs=0.01)


def test_gate_that_does_not_switch_fails():
    time = np.arange(0.0, 250e-9, 2e-12)
    wave = gates(time, 0.0, 0.0)
    wave["lobp"] = np.full_like(time, VDD)
    with pytest.raises(ValueError):
        lodrv.duty_errors(time, wave, VDD, 150e-9, 250e-9)


def test_wrong_frequency_fails():
    time = np.arange(0.0, 250e-9, 2e-12)
    with pytest.raises(ValueError):
        lodrv.duty_errors(time, gates(time, 0.0, 0.0), VDD, 150e-9, 250e-9, frequency=2 * lodrv.LO)


def write(path, time, wave, stop=None):
    vectors = {"time": time, "vsupply": np.full_like(time, VDD)}
    vectors.update({name: wave[name] for name in ("loap", "loan", "lobp", "lobn")})
    make_twotone.write_raw(path, vectors)


def test_main_prints_figures(tmp_path, capsys):
    time = uneven_grid(0.0, 250e-9)
    write(tmp_path / "lodrv_duty.raw", time, gates(time, 1e-12, -2e-12))
    assert lodrv.main([str(tmp_path / "lodrv_duty.raw")]) == 0
    printed = bench.parse_figures(capsys.readouterr().out)
    assert len(printed) == 6
    assert printed["duty_err_a_ps"] == pytest.approx(1.0, abs=0.05)
    assert printed["duty_err_b_ps"] == pytest.approx(-2.0, abs=0.05)


def test_truncated_raw_fails(tmp_path, capsys):
    time = np.arange(0.0, 250e-9, 2e-12)
    write(tmp_path / "lodrv_duty.raw", time, gates(time, 0.0, 0.0))
    (tmp_path / "cut.raw").write_bytes((tmp_path / "lodrv_duty.raw").read_bytes()[:-100])
    assert lodrv.main([str(tmp_path / "cut.raw")]) != 0
    assert "=" not in capsys.readouterr().out


def test_short_run_fails(tmp_path, capsys):
    time = np.arange(0.0, 200e-9, 2e-12)
    write(tmp_path / "lodrv_duty.raw", time, gates(time, 0.0, 0.0))
    assert lodrv.main([str(tmp_path / "lodrv_duty.raw")]) != 0
    assert "=" not in capsys.readouterr().out


def test_missing_raw_fails(tmp_path):
    assert lodrv.main([str(tmp_path / "absent.raw")]) != 0


def test_slew_of_known_edges():
    time = np.arange(0.0, 250e-9, 1e-12)
    figures = lodrv.duty_errors(time, gates(time, 0.0, 0.0), VDD, 150e-9, 250e-9)
    # two 60 ps edges of VDD in opposite directions
    assert figures["slew_a_v_per_ps"] == pytest.approx(2 * VDD / 60, rel=0.02)
    assert figures["slew_b_v_per_ps"] == pytest.approx(2 * VDD / 60, rel=0.02)
