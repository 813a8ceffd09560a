"""DSB noise figure of the mixer, estimated from .noise at two frozen LO states taken from its own settled LO."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, rawfile
from .lowave import edges
from .startup import crossings

T0 = 290.0
LO = 431.92e6
IF_FREQUENCIES = (1e6, 1e4)
LO_NETS = ("loap", "loan", "lobp", "lobn")
SETTLE = 0.5e-6
STOP = 0.8e-6
LEAST_QUAD_SHARE = 0.9
LEAST_VDS = 0.1

TRANSIENT = """LO driver on the whole IP for the frozen noise states
.include {header}
.include {netlist}
.include {root}/circuits/tansy_mixer.spice
Vdd vdd 0 {vdd}
Vrange range 0 {range_volts}
Iref vdd iref 10u
Rta2 ta2 0 1k
Rta1 ta1 0 1k
Rta0 ta0 0 1k
Rtb2 tb2 0 1k
Rtb1 tb1 0 1k
Rtb0 tb0 0 1k
{drive}
xdut rfp rfn lop lon ifp ifn iref range ta2 ta1 ta0 tb2 tb1 tb0 vdd 0 tansy_mixer
Cifp ifp 0 1p
Cifn ifn 0 1p
.save {saves}
.tran 10p {stop} {start} 10p
.control
set num_threads=1
run
{lets}
write transient.raw time loap loan lobp lobn d1 d2
.endc
.end
"""

FROZEN = """frozen LO state {state}
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
Vrange range 0 {range_volts}
Iref vdd iref 10u
{gates}
Vsource source_p rfn dc 0 ac 1
Rsource source_p rfp 200
xcore rfp rfn loap loan lobp lobn ifp ifn iref range iblo vdd 0 tansy_core
Vquad vdd vdd_load 0
xload ifp ifn range vdd_load 0 tansy_load
Vblo iblo 0 0.9
Cifp ifp 0 1p
Cifn ifn 0 1p
.control
set num_threads=1
{analysis}
.endc
.end
"""

OPERATING_POINT = """op
let quad = i(vquad)
{lets}
write {state}_op.raw quad d1 d2 vds_m1 vds_m2"""

SWEEP = """dc Vgate 0 {vdd} {step}
let quad = i(vquad)
{lets}
let gate = v(gate)
write sweep.raw gate quad d1 d2 vds_m1 vds_m2"""

NOISE = """noise v(ifp,ifn) Vsource dec 1 1e4 1e6 1
setplot noise1
write noise_{state}.raw all"""


class NoiseError(ValueError):
    pass


# NETLIST AND GROUPS

@dataclass
class Device:
    path: str
    model: str
    nets: tuple

    @property
    def mos(self):
        return "fet" in self.model


def statements(text):
    """Lower-case SPICE statements with continuations joined and comments dropped."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", line).split() for line in lines]


def subcircuits(text):
    found, current = {}, None
    for words in statements(text):
        if words[0] == ".subckt":
            current = found.setdefault(words[1], ([word for word in words[2:] if "=" not in word], []))
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            current[1].append(words)
    return found


def flatten(found, cell, instance, connections):
    """Leaf devices of one instance of cell, each with its instance path and the bench's net names.
    Inner nets are named as ngspice names them, instance path and net joined by dots."""
    if cell not in found:
        raise NoiseError(f"the netlist holds no subcircuit {cell}")
    ports, body = found[cell]
    if len(ports) != len(connections):
        raise NoiseError(f"{cell} has {len(ports)} ports, not {len(connections)}")
    names = dict(zip(ports, connections))

    def net(name):
        if name in ("0", "gnd"):
            return "0"
        return names.get(name, f"{instance}.{name}")

    devices = []
    for words in body:
        path = f"{instance}.{words[0]}"
        if words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            model, nodes = plain[-1], [net(node) for node in plain[:-1]]
            if model in found:
                devices += flatten(found, model, path, nodes)
            else:
                devices.append(Device(path, model, tuple(nodes)))
        elif words[0][0] in "mrcld":
            count = {"m": 4}.get(words[0][0], 2)
            devices.append(Device(path, words[count + 1] if words[0][0] == "m" else words[0][0], tuple(net(node) for node in words[1:count + 1])))
    return devices


def bench_devices(netlist_text):
    """Leaf devices of the core and the load as the frozen-state decks instantiate them."""
    found = subcircuits(netlist_text)
    core = flatten(found, "tansy_core", "xcore", ["rfp", "rfn", *LO_NETS, "ifp", "ifn", "iref", "range", "iblo", "vdd", "0"])
    load = flatten(found, "tansy_load", "xload", ["ifp", "ifn", "range", "vdd_load", "0"])
    return core, load


def group(device, load_paths):
    """'switch' for a MOS whose gate is on an LO net, 'load' for a device of the load, else 'rf'."""
    if device.path in load_paths:
        return "load"
    if device.mos and device.nets[1] in LO_NETS:
        return "switch"
    return "rf"


def pair_nets(core):
    """(drain, source) nets of the transconductor devices, told by their gates on RFP and RFN, with the
    drain taken as the terminal shared with a switch."""
    switch_nets = {net for device in core if device.mos and device.nets[1] in LO_NETS for net in (device.nets[0], device.nets[2])}
    found = {}
    for device in core:
        if device.mos and device.nets[1] in ("rfp", "rfn"):
            one, other = device.nets[0], device.nets[2]
            if other in switch_nets:
                one, other = other, one
            if one not in switch_nets:
                raise NoiseError(f"{device.path} on {device.nets[1]} reaches no switch")
            found.setdefault(device.nets[1], set()).add((one, other))
    if set(found) != {"rfp", "rfn"} or any(len(nets) != 1 for nets in found.values()):
        raise NoiseError("the transconductor pair is not one device (or one set of fingers) on each of RFP and RFN")
    return found["rfp"].pop(), found["rfn"].pop()


def element_groups(devices, load):
    """A function from an output noise element of ngspice to its group."""
    load_paths = {device.path for device in load}
    paths = {device.path: group(device, load_paths) for device in devices + load}

    def groups_of(element):
        if element == "onoise_rsource":
            return "source"
        name = re.sub(r"^onoise(\.m\.|_r\.|_)", "", element)
        parts = name.split(".")
        for cut in range(len(parts), 0, -1):
            if ".".join(parts[:cut]) in paths:
                return paths[".".join(parts[:cut])]
        return None

    return groups_of


# NOISE POWERS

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
        found = groups_of(element)
        if found is None:
            raise NoiseError(f"no group for the noise of {element}")
        if found == "rf":
            sums["rf"] += max(total - flicker, 0.0)
        elif found == "switch":
            sums["switch_thermal"] += max(total - flicker, 0.0)
            sums["switch_flicker"] += flicker
        else:
            sums[found] += total
    return Groups(sums["source"], sums["rf"], sums["switch_thermal"], sums["switch_flicker"], sums["load"])


def combine(on, cross, alpha, temperature):
    """DSB noise factor from the states t1 (on) and T/2 (cross), by equations 11 to 13."""
    if not 0 < alpha < 1 / 3:
        raise NoiseError(f"the LO edge fraction {alpha} lies outside (0, 1/3)")
    if not cross.source < 0.1 * on.source:
        raise NoiseError("the source reaches the IF as much at T/2 as at t1, so the states are not t1 and T/2")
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


# FROZEN STATES FROM THE SETTLED LO

def edge_shares(time, gates, start, stop, vdd, frequency=LO):
    """Full rise and fall times of the gates (10-90% divided by 0.8) as shares of the LO period."""
    try:
        found = edges(time, gates, start, stop, vdd, frequency)
    except ValueError as error:
        raise NoiseError(str(error)) from error
    return found["rise_share"] / 0.8, found["fall_share"] / 0.8


def drain_levels(time, gates, d1, d2, start, stop):
    """Mean levels of D1 at the crossings of pair A and of D2 at those of pair B."""
    inside = (time >= start) & (time <= stop)
    span = time[inside]
    levels = []
    for (one, other), drain in ((("loap", "loan"), d1), (("lobn", "lobp"), d2)):
        difference = gates[one][inside] - gates[other][inside]
        places = np.concatenate([crossings(span, difference, 0.0, True), crossings(span, difference, 0.0, False)])
        if len(places) < 4:
            raise NoiseError(f"the gates {one} and {other} do not cross")
        levels.append(float(np.mean(np.interp(places, span, drain[inside]))))
    return tuple(levels)


def frozen_level(gate, drain, target):
    """The common gate level at which the mean of D1 and D2 in the swept frozen state meets target."""
    if np.any(np.diff(gate) <= 0):
        raise NoiseError("the gate sweep is not increasing")
    above = np.nonzero(drain >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise NoiseError(f"no common gate level from {gate[0]:.3f} to {gate[-1]:.3f} V gives D1, D2 at {target:.3f} V")
    index = above[0]
    share = (target - drain[index - 1]) / (drain[index] - drain[index - 1])
    return float(gate[index - 1] + share * (gate[index] - gate[index - 1]))


def check_state(quad, tail, least_vds):
    """The frozen T/2 state must carry the tail current through the quad with M1 and M2 saturated."""
    if not tail > 0:
        raise NoiseError("the quad carries no current at t1")
    if quad < LEAST_QUAD_SHARE * tail:
        raise NoiseError(f"the quad carries {100 * quad / tail:.1f}% of the tail at T/2, under {100 * LEAST_QUAD_SHARE:.0f}%")
    if least_vds < LEAST_VDS:
        raise NoiseError(f"M1 or M2 has {least_vds:.3f} V of Vds at T/2, under {LEAST_VDS} V")
    return quad / tail


# SIMULATION

def simulate(folder, name, text):
    bench.run_deck(folder, name, text, timeout=1200, strict=True)


def probes(pairs, prefix):
    lets = [f"let d1 = v({prefix}{pairs[0][0]})", f"let d2 = v({prefix}{pairs[1][0]})"]
    for index, (drain, source) in enumerate(pairs, 1):
        lets.append(f"let vds_m{index} = v({prefix}{drain}) - v({prefix}{source})")
    return "\n".join(lets)


def frozen_deck(settings, state, gates, analysis):
    if gates is None:
        text = "Vgate gate 0 0\n" + "\n".join(f"V{net} {net} gate 0" for net in LO_NETS)
    else:
        text = "\n".join(f"V{net} {net} 0 {level:.6g}" for net, level in zip(LO_NETS, gates))
    return FROZEN.format(state=state, gates=text, analysis=analysis, **settings)


def operating_point(folder, name):
    plot = rawfile.last(folder / f"{name}_op.raw", "operating point")
    return {key: float(np.real(plot[key][0])) for key in ("quad", "d1", "d2", "vds_m1", "vds_m2")}


def estimate(folder, settings, temperature):
    vdd = settings["vdd"]
    core, load = bench_devices(Path(settings["netlist"]).read_text())
    pairs = pair_nets(core)
    groups_of = element_groups(core, load)
    lets = probes(pairs, "")

    # settled LO on the whole IP
    saves = " ".join(f"v(xdut.{net})" for net in LO_NETS) + " " + " ".join(f"v(xdut.{drain})" for drain, _ in pairs)
    transient = TRANSIENT.format(saves=saves, drive=bench.ip_drive(LO), start=f"{SETTLE - 0.05e-6:.4g}", stop=f"{STOP:.4g}",
                                 lets="\n".join([f"let {net} = v(xdut.{net})" for net in LO_NETS]
                                                + [f"let d{index} = v(xdut.{drain})" for index, (drain, _) in enumerate(pairs, 1)]),
                                 **settings)
    simulate(folder, "transient", transient)
    plot = rawfile.last(folder / "transient.raw", "transient")
    time = plot["time"]
    gates = {net: plot[net] for net in LO_NETS}
    rise, fall = edge_shares(time, gates, SETTLE, STOP, vdd)
    target_d1, target_d2 = drain_levels(time, gates, plot["d1"], plot["d2"], SETTLE, STOP)
    target = (target_d1 + target_d2) / 2

    # t1: one switch of each pair on
    simulate(folder, "noise_on", frozen_deck(settings, "on", (vdd, 0.0, vdd, 0.0), OPERATING_POINT.format(state="on", lets=lets) + "\n" + NOISE.format(state="on")))
    on_point = operating_point(folder, "on")

    # T/2: the common gate level that reproduces D1 and D2 at the crossings
    simulate(folder, "sweep", frozen_deck(settings, "sweep", None, SWEEP.format(vdd=vdd, step=vdd / 400, lets=lets)))
    sweep = rawfile.last(folder / "sweep.raw", "dc transfer characteristic")
    level = frozen_level(np.real(sweep["gate"]), (np.real(sweep["d1"]) + np.real(sweep["d2"])) / 2, target)
    simulate(folder, "noise_cross", frozen_deck(settings, "cross", (level,) * 4, OPERATING_POINT.format(state="cross", lets=lets) + "\n" + NOISE.format(state="cross")))
    cross_point = operating_point(folder, "cross")
    share = check_state(cross_point["quad"], on_point["quad"], min(cross_point["vds_m1"], cross_point["vds_m2"]))

    # each commutation of a pair holds one rising and one falling gate
    alpha = (rise + fall) / 2
    states = {state: {f: read_state(folder / f"noise_{state}.raw", groups_of, f) for f in IF_FREQUENCIES} for state in ("on", "cross")}
    figures = {name: 10 * math.log10(combine(states["on"][f], states["cross"][f], alpha, temperature))
               for name, f in (("nf_dsb_1m_db", 1e6), ("nf_dsb_10k_db", 1e4))}
    details = {"edge_rise_share": rise, "edge_fall_share": fall, "d1_cross_v": target_d1, "d2_cross_v": target_d2,
               "t2_gate_v": level, "t2_gate_share": level / vdd, "t2_quad_share": share,
               "t2_min_vds_gm_v": min(cross_point["vds_m1"], cross_point["vds_m2"])}
    return figures, details


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        settings = bench.settings()
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError) as error:
        return bench.fail("noise", f"the sign-off environment is incomplete: {error}")
    try:
        figures, details = estimate(folder, settings, temperature)
    except (NoiseError, bench.SimulationError, rawfile.RawError, KeyError, OSError) as error:
        return bench.fail("noise", error)
    print("noise: estimate from .noise at the frozen LO states t1 and T/2, combined by equations 11 to 13 of "
          "Noise and Nonlinearity Modeling of Active Mixers for Fast and Accurate Estimation (Section III)")
    print(f"noise: gate edges {details['edge_rise_share']:.4f} (rise) and {details['edge_fall_share']:.4f} (fall) of the LO period, "
          f"D1 {details['d1_cross_v']:.3f} V and D2 {details['d2_cross_v']:.3f} V at the crossings, "
          f"T/2 frozen with every gate at {details['t2_gate_v']:.3f} V")
    print("noise: .noise runs at the IF, so the loss of D1 and D2 at 434 MHz is not in this estimate")
    return bench.print_figures({**figures, **details})


if __name__ == "__main__":
    sys.exit(main())
