"""DSB noise figure of the mixer estimated from .noise at frozen LO states.

Two frozen states are simulated, as in Section III of Noise and Nonlinearity Modeling of Active Mixers
for Fast and Accurate Estimation: t1, where the LOP phase is high and one switch of each pair carries
the current, and T/2, where all four gates sit at the crossing level. Each contribution is grouped by
how it moves over the LO period and combined by equations 11 and 12 of that section, with the
transfer interpolated linearly between states. The reference of equation 13 is taken as the source
noise at 290 K converted from the signal and image sidebands of the first LO harmonic only.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import rawfile

T0 = 290.0
IF_FREQUENCIES = (1e6, 1e4)

DECK = """frozen LO state {state}
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
Vrange range 0 {range_volts}
Iref vdd iref 10u
Vloap loap 0 {loap}
Vloan loan 0 {loan}
Vlobp lobp 0 {lobp}
Vlobn lobn 0 {lobn}
Vsource source_p rfn dc 0 ac 1
Rsource source_p rfp 200
xcore rfp rfn loap loan lobp lobn ifp ifn iref range iblo vdd 0 tansy_core
xload ifp ifn range vdd 0 tansy_load
Vblo iblo 0 0.9
Cifp ifp 0 1p
Cifn ifn 0 1p
.noise v(ifp,ifn) Vsource dec 1 1e4 1e6 1
.control
run
setplot noise1
write noise_{state}.raw all
.endc
.end
"""


class NoiseError(ValueError):
    pass


@dataclass
class Groups:
    """Output noise power densities (V^2/Hz) of one frozen state at one frequency, by group."""

    source: float
    rf_thermal: float
    switch_thermal: float
    switch_flicker: float
    load: float


def element_powers(plot, row):
    """{element: (total, flicker)} output noise powers of every noisy element at one sweep point."""
    powers = {}
    for name in plot.names:
        key = name.lower()
        if key in ("frequency", "onoise_spectrum", "inoise_spectrum"):
            continue
        value = float(np.real(plot[name][row])) ** 2
        if key.endswith("1overf"):
            base = re.sub(r"[._]1overf$", "", key)
            powers.setdefault(base, [0.0, 0.0])[1] = value
            continue
        part = key.split(".")[-1]
        # a MOS lists its parts after its total, a resistor its thermal part beside its total
        if key.startswith("onoise.m.") and (part in ("id", "igb", "igd", "igs", "rd", "rs", "rg") or re.fullmatch(r"rb\w\w", part)):
            continue
        if key.endswith("_thermal"):
            continue
        powers.setdefault(key, [0.0, 0.0])[0] = value
    return {name: tuple(pair) for name, pair in powers.items()}


def classify(powers, groups_of):
    """Sum element powers into groups. groups_of maps an element name to 'source', 'rf', 'switch' or 'load'."""
    sums = {"source": 0.0, "rf": 0.0, "switch_thermal": 0.0, "switch_flicker": 0.0, "load": 0.0}
    for element, (total, flicker) in powers.items():
        group = groups_of(element)
        if group is None:
            raise NoiseError(f"no group for the noise of {element}")
        if group == "rf":
            sums["rf"] += max(total - flicker, 0.0)
        elif group == "switch":
            sums["switch_thermal"] += max(total - flicker, 0.0)
            sums["switch_flicker"] += flicker
        else:
            sums[group] += total
    return Groups(sums["source"], sums["rf"], sums["switch_thermal"], sums["switch_flicker"], sums["load"])


def combine(on, cross, alpha, temperature):
    """DSB noise factor from the states t1 (on) and T/2 (cross), by equations 11 to 13."""
    if not 0 < alpha < 1 / 3:
        raise NoiseError(f"the LO edge fraction {alpha} lies outside (0, 1/3)")
    source_on = on.source * T0 / temperature
    # odd in the LO: the transconductor side and the source change sign through T/2
    rf = (1 - 4 * alpha / 3) * on.rf_thermal
    source = (1 - 4 * alpha / 3) * source_on
    # equation 12, second part: one switch of each pair on at t1, all four half on at T/2
    switch = (3 - 4 * alpha) / 3 * on.switch_thermal + alpha / 3 * (
        2 * math.sqrt(on.switch_thermal * cross.switch_thermal / 2) + 2 * cross.switch_thermal)
    # equation 11 for each of the two pairs, flicker leakage through the dc term
    f1, fx = math.sqrt(on.switch_flicker / 2), math.sqrt(cross.switch_flicker / 4)
    flicker = 2 * 0.5 * (f1 * (1 - 3 * alpha) + 2 * alpha * fx) ** 2
    # the load does not change sign, so its transfer is interpolated through T/2
    load = (1 - 2 * alpha) * on.load + 2 * alpha * (on.load + math.sqrt(on.load * cross.load) + cross.load) / 3
    # first harmonic of a trapezoid of edge alpha, signal and image sidebands
    sinc = math.sin(math.pi * alpha) / (math.pi * alpha)
    reference = 8 / math.pi ** 2 * sinc ** 2 * source_on
    if reference <= 0:
        raise NoiseError("the source gives no output noise, so there is no reference")
    return (rf + source + switch + flicker + load) / reference


def static_factor(state, temperature):
    """Noise factor of a network with no LO, for checking the grouping on a known network."""
    source = state.source * T0 / temperature
    return (source + state.rf_thermal + state.switch_thermal + state.switch_flicker + state.load) / source


def read_state(path, groups_of, frequency):
    plot = rawfile.last(path, "noise spectral density")
    frequencies = np.real(plot["frequency"])
    row = int(np.argmin(np.abs(frequencies - frequency)))
    if abs(frequencies[row] / frequency - 1) > 1e-6:
        raise NoiseError(f"{path} has no point at {frequency:g} Hz")
    return classify(element_powers(plot, row), groups_of)


def core_groups(netlist):
    """Groups by the instance path under the bench's xcore and xload."""
    text = Path(netlist).read_text().lower()
    body = re.search(r"^\.subckt\s+tansy_core\b.*?^\.ends", text, re.S | re.M)
    if not body:
        raise NoiseError(f"{netlist} holds no tansy_core")
    kinds = {}
    for line in body[0].split("\n"):
        words = re.split(r"\s+", line.strip())
        if words and words[0].startswith("x"):
            model = [word for word in words[1:] if "=" not in word][-1]
            kinds[words[0]] = {"tansy_gm": "rf", "tansy_tail": "rf", "tansy_quad": "switch"}.get(model, "rf" if model.startswith("sky130_fd_pr__") else None)

    def groups_of(element):
        if re.match(r"onoise_rsource$", element):
            return "source"
        path = re.sub(r"^onoise(\.m\.|_r\.|_)", "", element).split(".")
        if path[0] == "xload":
            return "load"
        if path[0] == "xcore" and len(path) > 1:
            return kinds.get(path[1])
        return None

    return groups_of


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--alpha", type=float, default=0.075, help="LO edge as a share of the period")
    parser.add_argument("--cross", type=float, default=0.6, help="crossing level of a pair as a share of VDD")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]) + 273.15
        range_volts = vdd * float(os.environ.get("SIGNOFF_RANGE", "1"))
    except (KeyError, ValueError) as error:
        print(f"noise: the sign-off environment is incomplete: {error}", file=sys.stderr)
        return 1
    cross = args.cross * vdd
    states = {"on": (vdd, 0, vdd, 0), "cross": (cross, cross, cross, cross)}
    try:
        groups_of = core_groups(netlist)
        results = {}
        for state, (loap, loan, lobp, lobn) in states.items():
            deck = folder / f"noise_{state}.sp"
            deck.write_text(DECK.format(state=state, header=header, netlist=netlist, vdd=vdd, range_volts=range_volts,
                                        loap=loap, loan=loan, lobp=lobp, lobn=lobn))
            run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
            (folder / f"noise_{state}.log").write_text(run.stdout + run.stderr)
            if run.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR|Fatal)\b", run.stdout + run.stderr):
                raise NoiseError(f"ngspice failed on state {state}; see {folder / f'noise_{state}.log'}")
            results[state] = {f: read_state(folder / f"noise_{state}.raw", groups_of, f) for f in IF_FREQUENCIES}
        figures = {name: 10 * math.log10(combine(results["on"][f], results["cross"][f], args.alpha, temperature))
                   for name, f in (("nf_dsb_1m_db", 1e6), ("nf_dsb_10k_db", 1e4))}
    except (NoiseError, rawfile.RawError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"noise: estimate from .noise at two frozen LO states, LO edge {args.alpha:g} of the period, crossing at {args.cross:g} of VDD")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
