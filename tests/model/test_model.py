import math
import subprocess
import sys

import numpy as np
import pytest

import model_polynomial as poly
from measure import bench, conversion, rawfile
from model import model_run, model_tables, modelfile
from measure.spectrum import MeasureError, two_tone

ROOT = model_run.ROOT
STOP = 5.35e-6
SHORT = 20e-9
SETTLE = 0.3e-6


@pytest.fixture(scope="module")
def built():
    result = subprocess.run(["make", "-f", "model/model.mk", "model-bin"], cwd=ROOT, capture_output=True, text=True,
                            timeout=900)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    return poly.write(tmp_path_factory.mktemp("tables"))


def run(folder, tables, name, simulator="verilator", f1=poly.RF1, f2=poly.RF2, vrf1=poly.AMPLITUDE,
        vrf2=poly.AMPLITUDE, stop=STOP, table_folder=None):
    return model_run.run(folder, table_folder or tables, tables / "gates_a.tab", tables / "gates_b.tab", name,
                         vrf1, vrf2, f1, f2, stop, simulator=simulator)


def measured(path, rf1=poly.RF1, rf2=poly.RF2):
    plot = modelfile.read(path)
    return two_tone(plot["time"], plot["vrf"], plot["vif"], poly.LO, rf1, rf2, SETTLE)


@pytest.fixture(scope="module")
def two_tone_run(built, tables, tmp_path_factory):
    return run(tmp_path_factory.mktemp("twotone"), tables, "twotone")


@pytest.fixture(scope="module")
def short_run(built, tables, tmp_path_factory):
    return run(tmp_path_factory.mktemp("short"), tables, "short", stop=SHORT)


# KNOWN POLYNOMIAL

def test_tables_hold_the_polynomial(tables):
    read = model_tables.read_all(tables)
    first, second = poly.gm_coefficients()
    assert read.gm.i1.shape[2] == 4
    assert np.allclose(read.gm.i1, first, rtol=1e-9, atol=0) and np.allclose(read.gm.i2, second, rtol=1e-9, atol=0)
    for name in model_tables.SWITCHES:
        table = read.switches[name]
        vg, vs, _ = np.meshgrid(table.vg, table.vs, table.vd, indexing="ij")
        assert np.allclose(table.current, poly.G_S * vg / poly.VDD * (poly.V_REF - vs), rtol=1e-9, atol=1e-15)
    assert np.allclose(read.load.ip, (poly.VDD - read.load.v) / poly.R_L, rtol=1e-9, atol=0)
    assert np.allclose(read.load.in_, read.load.ip, rtol=1e-9, atol=0)
    assert read.nodes["v_d1"] == pytest.approx(poly.V_REF - poly.I0 / poly.G_S)
    gates_a = model_tables.read_gates(tables / "gates_a.tab")
    gates_b = model_tables.read_gates(tables / "gates_b.tab")
    assert gates_a.period == pytest.approx(1 / poly.LO) and gates_b.period == pytest.approx(1 / poly.LO)
    for gates in (gates_a, gates_b):
        assert np.allclose(gates.vp + gates.vn, poly.VDD)
    # LOBP in phase with LOAP, duty errors opposite
    assert np.corrcoef(gates_a.vp, gates_b.vp)[0, 1] > 0.9
    duty_a = np.mean(gates_a.vp - gates_a.vn) / poly.VDD
    duty_b = np.mean(gates_b.vp - gates_b.vn) / poly.VDD
    assert duty_a == pytest.approx(2 * poly.DUTY, rel=0.01) and duty_b == pytest.approx(-duty_a)


def test_two_tone_matches_closed_form(two_tone_run):
    result = measured(two_tone_run)
    expected = poly.expected()
    assert result.gain_db == pytest.approx(expected["gain_db"], abs=0.1)
    assert result.iip3_dbm == pytest.approx(expected["iip3_dbm"], abs=0.1)
    assert result.iip2_dbm == pytest.approx(expected["iip2_dbm"], abs=0.1)
    assert model_run.clamped(two_tone_run.with_suffix(".log")) == {name: 0 for name in model_run.TABLES}


# TONES OUT OF ORDER OR UNEQUAL

def test_swapped_tones_fail(built, tables, tmp_path):
    out = run(tmp_path, tables, "swapped", f1=poly.RF2, f2=poly.RF1)
    with pytest.raises(MeasureError, match="ordered"):
        measured(out, rf1=poly.RF2, rf2=poly.RF1)


def test_factor_of_two_in_one_tone_fails(built, tables, tmp_path):
    out = run(tmp_path, tables, "unequal", vrf1=2 * poly.AMPLITUDE)
    # the weaker IF tone falls below its share of the IF before the RF tones are compared
    with pytest.raises(MeasureError, match="no tone|not equal"):
        measured(out)


# OUT-OF-GRID COUNTS AND THE SECOND SIMULATOR

def test_clamped_load_is_counted(built, tables, tmp_path):
    narrow = tmp_path / "narrow"
    narrow.mkdir()
    for path in tables.glob("*.tab"):
        (narrow / path.name).write_text(path.read_text())
    grid = np.linspace(0.2, 1.0, 9)
    model_tables.write_load(narrow / "load.tab", grid, poly.load_current(grid), poly.load_current(grid))
    run(tmp_path, tables, "narrow", stop=SHORT, table_folder=narrow)
    steps = math.ceil(SHORT * poly.LO * 256 - 1e-6)
    expected = {name: 0 for name in model_run.TABLES} | {"load": 2 * steps}
    assert model_run.clamped(tmp_path / "narrow.log") == expected


def test_icarus_agrees_with_verilator(short_run, tables, tmp_path):
    out = run(tmp_path, tables, "short", simulator="icarus", stop=SHORT)
    icarus, verilator = modelfile.read(out), modelfile.read(short_run)
    assert icarus.data.shape == verilator.data.shape
    assert np.allclose(icarus.data, verilator.data, rtol=0, atol=1e-9)


# CUBIC LOOKUP

SWEEP_BENCH = """`timescale 1ns / 1ns
module sweep;
  real vp, vn, ip, in_;
  logic outside;
  tansy_load_model load (.vifp(vp), .vifn(vn), .ilp(ip), .iln(in_), .outside(outside));
  initial begin
    #1;
    for (int k = 0; k <= 320; k++) begin
      vp = 0.3 + k * 0.005;
      vn = vp;
      #1 $display("%.6f %.15e %.15e %0d", vp, ip, in_, outside);
    end
    $finish;
  end
endmodule
"""


def test_cubic_lookup(tmp_path):
    # a parabola through ip and a line through in on a grid of 8 points from 0.4 to 1.8 V
    grid = np.linspace(0.4, 1.8, 8)
    model_tables.write_load(tmp_path / "load.tab", grid, 1e-4 * (grid - 1.0) ** 2, 2e-4 * grid - 1e-4)
    (tmp_path / "sweep.sv").write_text(SWEEP_BENCH)
    sources = [str(ROOT / "model" / name) for name in ("tansy_model_pkg.sv", "tansy_load_model.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "sweep", "-o", "sweep.vvp", *sources, "sweep.sv"], cwd=tmp_path,
                   check=True, timeout=60)
    result = subprocess.run(["vvp", "-n", "sweep.vvp", f"+tables={tmp_path}"], cwd=tmp_path, capture_output=True,
                            text=True, check=True, timeout=60)
    v, ip, in_, outside = np.array([line.split() for line in result.stdout.splitlines()
                                    if line.count(" ") == 3], dtype=float).T
    assert len(v) == 321
    inside = (v > 0.4 - 1e-9) & (v < 1.8 + 1e-9)
    interior = (v > 0.6 - 1e-9) & (v < 1.6 + 1e-9)
    # Catmull-Rom holds a parabola exactly away from the edge cells, and a line everywhere
    assert np.max(np.abs(ip[interior] - 1e-4 * (v[interior] - 1.0) ** 2)) < 1e-15
    assert np.max(np.abs(in_[inside] - (2e-4 * v[inside] - 1e-4))) < 1e-15
    assert np.all(outside[~inside] == 1) and np.all(outside[inside] == 0)
    assert np.allclose(ip[v < 0.4], 1e-4 * 0.36) and np.allclose(ip[v > 1.8], 1e-4 * 0.64)


# TABLE FAULTS

def cut_end(path):
    lines = path.read_text().splitlines()
    assert lines[-1] == "end"
    path.write_text("\n".join(lines[:-1]) + "\n")


def garble(path):
    lines = path.read_text().splitlines()
    words = lines[4].split()
    lines[4] = " ".join(["1.0e-4x"] + words[1:])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("simulator", ["verilator", "icarus"])
@pytest.mark.parametrize("fault, name", [(cut_end, "switch_bn.tab"), (garble, "gm.tab"), (cut_end, "gates_b.tab")])
def test_faulty_table_stops_the_model(built, tables, tmp_path, simulator, fault, name):
    faulty = tmp_path / "tables"
    faulty.mkdir()
    for path in tables.glob("*.tab"):
        (faulty / path.name).write_text(path.read_text())
    fault(faulty / name)
    with pytest.raises(bench.SimulationError, match="exit status"):
        model_run.run(tmp_path, faulty, faulty / "gates_a.tab", faulty / "gates_b.tab", "faulty", poly.AMPLITUDE,
                      poly.AMPLITUDE, poly.RF1, poly.RF2, SHORT, simulator=simulator)
    assert name in (tmp_path / "faulty.log").read_text()
    assert not (tmp_path / "faulty.out").exists()


@pytest.mark.parametrize("simulator", ["verilator", "icarus"])
def test_missing_plusarg_stops_the_model(built, tables, tmp_path, simulator):
    arguments = model_run.command(simulator) + [f"+tables={tables}", f"+gates_a={tables / 'gates_a.tab'}",
                                                f"+out={tmp_path / 'x.out'}", "+vrf1=0.04", "+vrf2=0.04",
                                                "+f1=433.92e6", "+f2=434.32e6", "+stop=2e-8"]
    result = subprocess.run(arguments, cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "gates_b" in result.stdout + result.stderr


# OUTPUT READER

def rewrite(source, target, change):
    lines = source.read_text().splitlines()
    change(lines)
    target.write_text("\n".join(lines) + "\n")


def wrong_count(lines):
    lines[-1] = f"end {int(lines[-1].split()[1]) + 1}"


def garbled_row(lines):
    lines[10] = lines[10].replace("e", "x", 1)


def short_row(lines):
    lines[10] = " ".join(lines[10].split()[:-1])


def not_finite(lines):
    lines[10] = " ".join(["nan"] + lines[10].split()[1:])


@pytest.mark.parametrize("change", [lambda lines: lines.pop(), wrong_count, garbled_row, short_row, not_finite],
                         ids=["truncated", "wrong_count", "garbled_row", "short_row", "not_finite"])
def test_faulty_output_fails(short_run, tmp_path, change):
    rewrite(short_run, tmp_path / "bad.out", change)
    with pytest.raises(rawfile.RawError):
        modelfile.read(tmp_path / "bad.out")


def test_output_reads_as_a_transient_plot(short_run):
    plot = modelfile.read(short_run)
    assert plot.name == "transient" and plot.names == list(modelfile.COLUMNS)
    assert np.allclose(plot["vif"], plot["vifp"] - plot["vifn"], atol=1e-9)
    assert plot["time"][0] == 0 and plot["vd1"][0] == pytest.approx(poly.V_REF - poly.I0 / poly.G_S)


def test_conversion_reads_model_output(two_tone_run):
    figures = conversion.figures(modelfile.read(two_tone_run), poly.LO, poly.RF1, poly.RF2, SETTLE)
    expected = poly.expected()
    for name in ("gain_db", "iip3_dbm", "iip2_dbm"):
        assert figures[name] == pytest.approx(expected[name], abs=0.1)
