import cmath
import math

import numpy as np
import pytest

import make_twotone
from studies import im2_trim
from measure.spectrum import MeasureError

LO, RF1, RF2 = make_twotone.LO, make_twotone.RF1, make_twotone.RF2
UNIT = 2e-6 * cmath.exp(1j * math.radians(30))  # IM2 change per step of pair A


def write(folder, name, im2):
    """A run whose IF carries the two tones at a gain of 4 and the given IM2 phasor at the beat."""
    vectors = make_twotone.waveforms((RF1, RF2), 5.4e-6)
    time = vectors["time"]
    baseband = sum(make_twotone.AMPLITUDE * np.cos(2 * np.pi * (f - LO) * time) for f in (RF1, RF2))
    beat = abs(im2) * np.cos(2 * np.pi * (RF2 - RF1) * time + cmath.phase(im2))
    vectors["vif"] = 4.0 * baseband + beat
    (folder / name).mkdir(parents=True)
    make_twotone.write_raw(folder / name / "twotone.raw", vectors)


def lattice(folder, base, step_a, step_b, sample=1, codes=((0, 0), (1, 0), (0, 1), (1, 1))):
    for a, b in codes:
        write(folder, f"tt_code_a_{a}.0_code_b_{b}.0_range_1.0_sample_{sample}", base + a * step_a + b * step_b)


def test_steps_weight_and_codes(tmp_path):
    lattice(tmp_path, -3.25 * UNIT, UNIT, UNIT / 8)
    runs = im2_trim.collect(tmp_path, "twotone.raw", LO, RF1, RF2, 0.3e-6)
    result = im2_trim.analyse(runs[1])
    assert abs(result.step_a - UNIT) < 0.02 * abs(UNIT)
    assert result.weight == pytest.approx(0.125, rel=0.02)
    assert result.angle_deg == pytest.approx(0.0, abs=1.0)
    assert result.codes == (3, 2)
    assert result.superposition < 0.01
    level = make_twotone.AMPLITUDE
    expected = im2_trim.dbm_200(level) + 20 * math.log10(4 * level / (3.25 * abs(UNIT)))
    assert result.untrimmed_dbm == pytest.approx(expected, abs=0.1)
    assert result.trimmed_dbm > result.untrimmed_dbm + 20


def test_quadrature_steps_are_told_apart(tmp_path):
    lattice(tmp_path, -2 * UNIT + 1j * UNIT, UNIT, 1j * UNIT / 2)
    result = im2_trim.analyse(im2_trim.collect(tmp_path, "twotone.raw", LO, RF1, RF2, 0.3e-6)[1])
    assert result.angle_deg == pytest.approx(90.0, abs=1.0)
    assert result.codes == (2, -2)


@pytest.mark.parametrize("sign", [1, -1])
def test_sign_of_the_step(tmp_path, sign):
    lattice(tmp_path, 2 * UNIT, sign * UNIT, UNIT / 8)
    result = im2_trim.analyse(im2_trim.collect(tmp_path, "twotone.raw", LO, RF1, RF2, 0.3e-6)[1])
    assert result.codes[0] == -2 * sign


def test_missing_step_fails(tmp_path, capsys):
    lattice(tmp_path, UNIT, UNIT, UNIT / 8, codes=((0, 0), (1, 0)))
    code = im2_trim.main([str(tmp_path), "--lo", str(LO), "--rf", str(RF1), "--rf2", str(RF2)])
    assert code != 0 and "IIP2" not in capsys.readouterr().out


def test_swapped_tones_fail(tmp_path):
    lattice(tmp_path, UNIT, UNIT, UNIT / 8)
    with pytest.raises(MeasureError):
        im2_trim.collect(tmp_path, "twotone.raw", LO, RF2, RF1, 0.3e-6)


def test_truncated_run_fails(tmp_path, capsys):
    lattice(tmp_path, UNIT, UNIT, UNIT / 8)
    path = next(tmp_path.glob("*/twotone.raw"))
    path.write_bytes(path.read_bytes()[:-800])
    assert im2_trim.main([str(tmp_path), "--lo", str(LO), "--rf", str(RF1), "--rf2", str(RF2)]) != 0


def test_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        im2_trim.collect(tmp_path, "twotone.raw", LO, RF1, RF2, 0.3e-6)


def test_summary_says_phase_weight_and_codes():
    same = im2_trim.Sample(40.0, UNIT, UNIT / 8, 0.0, 0.125, (2, -1), 60.0, math.nan)
    apart = im2_trim.Sample(45.0, UNIT, 1j * UNIT, 90.0, 1.0, (-4, 3), 47.0, math.nan)
    text = im2_trim.summary({1: same, 2: apart})
    assert "within 30 deg of each other in 1 of 2 samples; not in sample 2 (90 deg)" in text
    assert "0.125 to 1.000 of pair A's step (median 0.562)" in text
    assert "sample 1 +2, -1; sample 2 -4, +3" in text
    assert "at the edge of the code range in 1 of 2 samples" in text
    assert "superposition: nan" in text
