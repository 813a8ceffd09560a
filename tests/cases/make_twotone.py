"""Writes the synthetic conversion runs that the measurement tests read.

Generated test input: run `python tests/cases/make_twotone.py` to write the .raw files beside it.
Each file is an ngspice binary raw file of a memoryless mixer y = a1 x + a2 x^2 + a3 x^3 acting on the
ideally downconverted RF, so its gain, IM2 and IM3 are known in closed form.
"""

import sys
from pathlib import Path

import numpy as np

LO = 431.92e6
RF1 = 433.92e6
RF2 = 434.32e6
STEP = 40e-12
A1, A2, A3 = 4.0, 40.0, -150.0  # gain of 12.04 dB, IIP2 a1/a2 = 0.1 V, IIP3 sqrt(4 a1 / 3 |a3|) = 0.189 V
AMPLITUDE = 2e-3  # per tone, peak differential at the pins


def expected():
    """Gain, IIP2 and IIP3 in dB and dBm (200 ohm) of the polynomial, to first order in the tone amplitude."""
    def dbm(volts):
        return 10 * np.log10(volts ** 2 / 400 / 1e-3)
    return {"gain_db": 20 * np.log10(A1), "iip2_dbm": dbm(A1 / A2), "iip3_dbm": dbm(np.sqrt(4 * A1 / (3 * abs(A3))))}


def waveforms(tones, stop):
    time = np.arange(0.0, stop, STEP)
    rf = sum(AMPLITUDE * np.cos(2 * np.pi * f * time) for f in tones)
    baseband = sum(AMPLITUDE * np.cos(2 * np.pi * (f - LO) * time) for f in tones)
    output = A1 * baseband + A2 * baseband ** 2 + A3 * baseband ** 3
    # LO-rate residue that a real IF node carries, well away from every IF tone
    output = output + 0.01 * np.cos(2 * np.pi * 2 * LO * time)
    supply = np.full_like(time, 250e-6) + 50e-6 * np.cos(2 * np.pi * LO * time)
    return {"time": time, "vrf": rf, "vif": output, "isupply": supply, "vsupply": np.full_like(time, 1.8),
            "vds_m1": 0.3 + 0.1 * np.cos(2 * np.pi * 2 * LO * time), "vds_m2": 0.25 + 0.1 * np.sin(2 * np.pi * 2 * LO * time)}


def write_raw(path, vectors, title="synthetic two-tone"):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = [f"Title: {title}", "Date: synthetic", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    Path(path).write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())


def main(folder=Path(__file__).parent):
    folder = Path(folder)
    write_raw(folder / "twotone.raw", waveforms((RF1, RF2), 5.4e-6))
    write_raw(folder / "onetone.raw", waveforms((RF1,), 1.4e-6))
    return folder


if __name__ == "__main__":
    main(*sys.argv[1:])
