import argparse

import numpy as np
import pytest

from measure import bench, rawfile

DIVIDER = """divider of a known ratio
V1 in 0 1
R1 in out 1k
R2 out 0 3k
.control
set num_threads=1
op
let ratio = v(out)
write divider.raw ratio
{extra}
.endc
.end
"""


# FIGURE LINES

def test_figures_print_in_the_given_form(capsys):
    figures = {"gain_db": 12.042799, "power_mw": np.float64(0.000123456789), "samples": 4, "worst_sample": np.int64(12345)}
    assert bench.print_figures(figures) == 0
    assert capsys.readouterr().out == "gain_db = 12.0428\npower_mw = 0.000123457\nsamples = 4\nworst_sample = 12345\n"
    bench.print_figures({"duty_err_a_ps": -2.71828, "range_over_3p5_sigma": 1234.5}, ".4g")
    assert capsys.readouterr().out == "duty_err_a_ps = -2.718\nrange_over_3p5_sigma = 1234\n"


def test_printed_figures_read_back(capsys):
    bench.print_figures({"a": 1.5e-3, "b": -20.0})
    text = "loop: unity crossing at 9.05 MHz\n" + capsys.readouterr().out
    assert bench.parse_figures(text) == {"a": 1.5e-3, "b": -20.0}


@pytest.mark.parametrize("text", ["gain_db = twelve\n", "gain_db = \n", "gain_db = 1.2 dB\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(ValueError):
        bench.parse_figures(text)


def test_failure_goes_to_stderr_only(capsys):
    assert bench.fail("lodrv", "a gate does not switch") == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err == "lodrv: a gate does not switch\n"


def test_no_figure_is_a_finished_measurement(capsys):
    assert bench.no_figure("loop", "the return ratio never falls through unity") == 0
    printed = capsys.readouterr().out
    assert printed == "loop: no figure, because the return ratio never falls through unity\n"
    assert bench.parse_figures(printed) == {}


# RUN FOLDER AND ENVIRONMENT

def test_raw_file_defaults_to_the_run_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.raw_path(None, "loop.raw") == "./loop.raw"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.raw_path(None, "loop.raw") == f"{tmp_path}/loop.raw"
    assert bench.raw_path("other.raw", "loop.raw") == "other.raw"
    parser = argparse.ArgumentParser()
    parser.add_argument("--ramp-end", type=float, required=True)
    args = bench.parse_with_raw(parser, ["--ramp-end", "1e-7"], "startup.raw")
    assert (args.raw, args.ramp_end) == (f"{tmp_path}/startup.raw", 1e-7)


@pytest.mark.parametrize("vdd, share, volts", [("1.8", "1", 1.8), ("1.62", "0", 0.0), ("1.98", None, 1.98)])
def test_settings_from_the_environment(monkeypatch, tmp_path, vdd, share, volts):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_HEADER", "corner.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "tansy_core.spice")
    if share is None:
        monkeypatch.delenv("SIGNOFF_RANGE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_RANGE", share)
    found = bench.settings()
    assert found == {"header": "corner.spice", "netlist": "tansy_core.spice", "root": tmp_path,
                     "vdd": float(vdd), "range_volts": pytest.approx(volts)}


@pytest.mark.parametrize("missing", ["SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_incomplete_environment_fails(monkeypatch, missing):
    for name in ("SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, "1.8")
    monkeypatch.delenv(missing)
    with pytest.raises(KeyError):
        bench.settings()


# DECKS

def test_ip_drive():
    lines = bench.ip_drive(431.92e6).split("\n")
    assert len(lines) == 8
    assert "Vlop lop_src 0 sin(0 0.3 431920000.0 0 0 0)" in lines
    assert "Vlon lon_src 0 sin(0 0.3 431920000.0 0 0 180)" in lines


def test_deck_runs_to_a_known_answer(tmp_path):
    bench.run_deck(tmp_path, "divider", DIVIDER.format(extra=""), timeout=60)
    assert rawfile.last(tmp_path / "divider.raw")["ratio"][0] == pytest.approx(0.75, rel=1e-9)
    assert "divider.raw" in (tmp_path / "divider.log").read_text()


def test_deck_that_ngspice_rejects_fails(tmp_path):
    deck = DIVIDER.format(extra="").replace("V1 in 0 1", ".include absent.spice\nV1 in 0 1")
    with pytest.raises(bench.SimulationError, match="divider.log"):
        bench.run_deck(tmp_path, "divider", deck, timeout=60)
    assert "absent.spice" in (tmp_path / "divider.log").read_text()


def test_error_in_control_block_fails_when_strict(tmp_path):
    # ngspice exits 0 here, so only the strict run sees the error
    deck = DIVIDER.format(extra="let broken = v(nowhere)")
    bench.run_deck(tmp_path, "divider", deck, timeout=60)
    with pytest.raises(bench.SimulationError):
        bench.run_deck(tmp_path, "divider", deck, timeout=60, strict=True)


def test_deck_past_its_time_fails(tmp_path):
    deck = DIVIDER.format(extra="").replace("op\n", "tran 1p 10m\n")
    with pytest.raises(bench.SimulationError, match="ran past"):
        bench.run_deck(tmp_path, "divider", deck, timeout=1)
