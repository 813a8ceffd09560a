import cmath
import math

import numpy as np
import pytest

import make_twotone
from studies import model_im2
from studies.model_im2 import CheckError, Phasors

LO, RF1, RF2 = make_twotone.LO, make_twotone.RF1, make_twotone.RF2


def at(magnitude, degrees):
    return magnitude * cmath.exp(1j * math.radians(degrees))


def write_grid(path, base, step_a, step_b, rows=None):
    """grid.csv of a model whose IM2 (volts) is linear in both codes."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [",".join(model_im2.GRID_COLUMNS)]
    for a in model_im2.CODES:
        for b in model_im2.CODES:
            value = (base + a * step_a + b * step_b) * 1e6
            lines.append(f"{a},{b},{value.real:.9g},{value.imag:.9g},{45.0 - a * 0.1:.6g},{-3.5 + 0.01 * b:.6g}")
    path.write_text("\n".join(rows if rows is not None else lines) + "\n")
    return lines


def trim_folder(root, samples, base=at(80e-6, 175)):
    for sample in range(1, samples + 1):
        place = root / "spec" / "trim" / f"tt_range_1.0_search_2.0_sample_{sample}"
        write_grid(place / "grid.csv", base * sample, at(1e-6, -5), at(0.3e-6, 3))
        (place / "command.log").write_text(f"trim: model\niip2_untrimmed_dbm = 45\n")
        (place / "header.spice").write_text(f"* tt\n.option seed={sample}\n.param vdd=1.8\n.param range=1.0\n")
        (place / "cells.spice").write_text("* cells\n")
    (root / "spice").mkdir(exist_ok=True)
    (root / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    return root


# RATIO AND ANGLE

def test_ratio_in_db_and_angle():
    phasors = Phasors(at(100e-6, 170), at(1e-6, -10), at(0.25e-6, 170))
    assert model_im2.polar(phasors.ratio("a")) == pytest.approx((40.0, 180.0))
    assert model_im2.polar(phasors.ratio("b")) == pytest.approx((52.04, 0.0), abs=0.01)


def test_steps_from_states():
    phasors = Phasors.from_states({(0, 0): 3 + 1j, (1, 0): 4 + 1j, (0, 1): 3 - 1j})
    assert phasors.step_a == 1 and phasors.step_b == -2j
    with pytest.raises(CheckError):
        Phasors.from_states({(0, 0): 1, (1, 0): 2})
    with pytest.raises(CheckError):
        Phasors(1, 0, 1).ratio("a")
    wide = Phasors.from_states({(0, 0): 3 + 1j, (-4, 0): -1 + 1j, (0, -4): 3 + 9j}, (-4, 0))
    assert wide.step_a == 1 and wide.step_b == -2j
    chord = {(0, 0): 100, (-4, 0): 96, (3, 0): 103, (0, -4): 98, (0, 3): 101.5}
    assert model_im2.states((-4, 3)) == ((0, 0), (-4, 0), (0, -4), (3, 0), (0, 3))
    assert Phasors.from_states(chord, (-4, 3)).step_b == pytest.approx(0.5)
    for span in ((0, 0), (1, -1), (0, 4)):
        with pytest.raises(CheckError):
            model_im2.states(span)


@pytest.mark.parametrize("given, wrapped", [(190, -170), (-190, 170), (180, 180), (-180, 180), (540, 180),
                                            (360, 0), (-725, -5)])
def test_angles_wrap(given, wrapped):
    assert model_im2.wrap(given) == pytest.approx(wrapped)


# BANDS

@pytest.mark.parametrize("error_db, error_deg, within", [(1.1, 7.9, True), (-1.1, -7.9, True), (1.3, 0.0, False),
                                                         (-1.3, 0.0, False), (0.0, 8.1, False), (0.0, -8.1, False)])
def test_bands(error_db, error_deg, within):
    transistor = Phasors(at(100e-6, 175), at(1e-6, -5), at(0.5e-6, 0))
    scale = at(10 ** (error_db / 20), error_deg)
    model = Phasors(transistor.untrimmed * scale, transistor.step_a, transistor.step_b * 3)
    result = model_im2.agreement(model, transistor, "a")
    assert (result.error_db, result.error_deg) == pytest.approx((error_db, error_deg))
    assert result.within is within


def test_band_across_half_turn():
    transistor = Phasors(at(50e-6, 178), at(1e-6, 0), at(1e-6, 0))
    model = Phasors(at(50e-6, -178), at(1e-6, 0), at(1e-6, 0))
    result = model_im2.agreement(model, transistor, "b")
    assert result.transistor_deg == pytest.approx(178) and result.model_deg == pytest.approx(-178)
    assert result.error_deg == pytest.approx(4.0) and result.within


# CHOICE OF SAMPLES

def test_three_largest_in_both_orders():
    values = {1: at(20e-6, 0), 2: at(150e-6, 90), 3: -160e-6, 4: at(90e-6, -170), 5: 1j * 60e-6, 6: 90e-6}
    forward = model_im2.largest(values)
    backward = model_im2.largest(dict(reversed(list(values.items()))))
    assert forward == backward == [3, 2, 4]
    with pytest.raises(CheckError):
        model_im2.largest({1: 1.0, 2: 2.0})


def test_model_line_and_code_zero():
    values = {code: at(80e-6, 175) + code * at(1e-6, -5) for code in model_im2.CODES}
    values[0] += 4 * at(1e-6, 60)
    slope, distance = model_im2.line_step(values)
    assert abs(slope - at(1e-6, -5)) < 1e-12
    assert distance == pytest.approx(4.0)


# MODEL GRIDS

def test_grid_reads_back(tmp_path):
    write_grid(tmp_path / "grid.csv", at(80e-6, 175), at(1e-6, -5), at(0.3e-6, 3))
    grid = model_im2.read_grid(tmp_path / "grid.csv")
    assert abs(grid.im2[1, 0] - grid.im2[0, 0] - at(1e-6, -5)) < 1e-12
    assert grid.iip2_dbm[0, 0] == 45.0 and grid.offset_mv[0, 1] == pytest.approx(-3.49)


@pytest.mark.parametrize("garble", ["missing", "header", "short", "twice", "text", "nan", "outside"])
def test_bad_grid_fails(tmp_path, garble):
    path = tmp_path / "grid.csv"
    lines = write_grid(path, at(80e-6, 175), at(1e-6, -5), at(0.3e-6, 3))
    rows = {"header": ["code_a,code_b,im2_re_uv,im2_im_uv,iip2_dbm"] + lines[1:],
            "short": lines[:-1],
            "twice": lines[:-1] + [lines[1]],
            "text": lines[:5] + ["0,0,78.1,-6.1,42.5,junk"] + lines[6:],
            "nan": lines[:5] + ["0,0,nan,-6.1,42.5,-3.9"] + lines[6:],
            "outside": lines[:-1] + ["4,3,1,1,40,0"]}
    if garble == "missing":
        path.unlink()
    else:
        path.write_text("\n".join(rows[garble]) + "\n")
    with pytest.raises(CheckError):
        model_im2.read_grid(path)


def test_missing_grid_fails_the_check(tmp_path, capsys):
    trim_folder(tmp_path / "trim", 4)
    (tmp_path / "trim" / "spec" / "trim" / "tt_range_1.0_search_2.0_sample_2" / "grid.csv").unlink()
    code = model_im2.main([str(tmp_path / "trim"), "--out", str(tmp_path / "runs"), "--samples", "4"])
    assert code != 0 and "summary" not in capsys.readouterr().out


def test_sample_count_is_checked(tmp_path):
    trim_folder(tmp_path, 4)
    with pytest.raises(CheckError):
        model_im2.choose(tmp_path, 20, 3, tmp_path / "runs")


# TRANSISTOR DECK

def test_deck_takes_the_sample_header(tmp_path):
    trim_folder(tmp_path, 1)
    place = tmp_path / "spec" / "trim" / "tt_range_1.0_search_2.0_sample_1"
    (place / "header.spice").write_text(".param vdd=1.62\n.param range=0.0\n")
    deck = model_im2.twotone_deck(place / "header.spice", place / "cells.spice", -4, 3, 10e-12)
    assert ".param vdd=1.62 range=0 code_a=-4 code_b=3" in deck
    assert f".include {model_im2.ROOT}/circuits/tansy_mixer.spice" in deck
    assert deck.index("header.spice") < deck.index("cells.spice") < deck.index("tansy_mixer.spice")
    assert ".tran 20p 5.35u 0 1e-11" in deck and "set num_threads=1" in deck
    (place / "header.spice").write_text(".param vdd=1.62\n")
    with pytest.raises(CheckError):
        model_im2.twotone_deck(place / "header.spice", place / "cells.spice", 0, 0)


def test_time_steps():
    assert model_im2.seconds("20p") == pytest.approx(20e-12)
    assert model_im2.seconds("5.35u") == pytest.approx(5.35e-6)
    assert model_im2.deck_step() == pytest.approx(20e-12)
    with pytest.raises(CheckError):
        model_im2.seconds("20 ps")


# WHOLE CHECK ON SYNTHETIC RUNS

def write_run(folder, im2):
    vectors = make_twotone.waveforms((RF1, RF2), 5.4e-6)
    moment = vectors["time"]
    baseband = sum(make_twotone.AMPLITUDE * np.cos(2 * np.pi * (f - LO) * moment) for f in (RF1, RF2))
    vectors["vif"] = 4.0 * baseband + abs(im2) * np.cos(2 * np.pi * (RF2 - RF1) * moment + cmath.phase(im2))
    folder.mkdir(parents=True, exist_ok=True)
    make_twotone.write_raw(folder / "twotone.raw", vectors)


def test_whole_check_on_finished_runs(tmp_path, capsys):
    trim = trim_folder(tmp_path / "trim", 4)
    chosen = model_im2.choose(trim, 4, 3, tmp_path / "runs")
    assert [one.sample for one in chosen] == [4, 3, 2]
    for job in model_im2.jobs_of(trim, chosen, None, 10e-12):
        one = next(one for one in chosen if job.folder.parent == one.runs)
        code_a, code_b = map(int, job.folder.name.split("_")[1:3])
        # the transistors see 1 dB less of pair B's step and 20 deg more of pair A's
        steps = {(0, 0): 0, (1, 0): at(1e-6, 15), (0, 1): at(0.3e-6, 3) * 10 ** (-1 / 20)}
        moved = at(0.1e-6, 90) if "max_step" in job.folder.name and (code_a, code_b) == (1, 0) else 0
        write_run(job.folder, one.grid.im2[0, 0] + steps[code_a, code_b] + moved)
        (job.folder / "inputs.sha256").write_text(job.stamp() + "\n")
    assert model_im2.main([str(trim), "--out", str(tmp_path / "runs"), "--samples", "4", "--repeat-step", "10e-12"]) == 0
    text = capsys.readouterr().out
    assert text.count("reused, its inputs unchanged") == 12
    assert "samples with both ratios within: 0 of 3" in text
    assert "ratios within: 3 of 6 (pair A 0, pair B 3)" in text
    assert text.count("+20.0 deg  outside") == 3
    assert "numerics: sample 4 again with a largest time step of 10 ps" in text
    assert "resolved (spread at most 0.148 of the step, which alone moves a ratio by 1.2 dB): 3 of 6, of which 0 within" in text


def test_spread_decides_which_ratios_are_resolved():
    transistor = Phasors(at(100e-6, 175), at(1e-6, -5), at(0.2e-6, 0))
    model = Phasors(at(100e-6, 175), at(1e-6, -5), at(0.5e-6, 0))
    pairs = {pair: model_im2.agreement(model, transistor, pair) for pair in "ab"}
    result = model_im2.Result("iip2_trim_tt_1", 7, pairs, {"a": transistor.step_a, "b": transistor.step_b})
    text = "\n".join(model_im2.summary([result], {"iip2_trim_tt_1": {"a": 0.1e-6, "b": 0.02e-6}}))
    assert "ratios within: 1 of 2 (pair A 1, pair B 0)" in text
    assert "0.100  within" in text and "0.500  outside" in text
    assert "resolved (spread at most 0.148 of the step" in text and ": 1 of 2, of which 1 within" in text
    unknown = "\n".join(model_im2.summary([result], {}))
    assert "not known" in unknown and ": 0 of 2, of which 0 within" in unknown


def test_run_folder_held_by_a_dead_process_is_taken(tmp_path):
    (tmp_path / "running.pid").write_text("999999999\n")
    lock = model_im2.claim(tmp_path)
    assert lock.read_text().strip() == str(model_im2.os.getpid())


def test_missing_transistor_run_fails(tmp_path, capsys, monkeypatch):
    trim = trim_folder(tmp_path / "trim", 3)
    monkeypatch.setattr(model_im2, "run_job", lambda job: (_ for _ in ()).throw(model_im2.bench.SimulationError("no ngspice")))
    assert model_im2.main([str(trim), "--out", str(tmp_path / "runs"), "--samples", "3"]) != 0
    assert "summary" not in capsys.readouterr().out


# UNTRIMMED IM2 ALONE

def untrimmed_folder(root, samples, base=at(80e-6, 175), figures=None):
    for sample in range(1, samples + 1):
        place = root / "spec" / "trim" / f"tt_range_1.0_search_0.0_sample_{sample}"
        place.mkdir(parents=True)
        im2 = base * sample * 1e6
        lines = figures if figures is not None else [f"im2_re_uv = {im2.real:.9g}", f"im2_im_uv = {im2.imag:.9g}",
                                                    f"iip2_dbm = {40 - sample}", "if_offset_mv = 1.5"]
        (place / "command.log").write_text("model: real-number model\n" + "\n".join(lines) + "\n")
        (place / "header.spice").write_text(f"* tt\n.option seed={sample}\n.param vdd=1.8\n.param range=1.0\n")
        (place / "cells.spice").write_text("* cells\n")
    (root / "spice").mkdir(exist_ok=True)
    (root / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    return root


def test_untrimmed_check_on_finished_runs(tmp_path, capsys):
    trim = untrimmed_folder(tmp_path / "trim", 4)
    chosen, rms = model_im2.choose_untrimmed(trim, 4, 3, tmp_path / "runs")
    assert rms == pytest.approx(80e-6 * math.sqrt((1 + 4 + 9 + 16) / 4))
    assert [one.sample for one in chosen] == [4, 3, 2]
    jobs = model_im2.untrimmed_jobs(trim, chosen)
    assert [job.folder.name for job in jobs] == ["code_0_0"] * 3
    # the transistors see sample 4 at 2 dB more and sample 3 at 10 deg more than the model
    seen = {4: 10 ** (2 / 20), 3: at(1.0, 10), 2: 1.0}
    for job, one in zip(jobs, chosen):
        write_run(job.folder, one.im2 * seen[one.sample])
        (job.folder / "inputs.sha256").write_text(job.stamp() + "\n")
    assert model_im2.main([str(trim), "--untrimmed", "--out", str(tmp_path / "runs"), "--samples", "4"]) == 0
    text = capsys.readouterr().out
    assert text.count("reused, its inputs unchanged") == 3
    assert "within 1.2 dB and 8 deg of the transistors' in 1 of 3 samples" in text
    assert text.count("outside") == 2
    assert "over all 4 samples is 219.1 uV rms" in text


def test_untrimmed_needs_the_model_phasor(tmp_path, capsys):
    trim = untrimmed_folder(tmp_path / "trim", 3, figures=["iip2_dbm = 40", "if_offset_mv = 1.5"])
    assert model_im2.main([str(trim), "--untrimmed", "--out", str(tmp_path / "runs"), "--samples", "3"]) != 0
    assert "im2_re_uv" in capsys.readouterr().err
