import cmath
import math

import numpy as np
import pytest

import make_twotone
from studies import gate_level
from studies.gate_level import Curve, StudyError

POINTS = 256
CORE = """.subckt tansy_core RFP RFN LOAP LOAN LOBP LOBN IFP IFN IREF RANGE IBLO VDD VSS
X1 d1 LOAP IFP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25
X2 IFP LOAP d1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25
X3 d1 LOAN IFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25
X4 IFN LOBP d2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25
X5 d2 LOBN IFP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25
X6 s1 RFP d1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25
.ends
"""


def trapezoid(rise_at=0.1, fall_at=0.6, edge=0.05, low=0.002, high=1.8, points=POINTS):
    """One period of a trapezoid, edges of edge periods (0 to 100%) starting at rise_at and fall_at."""
    phase = np.arange(points) / points
    up = np.clip((phase - rise_at) / edge, 0, 1)
    down = np.clip((phase - fall_at) / edge, 0, 1)
    return low + (high - low) * (up - down)


def at(magnitude, degrees):
    return magnitude * cmath.exp(1j * math.radians(degrees))


# GATE WAVEFORMS

def test_swing_and_lowered_level():
    wave = trapezoid()
    assert gate_level.swing(wave) == pytest.approx((0.002, 1.8))
    lower = gate_level.lowered(wave, 1.55)
    assert gate_level.swing(lower) == pytest.approx((0.002, 1.55))
    assert np.all(np.diff(lower[40:100]) <= 1e-12) or np.max(lower) == pytest.approx(1.55)
    assert gate_level.edge_percent(lower) == pytest.approx(gate_level.edge_percent(wave))


def test_slowed_fall_is_four_times_as_long_and_starts_in_place():
    wave = trapezoid()
    slow = gate_level.slowed_fall(wave)
    assert gate_level.edge_percent(slow) == pytest.approx(4 * gate_level.edge_percent(wave), rel=0.02)
    # the fall starts where it started, and the high part and the rise are untouched
    start, _, rise = gate_level.fall_span(wave)
    before = (np.arange(POINTS) - start) % POINTS >= rise + 1
    assert np.array_equal(slow[before], wave[before])
    assert np.allclose(slow[:int(0.6 * POINTS)], wave[:int(0.6 * POINTS)], rtol=0, atol=1e-12)
    middle = gate_level.crossing(slow, 0.901, True) - gate_level.crossing(wave, 0.901, True)
    assert middle == pytest.approx(1.5 * 0.05 * POINTS, abs=0.05)
    assert gate_level.crossing(slow, 0.9, False) == pytest.approx(gate_level.crossing(wave, 0.9, False), abs=1e-9)


def test_slowed_fall_that_meets_the_rise_fails():
    with pytest.raises(StudyError):
        gate_level.slowed_fall(trapezoid(edge=0.15))


def test_a_gate_that_crosses_twice_fails():
    wave = trapezoid()
    wave[100] = 0.0
    with pytest.raises(StudyError):
        gate_level.crossing(wave, 0.9, True)


def test_gate_set_slows_only_loap():
    gates = gate_level.Gates("a", 0, 1 / gate_level.LO, trapezoid(), trapezoid(0.6, 0.1))
    waves = gate_level.gate_set(gates, gates, 1.7, slow=True)
    assert gate_level.swing(waves["loan"])[1] == pytest.approx(1.7)
    assert gate_level.edge_percent(waves["loap"]) == pytest.approx(4 * gate_level.edge_percent(waves["loan"]), rel=0.02)
    assert np.array_equal(waves["lobn"], waves["loan"])


# DECK

def test_switch_fingers_of_a_flat_core():
    fingers = gate_level.switch_fingers(CORE)
    assert fingers == {"loap": ["x1", "x2"], "loan": ["x3"], "lobp": ["x4"], "lobn": ["x5"]}


def test_switch_fingers_refuse_a_wrong_or_hierarchical_core():
    with pytest.raises(StudyError):
        gate_level.switch_fingers(CORE.replace("X3 d1 LOAN IFN", "X3 d1 LOAN IFP"))
    with pytest.raises(StudyError):
        gate_level.switch_fingers(".subckt tansy_core A B\nXQUAD D1 D2 LOAP LOAN LOBP LOBN IFP IFN VSS tansy_quad\n.ends\n")
    with pytest.raises(StudyError):
        gate_level.switch_fingers("* no core\n")


def test_phase_source_plays_one_period_back():
    wave = trapezoid(points=64)
    text = gate_level.phase_source("Bgap", "loap", wave, gate_level.LO)
    assert text.startswith("Bgap loap 0 V = pwl(time*431920000-floor(time*431920000),")
    pairs = " ".join(line[2:] for line in text.splitlines()[1:]).rstrip(")").split(", ")
    assert len(pairs) == 65
    assert pairs[0].split(",")[1] == pairs[-1].split(",")[1]
    assert float(pairs[-1].split(",")[0]) == 1.0


def test_deck_reads_the_kit_through_the_case_and_saves_the_switches(tmp_path):
    case = gate_level.Case("tt", 1, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / ".spiceinit",
                           1.8, None, None)
    waves = {net: trapezoid() for net in gate_level.SWITCHES}
    deck = gate_level.transistor_deck(case, waves, gate_level.switch_fingers(CORE), "title")
    assert deck.startswith("title\n.include ")
    assert "set num_threads=1" in deck and "xcore rfp rfn loap loan lobp lobn ifp ifn iref range iblo vdd 0 tansy_core" in deck
    assert "@m.xcore.x2.msky130_fd_pr__nfet_01v8[vdsat]" in deck
    assert "let gds_x1 = @m.xcore.x1.msky130_fd_pr__nfet_01v8[gds]" in deck
    assert "gds_x2" not in deck
    assert deck.count("= pwl(") == 4
    conv = gate_level.transistor_deck(case, waves, gate_level.switch_fingers(CORE), "title", "conv")
    assert ".tran 20p 1.3e-06 0 20p" in conv and "Vrfp2" not in conv
    assert "Vrfp rfp_src 0 sin(0 0.00632455532 433920000 0 0 0)" in conv
    assert conv.replace(".tran 20p 1.3e-06", "").count("\n") < deck.count("\n")
    with pytest.raises(StudyError):
        gate_level.transistor_deck(case, waves, gate_level.switch_fingers(CORE), "title", "noise")


# READING A RUN

def synthetic_run(path, drop=None, tones=(make_twotone.RF1, make_twotone.RF2), stop=5.4e-6):
    vectors = make_twotone.waveforms(tones, stop)
    count = len(vectors["time"])
    levels = {"ifp": 1.10, "ifn": 1.12, "d1": 0.70, "d2": 0.72}
    for name, value in levels.items():
        vectors[name] = np.full(count, value)
    for device in ("x1", "x2", "x3", "x4", "x5"):
        vectors[f"vdsat_{device}"] = np.full(count, 0.2)
    for device in ("x1", "x3", "x4", "x5"):
        vectors.update({f"vth_{device}": np.full(count, 0.75), f"gm_{device}": np.full(count, 1e-3),
                        f"gmbs_{device}": np.full(count, 0.2e-3), f"gds_{device}": np.full(count, 0.3e-3)})
    vectors.pop(drop, None)
    make_twotone.write_raw(path, vectors)


def test_transistor_run_figures(tmp_path):
    synthetic_run(tmp_path / "run.raw")
    waves = {net: trapezoid(0.1 if net in ("loap", "lobp") else 0.6, 0.6 if net in ("loap", "lobp") else 0.1)
             for net in gate_level.SWITCHES}
    figures = gate_level.read_transistor(tmp_path / "run.raw", waves, gate_level.switch_fingers(CORE))
    # IM2 of the polynomial: a2 times the tone amplitude squared, in phase with the RF beat
    assert abs(figures["im2"]) == pytest.approx(make_twotone.A2 * make_twotone.AMPLITUDE ** 2, rel=1e-3)
    assert abs(cmath.phase(figures["im2"])) < 1e-3
    assert figures["gain_db"] == pytest.approx(make_twotone.expected()["gain_db"], abs=0.05)
    assert figures["d1_flat_v"] == pytest.approx(0.70) and figures["d2_flat_v"] == pytest.approx(0.72)
    # least margin: BN, 1.10 - 0.72 - 0.2; in square law: 1.10 - 1.8 + 0.75 on AP and BN
    assert figures["margin_rest_v"] == pytest.approx(0.18)
    assert figures["margin_square_v"] == pytest.approx(0.05, abs=2e-3)
    assert figures["follow"] == pytest.approx(0.2)
    assert figures["vds_gm_min_v"] == pytest.approx(0.15, abs=1e-3)


def test_conv_run_figures(tmp_path):
    synthetic_run(tmp_path / "run.raw", tones=(make_twotone.RF1,), stop=1.4e-6)
    waves = {net: trapezoid() for net in gate_level.SWITCHES}
    figures = gate_level.read_conv(tmp_path / "run.raw", waves, gate_level.switch_fingers(CORE))
    assert figures["gain_db"] == pytest.approx(make_twotone.expected()["gain_db"], abs=0.05)
    assert figures["margin_least_v"] == pytest.approx(0.18) and figures["follow"] == pytest.approx(0.2)
    assert figures["vds_gm_min_v"] == pytest.approx(0.15, abs=1e-3)


def test_missing_vector_fails(tmp_path):
    synthetic_run(tmp_path / "run.raw", drop="vdsat_x4")
    waves = {net: trapezoid() for net in gate_level.SWITCHES}
    with pytest.raises(StudyError, match="vdsat_x4"):
        gate_level.read_transistor(tmp_path / "run.raw", waves, gate_level.switch_fingers(CORE))


# CHOICE

def straight(offsets, start, end):
    """A curve whose authority runs linearly from start to end, with a small untrimmed IM2."""
    offsets = np.asarray(offsets, dtype=float)
    share = offsets / offsets[-1]
    authority = start + (end - start) * share
    return Curve(offsets, np.full(len(offsets), 1e-6 + 0j), authority)


def test_jobs_cover_both_variants_and_conv(tmp_path):
    case = gate_level.Case("tt", 1, tmp_path, tmp_path, tmp_path, tmp_path, 1.8, None, None)
    jobs = gate_level.jobs_of(case, tmp_path, [0, 100], [0, 50, 100])
    kinds = [(job.kind, job.offset, job.variant) for job in jobs]
    assert len(kinds) == len(set(kinds)) == 4 + 6 + 2
    assert ("transistor", 100, "conv") in kinds and ("model", 50, "slow") in kinds and ("model", 0, "conv") not in kinds
    assert jobs[0].high == pytest.approx(1.8) and jobs[2].high == pytest.approx(1.7)


def test_floor_offset_interpolates_where_headroom_runs_out():
    assert gate_level.floor_offset([0, 100, 200], [0.2, 0.15, 0.05]) == pytest.approx(150.0)
    assert gate_level.floor_offset([0, 100], [0.2, 0.15]) is None
    assert gate_level.floor_offset([0, 100], [0.08, 0.05]) == 0.0


def test_triode_exit_interpolates_where_the_margin_reaches_its_need():
    assert gate_level.triode_exit([0, 100, 200], [0.0, 0.04, 0.09]) == pytest.approx(120.0)
    assert gate_level.triode_exit([0, 100], [0.06, 0.1]) == 0.0
    assert gate_level.triode_exit([0, 100], [0.0, 0.03]) is None
    # a margin that dips again below the need counts from the last dip
    assert gate_level.triode_exit([0, 100, 200, 300], [0.06, 0.04, 0.06, 0.08]) == pytest.approx(150.0)


def test_choice_keeps_away_from_a_zero_of_the_authority():
    # the authority turns from +30 uV at VDD to -30 uV at 300 mV below, through zero at 150 mV
    curve = straight([0, 50, 100, 150, 200, 250, 300], at(30e-6, 10), at(-30e-6, 10))
    choice = gate_level.choose(curve, 0.0, [0, 300], [0.3, 0.3])
    assert choice.feasible
    assert choice.centre in (30.0, 270.0)
    assert choice.least == pytest.approx(18e-6, rel=1e-6)
    assert gate_level.least_projection(curve, 150.0) < 1e-6


def test_choice_respects_the_triode_exit_and_the_headroom():
    curve = straight([0, 100, 200, 300], at(60e-6, 0), at(10e-6, 0))
    choice = gate_level.choose(curve, 100.0, [0, 300], [0.3, 0.3])
    assert choice.feasible and choice.centre == 130.0
    short = gate_level.choose(curve, 100.0, [0, 300], [0.2, 0.0])
    assert not short.feasible and "headroom" in short.reason and short.centre == 130.0
    none = gate_level.choose(curve, None, [0, 300], [0.3, 0.3])
    assert not none.feasible and none.centre == 30.0
