"""Study with an ideal source, not a bench: the four LO finals' pull-up stacks and their starve bias
run from an ideal rail VGH below VDD, so that the switch gates swing to VGH with the driver's own edges.

One transient of the whole IP steps VGH from VDD down in equal steps, with a settling gap before each
step's window of one IF period. Each window gives the gain, the least Vds of M1 and M2, the flat and dip
levels of D1 and D2, the gates' high level, the IF common level and the supply power. The PB line of
the finals is shifted with the rail by a behavioural source, which stands for a PB reference on VGH.
"""

import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import bench, rawfile
from measure.spectrum import MeasureError, mean, require_tone

LO = 431.92e6
RF = 433.92e6
SETTLE = 0.3e-6
WINDOW = 1.0 / (RF - LO)
GAP = 0.1e-6
STEP_V = 0.05
LEVELS = 7
VRF = np.sqrt(8 * 200 * 1e-3 * 10 ** (-40 / 10))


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


def study_driver(root):
    """tansy_lodrv as drawn, with the finals' rail and PB taken from the ports VGH and PBG."""
    text = (Path(root) / "circuits" / "tansy_lodrv.spice").read_text()
    found = re.search(r"(?ms)^\.subckt tansy_lodrv (.*?)^\.ends", text)
    if not found:
        raise ValueError("no tansy_lodrv subcircuit in circuits/tansy_lodrv.spice")
    lines = found.group(0).splitlines()
    lines[0] = lines[0].replace(".subckt tansy_lodrv ", ".subckt study_lodrv ") + " VGH"
    finals = 0
    for number, line in enumerate(lines):
        if re.match(r"(?i)^x\S+ .* tansy_lodrv_final\b", line):
            fields = line.split()
            if fields[3] != "IBLO" or fields[13:15] != ["VDD", "VSS"]:
                raise ValueError(f"unexpected final: {line}")
            fields[3], fields[13] = "PBG", "VGH"
            lines[number] = " ".join(fields)
            finals += 1
    if finals != 4:
        raise ValueError(f"{finals} finals found in tansy_lodrv, not 4")
    shift = "Bpbg PBG 0 v=v(IBLO)-v(VDD)+v(VGH)"
    return "\n".join(lines[:-1] + [shift, lines[-1]])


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


def deck(header, netlist, root, vdd, range_volts, code_a, code_b, fixed=None):
    stop = windows(fixed)[-1][3]
    return f"""Gate level study, finals on an ideal rail
.include {header}
.include {netlist}
{study_driver(root)}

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
Vrfp rfp_src 0 sin(0 {VRF / 2:.6g} {RF} 0 0 0)
Vrfn rfn_src 0 sin(0 {VRF / 2:.6g} {RF} 0 0 180)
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
write gate_level.raw time vif vcm vrf power vgh d1 d2 vds_m1 vds_m2 loap loan lobp lobn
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


def table(folders):
    """Prints every run's levels under the given signoff sim output folders, one line a level."""
    columns = ("vgh_v", "gain_db", "min_vds_gm_v", "d1_flat_v", "d1_dip_v", "d2_flat_v", "d2_dip_v",
               "gate_high_v", "if_level_v", "power_mw")
    print(f"{'run':44} {'drop_v':>6} " + " ".join(f"{name:>12}" for name in columns))
    for folder in folders:
        for path in sorted(Path(folder).glob("spec/gatelevel/*/gate_level.csv")):
            with open(path, newline="") as stream:
                for row in csv.DictReader(stream):
                    print(f"{path.parent.name:44} {float(row['drop_v']):6.3f} "
                          + " ".join(f"{float(row[name]):12.4f}" for name in columns))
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
    try:
        if args.raw:
            raw = Path(args.raw)
        else:
            code_a = int(float(os.environ.get("SIGNOFF_CODE_A", 0)))
            code_b = int(float(os.environ.get("SIGNOFF_CODE_B", 0)))
            bench.run_deck(folder, "gate_level", deck(**bench.settings(), code_a=code_a, code_b=code_b, fixed=fixed),
                           timeout=2400, strict=True)
            raw = folder / "gate_level.raw"
        rows = levels(rawfile.last(raw, "transient"), fixed)
    except (rawfile.RawError, MeasureError, KeyError, ValueError, OSError) as error:
        return bench.fail("gate_level", error)
    with open(folder / "gate_level.csv", "w", newline="") as stream:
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
