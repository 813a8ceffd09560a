"""Least margin of the quad's on switches over saturation, from the transistors' own Vdsat and Vth.

The switches are found in the netlist that the run simulates, schematic or extracted: every nfet
inside tansy_core whose gate is one of the four LO gates. Before its run the conv deck sources the
save list that this module writes, and after it the conv post reads the vectors back. A switch counts
only over the flat part of its on half, where its gate lies within FLAT_SHARE of the gate's swing
from the gate's high level. The high level is the median of the gate's samples above its mid-swing,
and the low level the median of those below.

Two margins are taken. The switch margin is Vds - Vdsat with the model's own Vdsat, which includes
velocity saturation. The overdrive margin is Vds - (Vgs - Vth), the long-channel edge of saturation,
with the model's own Vth at the switch's own body bias. An extracted switch may have its drain on
the quad's common source, so every voltage is taken in the device's forward sense.
"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from . import bench

GATES = ("loap", "loan", "lobp", "lobn")
CORE = "tansy_core"
NFET = "sky130_fd_pr__nfet_01v8"
FLAT_SHARE = 0.05
PARAMETERS = ("vds", "vgs", "vth", "vdsat")


class SwitchError(ValueError):
    """The switches or their vectors are not there."""


@dataclass(frozen=True)
class Switch:
    path: str  # instance path below the core, lower case, for example x87 or xquad.xmap
    gate: str

    def vector(self, prefix, parameter):
        return f"@m.{prefix}.{self.path}.m{NFET}[{parameter}]"


# NETLIST

def subcircuits(text):
    """{name: (ports, instance lines)} of every .subckt in a SPICE text, names in lower case."""
    found, current = {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head.startswith(".ends"):
            current = None
        elif current and head.startswith("x"):
            found[current][1].append([word.lower() for word in words if "=" not in word])
    return found


def switches(text, core=CORE):
    """The nfets below core whose gate is an LO gate, in netlist order."""
    table = subcircuits(text)
    if core not in table:
        raise SwitchError(f"the netlist holds no subcircuit {core}")
    found = []

    def walk(name, nets, path):
        ports, instances = table[name]
        for words in instances:
            instance, nodes, model = words[0], words[1:-1], words[-1]
            mapped = [nets.get(node, f"{path}{node}") for node in nodes]
            if model == NFET:
                if len(mapped) != 4:
                    raise SwitchError(f"{path}{instance} has {len(mapped)} nodes")
                if mapped[1] in GATES:
                    found.append(Switch(path + instance, mapped[1]))
            elif model in table:
                walk(model, dict(zip(table[model][0], mapped)), f"{path}{instance}.")

    walk(core, {port: port for port in table[core][0]}, "")
    missing = [gate for gate in GATES if not any(switch.gate == gate for switch in found)]
    if missing:
        raise SwitchError(f"no switch in {core} has its gate on {', '.join(missing)}")
    return found


def save_script(devices, prefix):
    """An ngspice script that sets switch_vectors to the switches' vectors of PARAMETERS. ngspice 45
    drops a device vector saved from inside a sourced script, so the deck saves the list itself."""
    names = [switch.vector(prefix, parameter) for switch in devices for parameter in PARAMETERS]
    return "*ng_script\nset switch_vectors = ( " + " ".join(names) + " )\n"


# MARGIN

def levels(values):
    """(low, high) of a gate: the medians of its samples below and above its mid-swing."""
    middle = (np.max(values) + np.min(values)) / 2
    return float(np.median(values[values < middle])), float(np.median(values[values >= middle]))


def margin(plot, devices, prefix, inside):
    """(least Vds - Vdsat, least Vds - (Vgs - Vth), {gate: (low, high)}) over every switch's flat on
    part. inside masks the samples that count."""
    gates, least, least_overdrive = {}, np.inf, np.inf
    for gate in GATES:
        values = plot[gate][inside]
        if np.ptp(values) <= 0:
            raise SwitchError(f"{gate} does not swing")
        gates[gate] = levels(values)
    for switch in devices:
        low, high = gates[switch.gate]
        flat = plot[switch.gate][inside] >= high - FLAT_SHARE * (high - low)
        if not np.any(flat):
            raise SwitchError(f"{switch.gate} has no flat part")
        vds, vgs, vth, vdsat = (plot[switch.vector(prefix, parameter)][inside][flat] for parameter in PARAMETERS)
        # reversed: the terminal named source is the drain, so Vgs counts from the other terminal
        vgs = np.where(vds < 0, vgs - vds, vgs)
        vds = np.abs(vds)
        least = min(least, float(np.min(vds - vdsat)))
        least_overdrive = min(least_overdrive, float(np.min(vds - (vgs - vth))))
    return least, least_overdrive, gates


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="the netlist that the run simulates (cells.spice)")
    parser.add_argument("script", help="ngspice script to write")
    parser.add_argument("--prefix", default="xdut.xcore", help="instance path of the core in the deck")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as stream:
            devices = switches(stream.read())
        with open(args.script, "w") as stream:
            stream.write(save_script(devices, args.prefix))
    except (SwitchError, OSError) as error:
        return bench.fail("switch_margin", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
