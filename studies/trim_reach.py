"""Reach of pair A's slope trim against the offset it must cancel.

Reads the runs of the lodrv bench over fixed-seed samples at codes -4, 0 and +3 of pair A, as left by
`signoff sim ... lodrv --samples N --at code_a=-4,0,3`. The offset is the chain's duty error at code 0
plus the switch pair's threshold offset seen at the slew of its differential gate voltage, combined
RSS. The threshold part comes from the kit's matching constant and the switch size in tansy_quad.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import bench

CODES = (-4, 0, 3)
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_code_a_(?P<code>-?\d+(\.\d+)?)_sample_(?P<sample>\d+)$")


def read_runs(folder):
    """{(sample, code): figures} from every run folder of the bench."""
    runs = {}
    for path in sorted(Path(folder).iterdir()):
        match = FOLDER.match(path.name)
        if not match:
            continue
        log = path / "post.log"
        figures = bench.parse_figures(log.read_text())
        if "duty_err_a_ps" not in figures or "slew_a_v_per_ps" not in figures:
            raise ValueError(f"{log} holds no duty error of pair A")
        runs[int(match["sample"]), int(float(match["code"]))] = figures
    return runs


def kit_sigma_vth(width, length, pdk_root):
    """Threshold sigma of one nfet_01v8 in volts, as the kit draws it (models_fet.spice)."""
    text = (Path(pdk_root) / "sky130A/libs.tech/combined/continuous/models_global.spice").read_text()
    found = re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise ValueError("the kit's matching constant of nfet_01v8 is missing")
    shape = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return float(found[1]) * shape / math.sqrt(width * length)


def switch_size(quad):
    line = next((line for line in Path(quad).read_text().splitlines() if line.startswith("XMAP ")), None)
    if line is None:
        raise ValueError(f"{quad} has no switch XMAP")
    width = re.search(r"\bw=([0-9.]+)", line)
    length = re.search(r"\bl=([0-9.]+)", line)
    if not width or not length:
        raise ValueError(f"{quad} gives no size for XMAP")
    return float(width[1]), float(length[1])


def reach(runs, sigma_vth_pair):
    samples = sorted({sample for sample, _ in runs})
    missing = [(sample, code) for sample in samples for code in CODES if (sample, code) not in runs]
    if missing or len(samples) < 2:
        raise ValueError(f"runs missing for (sample, code) {missing[:4]}" if missing else "fewer than two samples")
    offset_a = np.array([runs[sample, 0]["duty_err_a_ps"] for sample in samples])
    offset_b = np.array([runs[sample, 0]["duty_err_b_ps"] for sample in samples])
    down = np.array([runs[sample, 0]["duty_err_a_ps"] - runs[sample, -4]["duty_err_a_ps"] for sample in samples])
    up = np.array([runs[sample, 3]["duty_err_a_ps"] - runs[sample, 0]["duty_err_a_ps"] for sample in samples])
    if np.any(down <= 0) or np.any(up <= 0):
        raise ValueError("pair A's duty does not rise from code -4 through 0 to +3 in every sample")
    slew = float(np.mean([runs[sample, 0]["slew_a_v_per_ps"] for sample in samples]))
    # a threshold offset delays one crossing and advances the other, so the duty moves twice
    switch = 2 * sigma_vth_pair / slew
    chain = float(np.std(offset_a, ddof=1))
    total = math.hypot(chain, switch)
    # a positive duty error needs the codes below 0, a negative one those above
    ratio = np.where(offset_a > 0, offset_a / down, -offset_a / up)
    worst = int(np.argmax(ratio))
    return {
        "samples": len(samples),
        "duty_sigma_a_ps": chain,
        "duty_sigma_b_ps": float(np.std(offset_b, ddof=1)),
        "duty_mean_a_ps": float(np.mean(offset_a)),
        "reach_down_a_ps": float(np.median(down)),
        "reach_up_a_ps": float(np.median(up)),
        "reach_down_a_least_ps": float(np.min(down)),
        "reach_up_a_least_ps": float(np.min(up)),
        "slew_a_v_per_ps": slew,
        "switch_sigma_a_ps": switch,
        "total_sigma_a_ps": total,
        "range_over_3p5_sigma": min(float(np.median(down)), float(np.median(up))) / (3.5 * total),
        "worst_offset_to_range": float(ratio[worst]),
        "worst_sample": samples[worst],
    }


def netlists(folder):
    """How each cell was simulated, from the netlist names signoff leaves beside the runs."""
    found = sorted(Path(folder).resolve().parents[1].glob("netlists/*.spice"))
    if not found:
        raise ValueError(f"no netlists beside {folder}, so the kind of netlist is unknown")
    kinds = []
    for path in found:
        cell, _, kind = path.name[:-len(".spice")].partition(".")
        if not kind:
            # signoff names an extracted netlist by its cell alone and says so on its first line
            first = path.read_text().split("\n", 1)[0]
            if "extracted" not in first:
                raise ValueError(f"{path} does not say how {cell} was simulated")
            kind = "extracted"
        kinds.append(f"{cell} {kind}")
    return ", ".join(kinds)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the bench's folder of runs, e.g. build/trim_reach/spec/lodrv")
    parser.add_argument("--quad", default="circuits/tansy_quad.spice")
    args = parser.parse_args(argv)
    try:
        width, length = switch_size(args.quad)
        sigma_pair = math.sqrt(2) * kit_sigma_vth(width, length, os.environ.get("PDK_ROOT", "/opt/pdk"))
        figures = reach(read_runs(args.folder), sigma_pair)
        kinds = netlists(args.folder)
    except (ValueError, OSError, KeyError, StopIteration) as error:
        return bench.fail("trim_reach", error)
    print(f"netlists: {kinds}")
    print(f"switch pair W {width:g} um, L {length:g} um: sigma of the threshold difference {sigma_pair * 1e3:.3f} mV")
    return bench.print_figures(figures, ".4g")


if __name__ == "__main__":
    sys.exit(main())
