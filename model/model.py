"""Model bench: tables and gate waveforms of the bench's own corner and sample, a two-tone of the
real-number model, the quasi-static reading of the same tables, and a transistor run of the conv
deck for the gain difference."""

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from measure import bench, rawfile
from measure.conversion import single_tone
from measure.im2 import plot_run
from measure.spectrum import MeasureError, _common_period, mean, require_tone, two_tone, window
from . import extract, model_run, modelfile, quasistatic
from .model_tables import TableError, read_all, read_gates

LO = 431.92e6
RF1 = 433.92e6
RF2 = 434.32e6
STOP = 5.35e-6
SETTLE = 0.3e-6
TONE_DBM = -30.0
CONV_DBM = -40.0
CONV = Path(__file__).resolve().parent.parent / "benches" / "conv.sp"


def tone_amplitude(dbm=TONE_DBM, resistance=200.0):
    """Peak open-circuit voltage of a source of resistance that makes dbm available."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (dbm / 10))


def codes():
    return int(float(os.environ.get("SIGNOFF_CODE_A", 0))), int(float(os.environ.get("SIGNOFF_CODE_B", 0)))


# MODEL RUNS

def checked_run(folder, tables, gates_a, gates_b, name, vrf1, vrf2, stop):
    """One model run at RF1 and RF2, which must keep every table input inside its grid; returns its
    output path and its plot."""
    output = model_run.run(folder, tables, gates_a, gates_b, name, vrf1, vrf2, RF1, RF2, stop)
    outside = {key: value for key, value in model_run.clamped(Path(folder) / f"{name}.log").items() if value}
    if outside:
        raise MeasureError(f"the model left its tables in {', '.join(f'{key} ({value})' for key, value in outside.items())} "
                           f"at {name}")
    return output, modelfile.read(output)


def model_two_tone(folder, tables, gates_a, gates_b, name="twotone"):
    """Gain, IIP3 and IIP2 of one model two-tone, its IF mean levels and its least drain levels."""
    amplitude = tone_amplitude()
    _, plot = checked_run(folder, tables, gates_a, gates_b, name, amplitude, amplitude, STOP)
    result = two_tone(plot["time"], plot["vrf"], plot["vif"], LO, RF1, RF2, SETTLE)
    inside = plot["time"] >= SETTLE
    return result, if_levels(plot), (float(np.min(plot["vd1"][inside])), float(np.min(plot["vd2"][inside]))), plot


def if_levels(plot):
    """Mean IFP and IFN levels over the whole periods of the two-tone's IF beat after SETTLE. A plain mean
    to the end of the run takes a part of an IF period, which the tones bias by a millivolt or more."""
    time = plot["time"]
    start, stop = window(time, SETTLE, _common_period(RF1 - LO, RF2 - LO))
    return float(mean(time, plot["vifp"], start, stop)), float(mean(time, plot["vifn"], start, stop))


def model_gain(folder, tables, gates_a, gates_b, name="conv"):
    """Conversion gain of the model under the conv bench's drive, one tone at -40 dBm, 2 MHz above the LO."""
    _, plot = checked_run(folder, tables, gates_a, gates_b, name, tone_amplitude(CONV_DBM), 0.0, 1.3e-6)
    start, stop = window(plot["time"], SETTLE, 1 / (RF1 - LO))
    output_tone = require_tone(plot["time"], plot["vif"], RF1 - LO, start, stop, "the IF")
    input_tone = require_tone(plot["time"], plot["vrf"], RF1, start, stop, "the RF")
    return 20 * math.log10(output_tone / input_tone)


# TRANSISTOR RUN OF THE CONV DECK

def conv_deck(settings, code_a, code_b):
    """benches/conv.sp with the bench's parameters and the project's absolute paths."""
    text = CONV.read_text().replace("$ROOT", str(settings["root"]))
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".param vdd="):
            line = f".param vdd={settings['vdd']} range={settings['range_volts'] / settings['vdd']:g} code_a={code_a} code_b={code_b}"
        elif line.startswith(".include ../circuits/"):
            line = f".include {settings['root']}/circuits/{line.split('/')[-1]}"
        elif line.strip() == ".control":
            body.append(line)
            line = "set num_threads=1"
        body.append(line)
    if not any(line.startswith("write conv.raw") and " d1 d2" in line for line in body):
        raise MeasureError(f"{CONV} writes no conv.raw with D1 and D2")
    return "\n".join([lines[0], f".include {settings['header']}", f".include {settings['netlist']}", *body]) + "\n"


def transistor_gain(folder, settings, code_a, code_b):
    bench.run_deck(folder, "conv", conv_deck(settings, code_a, code_b), timeout=1800, strict=True)
    plot = rawfile.last(Path(folder) / "conv.raw", "transient")
    # conv drives one tone at RF1, 2 MHz above the LO
    figures = single_tone(plot, LO, RF1, SETTLE)
    inside = plot["time"] >= SETTLE
    return figures, (float(np.min(plot["d1"][inside])), float(np.min(plot["d2"][inside])))


# BENCH

def run_bench(folder, settings, compare):
    code_a, code_b = codes()
    timing = extract.Timing()
    states = [(0, 0)] if (code_a, code_b) == (0, 0) else [(0, 0), (code_a, code_b)]
    start = time.perf_counter()
    tables, levels, drains, residual = extract.extract(folder, settings, states, timing)
    gates_a, gates_b = extract.gate_files(folder, code_a, code_b, joint=True)
    figures = {}
    timing.add("extract_s", start)

    start = time.perf_counter()
    result, if_levels, model_drains, plot = model_two_tone(folder, folder / "tables", gates_a, gates_b)
    timing.add("model_s", start)
    figures.update(gain_db=model_gain(folder, folder / "tables", gates_a, gates_b), twotone_gain_db=result.gain_db,
                   iip3_dbm=result.iip3_dbm, iip2_dbm=result.iip2_dbm)
    im2 = plot_run(plot, LO, RF1, RF2, SETTLE).im2
    figures.update(im2_re_uv=im2.real * 1e6, im2_im_uv=im2.imag * 1e6,
                   if_offset_mv=(if_levels[0] - if_levels[1]) * 1e3)

    static = quasistatic.coefficients(read_all(folder / "tables"), read_gates(gates_a), read_gates(gates_b), if_levels)
    figures.update(qs_gain_db=static.gain_db, qs_iip3_dbm=static.iip3_dbm, qs_iip2_dbm=static.iip2_dbm,
                   qs_unsolved=int(static.unsolved))

    figures.update(model_d1_min_v=model_drains[0], model_d2_min_v=model_drains[1],
                   lo_only_d1_min_v=drains[code_a, code_b][0], lo_only_d2_min_v=drains[code_a, code_b][1],
                   if_mean_p_v=if_levels[0], if_mean_n_v=if_levels[1], **residual)
    if compare:
        start = time.perf_counter()
        conv, transistor_drains = transistor_gain(folder, settings, code_a, code_b)
        timing.add("transistor_s", start)
        figures.update(transistor_gain_db=conv["gain_db"], gain_error_db=abs(figures["gain_db"] - conv["gain_db"]),
                       transistor_d1_min_v=transistor_drains[0], transistor_d2_min_v=transistor_drains[1])
    figures.update(timing.seconds)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        settings = bench.settings()
        compare = int(float(os.environ.get("SIGNOFF_COMPARE", 1))) != 0
    except (KeyError, ValueError) as error:
        return bench.fail("model", f"the sign-off environment is incomplete: {error}")
    try:
        figures = run_bench(folder, settings, compare)
    except (extract.ExtractError, TableError, MeasureError, bench.SimulationError, rawfile.RawError, KeyError, OSError) as error:
        return bench.fail("model", error)
    print("model: real-number model on tables of this corner and sample; qs_ figures are the quasi-static reading "
          "of the same tables with D1 and D2 solved at DC in every LO state")
    if not compare:
        print("model: no transistor run, so no gain_error_db")
    return bench.print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
