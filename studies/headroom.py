"""Experiment with an ideal source, not a bench: the four LO finals' pull-up stacks run from an ideal
rail VGH below VDD, so that the switch gates swing to VGH with the driver's own edges. The finals' PB
line is shifted with the rail by a behavioural source, which stands for a PB reference on VGH.

One transient steps VGH down from VDD with a settling gap before each step's window of one IF period.
The --at settings drop (fixed level, conv's window), tones=2 (twotone's drive, with a fixed drop) and
pullup_w (width of the finals' pull-up switch XMPW) change the run.
"""

import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import bench, rawfile
from measure.spectrum import MeasureError, mean, require_tone, two_tone

LO = 431.92e6
RF = 433.92e6
RF2 = 434.32e6
TWO_TONE_STOP = 5.35e-6
SETTLE = 0.3e-6
WINDOW = 1.0 / (RF - LO)
GAP = 0.1e-6
STEP_V = 0.05
LEVELS = 7
VRF = np.sqrt(8 * 200 * 1e-3 * 10 ** (-40 / 10))
VRF_TWO_TONE = np.sqrt(8 * 200 * 1e-3 * 10 ** (-30 / 10))


def windows(fixed=None):
    """(drop, step time, window start, window stop) of each level, VDD first. A fixed drop gives one
    level from the start, with a window of two IF periods as in the conv bench."""
    if fixed is not None:
        return [(fixed, 0.0, SETTLE, SETTLE + 2 * WINDOW)]
    rows, start = [], SETTLE
    for index in range(LEVELS):
        step = start - GAP if index else 0.0
        rows.append((index * STEP_V, step, start, start + WINDOW))
        start += WINDOW + GAP
    return rows


def pullup_final(text, width):
    """A copy of tansy_lodrv_final named study_lodrv_final, whose pull-up switch XMPW is two fingers
    of the given total width."""
    found = re.search(r"(?ms)^\.subckt tansy_lodrv_final .*?^\.ends", text)
    if not found:
        raise ValueError("no tansy_lodrv_final subcircuit in circuits/tansy_lodrv.spice")
    finger = width / 2
    body, count = re.subn(r"(?m)^XMPW OUT IN VU VDD sky130_fd_pr__pfet_01v8 .*$",
                          f"XMPW OUT IN VU VDD sky130_fd_pr__pfet_01v8 w={width:g} l=0.15 nf=2 ad={finger * 0.29:.4g} "
                          f"as={2 * finger * 0.29:.4g} pd={2 * (finger + 0.29):.4g} ps={4 * (finger + 0.29):.4g}",
                          found.group(0))
    if count != 1:
        raise ValueError("no single XMPW in tansy_lodrv_final")
    return body.replace(".subckt tansy_lodrv_final ", ".subckt study_lodrv_final ", 1)


def study_driver(root, pullup=None):
    """tansy_lodrv as drawn, with its gate-level block taken out: the finals' rail VGH becomes a port
    and their starve line PBH follows it from IBLO, and the pull-up switch takes another width when
    pullup is given."""
    text = (Path(root) / "circuits" / "tansy_lodrv.spice").read_text()
    found = re.search(r"(?ms)^\.subckt tansy_lodrv (.*?)^\.ends", text)
    if not found:
        raise ValueError("no tansy_lodrv subcircuit in circuits/tansy_lodrv.spice")
    lines = found.group(0).splitlines()
    lines[0] = lines[0].replace(".subckt tansy_lodrv ", ".subckt study_lodrv ") + " VGH"
    levels = [number for number, line in enumerate(lines) if re.match(r"(?i)^x\S+ .* tansy_lodrv_level\b", line)]
    if len(levels) != 1 or lines[levels[0]].split()[1:3] != ["VGH", "PBH"]:
        raise ValueError("tansy_lodrv holds no single gate-level block driving VGH and PBH")
    del lines[levels[0]]
    finals = 0
    for number, line in enumerate(lines):
        if re.match(r"(?i)^x\S+ .* tansy_lodrv_final\b", line):
            fields = line.split()
            if fields[3] != "PBH" or fields[13:16] != ["VGH", "VDD", "VSS"]:
                raise ValueError(f"unexpected final: {line}")
            if pullup is not None:
                fields[16] = "study_lodrv_final"
            lines[number] = " ".join(fields)
            finals += 1
    if finals != 4:
        raise ValueError(f"{finals} finals found in tansy_lodrv, not 4")
    shift = "Bpbh PBH 0 v=v(IBLO)-v(VDD)+v(VGH)"
    driver = "\n".join(lines[:-1] + [shift, lines[-1]])
    return driver if pullup is None else pullup_final(text, pullup) + "\n\n" + driver


def code_sources(vdd, code_a, code_b):
    out = []
    for pair, code in (("a", code_a), ("b", code_b)):
        value = code % 8
        for bit in range(3):
            level = (value >> bit) & 1
            out.append(f"Vt{pair}{bit} t{pair}{bit}_src 0 {level * vdd:g}\nRt{pair}{bit} t{pair}{bit}_src t{pair}{bit} 1k")
    return "\n".join(out)


def rail(vdd, fixed=None):
    points = []
    for drop, step, _, _ in windows(fixed):
        if step > 0:
            points += [(step, vdd - drop + STEP_V), (step + 5e-9, vdd - drop)]
        else:
            points.append((0.0, vdd - drop))
    return "pwl(" + " ".join(f"{time:.4e} {level:.4f}" for time, level in points) + ")"


def rf_sources(tones):
    if tones == 1:
        return f"""Vrfp rfp_src 0 sin(0 {VRF / 2:.6g} {RF} 0 0 0)
Vrfn rfn_src 0 sin(0 {VRF / 2:.6g} {RF} 0 0 180)"""
    half = VRF_TWO_TONE / 2
    return f"""Vrfp1 rfp_src rfp_mid sin(0 {half:.6g} {RF} 0 0 0)
Vrfp2 rfp_mid 0 sin(0 {half:.6g} {RF2} 0 0 0)
Vrfn1 rfn_src rfn_mid sin(0 {half:.6g} {RF} 0 0 180)
Vrfn2 rfn_mid 0 sin(0 {half:.6g} {RF2} 0 0 180)"""


def deck(header, netlist, root, vdd, range_volts, code_a, code_b, fixed=None, pullup=None, tones=1):
    stop = windows(fixed)[-1][3] if tones == 1 else TWO_TONE_STOP
    return f"""Headroom study, finals on an ideal rail
.include {header}
.include {netlist}
{study_driver(root, pullup)}

.subckt study_mixer RFP RFN LOP LON IFP IFN IREF RANGE TRIMA2 TRIMA1 TRIMA0 TRIMB2 TRIMB1 TRIMB0 VDD VGH VSS
xcore RFP RFN LOAP LOAN LOBP LOBN IFP IFN IREF RANGE IBLO VDD VSS tansy_core
xload IFP IFN RANGE VDD VSS tansy_load
xlodrv LOP LON IBLO TRIMA2 TRIMA1 TRIMA0 TRIMB2 TRIMB1 TRIMB0 LOAP LOAN LOBP LOBN VDD VSS VGH study_lodrv
Cwloap LOAP VSS 8f
Cwloan LOAN VSS 8f
Cwlobp LOBP VSS 8f
Cwlobn LOBN VSS 8f
Cwifp IFP VSS 15f
Cwifn IFN VSS 15f
Cwiblo IBLO VSS 10f
.ends

Vdd vdd 0 {vdd}
Vgh vgh 0 {rail(vdd, fixed)}
Vrange range_src 0 {range_volts}
Rrange range_src range 1k
{code_sources(vdd, code_a, code_b)}
Iref vdd iref 10u
{rf_sources(tones)}
Rrfp rfp_src rfp_c 100
Rrfn rfn_src rfn_c 100
Crfp rfp_c rfp 10p
Crfn rfn_c rfn 10p
Vlop lop_src 0 sin(0 0.3 {LO} 0 0 0)
Vlon lon_src 0 sin(0 0.3 {LO} 0 0 180)
Rlop lop_src lop 50
Rlon lon_src lon 50
xdut rfp rfn lop lon ifp ifn iref range ta2 ta1 ta0 tb2 tb1 tb0 vdd vgh 0 study_mixer
Cifp ifp 0 1p
Cifn ifn 0 1p

.save v(ifp) v(ifn) v(rfp) v(rfn) v(vgh) i(vdd) i(vgh) v(xdut.xcore.d1) v(xdut.xcore.d2) v(xdut.xcore.s1) v(xdut.xcore.s2)
.save v(xdut.loap) v(xdut.loan) v(xdut.lobp) v(xdut.lobn)
.tran 20p {stop:.4e} 0 20p
.control
set num_threads=1
run
let vif = v(ifp) - v(ifn)
let vcm = (v(ifp) + v(ifn)) / 2
let vrf = v(rfp) - v(rfn)
let power = -i(vdd) * {vdd} - i(vgh) * v(vgh)
let vgh = v(vgh)
let d1 = v(xdut.xcore.d1)
let d2 = v(xdut.xcore.d2)
let vds_m1 = v(xdut.xcore.d1) - v(xdut.xcore.s1)
let vds_m2 = v(xdut.xcore.d2) - v(xdut.xcore.s2)
let loap = v(xdut.loap)
let loan = v(xdut.loan)
let lobp = v(xdut.lobp)
let lobn = v(xdut.lobn)
write headroom.raw time vif vcm vrf power vgh d1 d2 vds_m1 vds_m2 loap loan lobp lobn
.endc
.end
"""


def levels(plot, fixed=None):
    """One row of figures for each VGH level."""
    time = plot["time"]
    rows = []
    for drop, _, start, stop in windows(fixed):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 100:
            raise MeasureError(f"the run ends before the window at {start * 1e9:.0f} ns")
        output = require_tone(time, plot["vif"], RF - LO, start, stop, "the IF")
        rf_in = require_tone(time, plot["vrf"], RF, start, stop, "the RF")
        row = {"drop_v": drop, "vgh_v": float(np.median(plot["vgh"][inside])),
               "gain_db": 20 * np.log10(output / rf_in),
               "min_vds_gm_v": float(min(np.min(plot["vds_m1"][inside]), np.min(plot["vds_m2"][inside]))),
               "power_mw": mean(time, plot["power"], start, stop) * 1e3,
               "if_level_v": mean(time, plot["vcm"], start, stop)}
        for name in ("d1", "d2"):
            wave = plot[name][inside]
            row[f"{name}_flat_v"] = float(np.percentile(wave, 80))
            row[f"{name}_dip_v"] = float(np.min(wave))
        gates = [plot[name][inside] for name in ("loap", "loan", "lobp", "lobn")]
        row["gate_high_v"] = float(np.mean([np.percentile(gate, 95) for gate in gates]))
        row["gate_low_v"] = float(np.mean([np.percentile(gate, 5) for gate in gates]))
        rows.append(row)
    return rows


def floor(rows, least=0.1):
    """The largest drop below VDD at which M1 and M2 keep the least Vds, by linear interpolation
    between levels, and the gain there. None when the first level already falls short."""
    drops = [float(row["drop_v"]) for row in rows]
    heads = [float(row["min_vds_gm_v"]) for row in rows]
    gains = [float(row["gain_db"]) for row in rows]
    if heads[0] < least:
        return None
    for index in range(1, len(rows)):
        if heads[index] < least:
            share = (heads[index - 1] - least) / (heads[index - 1] - heads[index])
            drop = drops[index - 1] + share * (drops[index] - drops[index - 1])
            return drop, gains[index - 1] + share * (gains[index] - gains[index - 1])
    return drops[-1], gains[-1]


def table(folders):
    """Prints every run's levels under the given signoff sim output folders, one line a level, then
    each run's floor of the gate level."""
    columns = ("vgh_v", "gain_db", "min_vds_gm_v", "d1_flat_v", "d1_dip_v", "d2_flat_v", "d2_dip_v",
               "gate_high_v", "if_level_v", "power_mw")
    runs = []
    for folder in folders:
        for path in sorted(Path(folder).glob("spec/*/*/*.csv")):
            with open(path, newline="") as stream:
                rows = list(csv.DictReader(stream))
            if rows and "drop_v" in rows[0]:
                runs.append((path.parent.name, rows))
    print(f"{'run':48} {'drop_v':>6} " + " ".join(f"{name:>12}" for name in columns))
    for name, rows in runs:
        for row in rows:
            print(f"{name:48} {float(row['drop_v']):6.3f} " + " ".join(f"{float(row[column]):12.4f}" for column in columns))
    print()
    print(f"{'run':48} {'floor: drop at 0.1 V':>21} {'gain there':>11}")
    for name, rows in runs:
        if len(rows) < 2:
            continue
        found = floor(rows)
        text = f"{'under 0.1 V at VDD':>21} {'':>11}" if found is None else f"{found[0] * 1000:18.0f} mV {found[1]:8.2f} dB"
        limit = "" if found is None or found[0] < float(rows[-1]["drop_v"]) else " (holds at every level)"
        print(f"{name:48} {text}{limit}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", help="read this raw file in place of simulating")
    parser.add_argument("--table", nargs="+", metavar="FOLDER", help="print the levels of earlier runs")
    args = parser.parse_args(argv)
    if args.table:
        return table(args.table)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    fixed = float(os.environ["SIGNOFF_DROP"]) if "SIGNOFF_DROP" in os.environ else None
    pullup = float(os.environ["SIGNOFF_PULLUP_W"]) if "SIGNOFF_PULLUP_W" in os.environ else None
    tones = int(float(os.environ.get("SIGNOFF_TONES", 1)))
    if tones == 2 and fixed is None:
        return bench.fail("headroom", "a two-tone run needs a fixed drop (--at drop=...)")
    try:
        if args.raw:
            raw = Path(args.raw)
        else:
            code_a = int(float(os.environ.get("SIGNOFF_CODE_A", 0)))
            code_b = int(float(os.environ.get("SIGNOFF_CODE_B", 0)))
            text = deck(**bench.settings(), code_a=code_a, code_b=code_b, fixed=fixed, pullup=pullup, tones=tones)
            bench.run_deck(folder, "headroom", text, timeout=2400, strict=True)
            raw = folder / "headroom.raw"
        plot = rawfile.last(raw, "transient")
        if tones == 2:
            result = two_tone(plot["time"], plot["vrf"], plot["vif"], LO, RF, RF2, SETTLE)
            return bench.print_figures({"gain_db": result.gain_db, "iip3_dbm": result.iip3_dbm,
                                        "iip2_dbm": result.iip2_dbm})
        rows = levels(plot, fixed)
    except (rawfile.RawError, MeasureError, KeyError, ValueError, OSError) as error:
        return bench.fail("headroom", error)
    with open(folder / "headroom.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        tag = f"d{round(row['drop_v'] * 1000):03d}"
        for name in ("gain_db", "min_vds_gm_v", "d1_flat_v", "d1_dip_v", "gate_high_v"):
            print(f"{name}_{tag} = {row[name]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
