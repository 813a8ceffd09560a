import numpy as np
import pytest

import make_twotone
from measure import loop, startup

PERIOD = 1 / 431.92e6
VDD = 1.8


def gates(settle_at, stop=3.2e-6, step=20e-12, final_duty=0.5, early_duty=0.45, swing_from=0.0):
    """Square-ish gate waveforms whose duty moves from early_duty to final_duty at settle_at."""
    time = np.arange(0, stop, step)
    phase = (time / PERIOD) % 1.0
    duty = np.where(time < settle_at, early_duty, final_duty)
    wave = np.where(phase < duty, VDD, 0.0)
    wave = np.where(time < swing_from, wave * 0.5, wave)
    return time, wave


def waves(settle_times, **options):
    found = {}
    for name, settle in zip(startup.GATES, settle_times):
        time, found[name] = gates(settle, **options)
    return time, found


def test_settle_time_is_the_latest_gate():
    time, found = waves([0.3e-6, 0.5e-6, 0.4e-6, 0.2e-6])
    seconds = startup.settle_time(time, found, VDD, 100e-9)
    assert seconds == pytest.approx(0.4e-6, abs=PERIOD * 1.01)


def test_settle_time_in_the_other_order():
    time, found = waves([0.5e-6, 0.3e-6, 0.2e-6, 0.4e-6])
    assert startup.settle_time(time, found, VDD, 100e-9) == pytest.approx(0.4e-6, abs=PERIOD * 1.01)


def test_small_duty_step_counts_as_settled():
    time, found = waves([1.0e-6] * 4, early_duty=0.495)
    assert startup.settle_time(time, found, VDD, 100e-9) < 2 * PERIOD


def test_low_swing_delays_settling():
    time, found = waves([0.2e-6] * 4, swing_from=0.7e-6)
    assert startup.settle_time(time, found, VDD, 100e-9) == pytest.approx(0.6e-6, abs=PERIOD * 1.01)


def test_waveform_that_never_settles(capsys, tmp_path):
    time = np.arange(0, 3.2e-6, 20e-12)
    duty = 0.5 + 0.05 * np.sin(2 * np.pi * time / 0.4e-6)  # keeps wandering to the end
    wave = np.where((time / PERIOD) % 1.0 < duty, VDD, 0.0)
    with pytest.raises(startup.NeverSettles):
        startup.settle_time(time, {name: wave for name in startup.GATES}, VDD, 100e-9)
    vectors = {"time": time, "vsupply": np.full_like(time, VDD)} | {name: wave for name in startup.GATES}
    make_twotone.write_raw(tmp_path / "startup.raw", vectors)
    assert startup.main([str(tmp_path / "startup.raw"), "--ramp-end", "100e-9"]) == 0
    assert " = " not in capsys.readouterr().out


def test_gate_that_never_switches():
    time, found = waves([0.2e-6] * 4)
    found["lobn"] = np.full_like(time, 0.9)
    with pytest.raises(startup.NeverSettles):
        startup.settle_time(time, found, VDD, 100e-9)


def test_short_run_fails():
    time, found = waves([0.2e-6] * 4, stop=2.0e-6)
    with pytest.raises(ValueError):
        startup.settle_time(time, found, VDD, 100e-9)


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(3, 10, 141)
    margin, crossing, gain = loop.phase_margin(frequency, two_pole(frequency, 10, 1e6, 20e6))
    fine = np.logspace(6, 8, 200001)
    unity = fine[np.argmin(np.abs(np.abs(two_pole(fine, 10, 1e6, 20e6)) - 1))]
    exact = 180 - np.degrees(np.arctan(unity / 1e6) + np.arctan(unity / 20e6))
    assert gain == pytest.approx(10, rel=1e-3)
    assert crossing == pytest.approx(unity, rel=0.02)
    assert margin == pytest.approx(exact, abs=0.5)
    assert 65 < exact < 80


def test_phase_margin_swapped_poles_same():
    frequency = np.logspace(3, 10, 141)
    one = loop.phase_margin(frequency, two_pole(frequency, 10, 1e6, 20e6))[0]
    other = loop.phase_margin(frequency, two_pole(frequency, 10, 20e6, 1e6))[0]
    assert one == pytest.approx(other, abs=1e-6)


def test_no_unity_crossing():
    frequency = np.logspace(3, 10, 141)
    with pytest.raises(loop.NoMargin):
        loop.phase_margin(frequency, two_pole(frequency, 0.8, 1e6, 20e6))


def test_positive_feedback_has_no_margin():
    frequency = np.logspace(3, 10, 141)
    with pytest.raises(loop.NoMargin):
        loop.phase_margin(frequency, -two_pole(frequency, 10, 1e6, 20e6))


def test_loop_prints_nothing_without_crossing(tmp_path, capsys):
    frequency = np.logspace(3, 10, 141)
    ratio = two_pole(frequency, 0.8, 1e6, 20e6)
    names = ["frequency", "tloop"]
    table = np.column_stack([np.column_stack([frequency, np.zeros_like(frequency)]), np.column_stack([ratio.real, ratio.imag])])
    header = ["Title: no crossing", "Date: synthetic", "Plotname: AC Analysis", "Flags: complex", "No. Variables: 2",
              f"No. Points: {len(frequency)}", "Variables:", "\t0\tfrequency\tfrequency", "\t1\ttloop\tnotype", "Binary:"]
    (tmp_path / "loop.raw").write_bytes(("\n".join(header) + "\n").encode() + table.astype("<f8").tobytes())
    assert loop.main([str(tmp_path / "loop.raw")]) == 0
    assert " = " not in capsys.readouterr().out
    (tmp_path / "cut.raw").write_bytes((tmp_path / "loop.raw").read_bytes()[:-64])
    assert loop.main([str(tmp_path / "cut.raw")]) != 0


def test_late_lo_moves_the_start_of_the_count(tmp_path, capsys, monkeypatch):
    time, found = waves([0.8e-6] * 4, stop=3.8e-6)
    vectors = {"time": time, "vsupply": np.full_like(time, VDD)} | found
    make_twotone.write_raw(tmp_path / "startup.raw", vectors)
    monkeypatch.setenv("SIGNOFF_LO_START", "600e-9")
    assert startup.main([str(tmp_path / "startup.raw"), "--ramp-end", "100e-9"]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("settle_ns = ")[1]) == pytest.approx(200, abs=3)
    monkeypatch.setenv("SIGNOFF_LO_START", "0")
    monkeypatch.setenv("SIGNOFF_IREF_START", "500e-9")
    assert startup.main([str(tmp_path / "startup.raw"), "--ramp-end", "100e-9"]) == 0
    assert float(capsys.readouterr().out.split("settle_ns = ")[1]) == pytest.approx(200, abs=3)
