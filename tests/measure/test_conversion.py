import subprocess

import numpy as np
import pytest

import make_twotone
from measure import bench, conversion, rawfile
from measure.spectrum import MeasureError, two_tone

LO, RF1, RF2 = make_twotone.LO, make_twotone.RF1, make_twotone.RF2


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return make_twotone.main(tmp_path_factory.mktemp("cases"))


def run(argv, capsys):
    code = conversion.main(argv)
    return code, bench.parse_figures(capsys.readouterr().out)


def assert_polynomial(values, gain_tolerance, intercept_tolerance):
    expected = make_twotone.expected()
    assert values["gain_db"] == pytest.approx(expected["gain_db"], abs=gain_tolerance)
    for name in ("iip2_dbm", "iip3_dbm"):
        assert values[name] == pytest.approx(expected[name], abs=intercept_tolerance)


def test_two_tone_known_intermodulation(cases, capsys):
    code, values = run([str(cases / "twotone.raw"), "--lo", str(LO), "--rf", str(RF1), "--rf2", str(RF2)], capsys)
    assert code == 0
    assert_polynomial(values, 0.02, 0.1)


def test_single_tone_gain_power_headroom(cases, capsys):
    code, values = run([str(cases / "onetone.raw"), "--lo", str(LO), "--rf", str(RF1)], capsys)
    assert code == 0
    assert values["gain_db"] == pytest.approx(make_twotone.expected()["gain_db"], abs=0.02)
    assert values["power_mw"] == pytest.approx(0.45, rel=1e-3)
    assert values["min_vds_gm_v"] == pytest.approx(0.15, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_least_vds_in_both_orders(first, second):
    vectors = make_twotone.waveforms((RF1,), 1.4e-6)
    vectors["vds_m1"] = np.full_like(vectors["time"], first)
    vectors["vds_m2"] = np.full_like(vectors["time"], second)
    plot = rawfile.Plot("", "Transient Analysis", False, list(vectors), np.column_stack(list(vectors.values())))
    assert conversion.single_tone(plot, LO, RF1, 0.3e-6)["min_vds_gm_v"] == pytest.approx(0.2)


@pytest.mark.parametrize("side", ["low", "high"])
def test_worse_im3_side_is_taken(side):
    vectors = make_twotone.waveforms((RF1, RF2), 5.4e-6)
    extra = {"low": 1.6e6, "high": 2.8e6}[side]
    vectors["vif"] = vectors["vif"] + 1e-4 * np.cos(2 * np.pi * extra * vectors["time"])
    plain = two_tone(vectors["time"], vectors["vrf"], make_twotone.waveforms((RF1, RF2), 5.4e-6)["vif"], LO, RF1, RF2, 0.3e-6)
    worse = two_tone(vectors["time"], vectors["vrf"], vectors["vif"], LO, RF1, RF2, 0.3e-6)
    assert worse.iip3_dbm < plain.iip3_dbm - 6


def test_swapped_tone_order_fails(cases, capsys):
    code, values = run([str(cases / "twotone.raw"), "--lo", str(LO), "--rf", str(RF2), "--rf2", str(RF1)], capsys)
    assert code != 0 and not values


def test_rf_below_lo_fails(cases, capsys):
    code, values = run([str(cases / "onetone.raw"), "--lo", str(RF1), "--rf", str(LO)], capsys)
    assert code != 0 and not values


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_in_tones_fails(cases, capsys, factor):
    code, values = run([str(cases / "twotone.raw"), "--lo", str(LO * factor), "--rf", str(RF1 * factor), "--rf2", str(RF2 * factor)], capsys)
    assert code != 0 and not values
    code, values = run([str(cases / "onetone.raw"), "--lo", str(LO), "--rf", str(LO + (RF1 - LO) * factor)], capsys)
    assert code != 0 and not values


def test_truncated_raw_fails(cases, tmp_path, capsys):
    whole = (cases / "onetone.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(whole[:-1000])
    code, values = run([str(tmp_path / "cut.raw"), "--lo", str(LO), "--rf", str(RF1)], capsys)
    assert code != 0 and not values
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "cut.raw")


def test_garbled_header_fails(cases, tmp_path):
    whole = (cases / "onetone.raw").read_bytes()
    (tmp_path / "bad.raw").write_bytes(whole.replace(b"No. Points:", b"No. Pts:", 1))
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "bad.raw")


def test_missing_vector_fails(tmp_path, capsys):
    vectors = make_twotone.waveforms((RF1,), 1.4e-6)
    del vectors["vds_m2"]
    make_twotone.write_raw(tmp_path / "short.raw", vectors)
    code, values = run([str(tmp_path / "short.raw"), "--lo", str(LO), "--rf", str(RF1)], capsys)
    assert code != 0 and not values


NGSPICE_TWO_TONE = """two-tone through a known polynomial
.param a=2m a1=4 a2=40 a3=-150
Brf rf 0 V = a*cos(2*pi*{rf1}*time) + a*cos(2*pi*{rf2}*time)
Bbase base 0 V = a*cos(2*pi*{if1}*time) + a*cos(2*pi*{if2}*time)
Bif if 0 V = a1*v(base) + a2*v(base)*v(base) + a3*v(base)*v(base)*v(base)
Rrf rf 0 1k
Rbase base 0 1k
Rif if 0 1k
.tran 40p 5.4u 0 40p
.control
run
let vif = v(if)
let vrf = v(rf)
write ngspice.raw time vif vrf
.endc
.end
"""


def test_raw_written_by_ngspice(tmp_path, capsys):
    deck = NGSPICE_TWO_TONE.format(rf1=RF1, rf2=RF2, if1=RF1 - LO, if2=RF2 - LO)
    (tmp_path / "twotone.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "twotone.sp"], cwd=tmp_path, check=True, capture_output=True)
    code, values = run([str(tmp_path / "ngspice.raw"), "--lo", str(LO), "--rf", str(RF1), "--rf2", str(RF2)], capsys)
    assert code == 0
    assert_polynomial(values, 0.05, 0.2)


def test_two_tone_reads_its_own_file_from_the_run_folder(cases, tmp_path, monkeypatch, capsys):
    (tmp_path / "twotone.raw").write_bytes((cases / "twotone.raw").read_bytes())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, values = run(["--lo", str(LO), "--rf", str(RF1), "--rf2", str(RF2)], capsys)
    assert code == 0
    assert values["iip3_dbm"] == pytest.approx(make_twotone.expected()["iip3_dbm"], abs=0.1)
    code, values = run(["--lo", str(LO), "--rf", str(RF1)], capsys)
    assert code != 0 and not values
