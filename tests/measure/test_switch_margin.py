import numpy as np
import pytest

import make_twotone
from measure import bench, conversion, rawfile, switch_margin
from measure.switch_margin import SwitchError, Switch

PREFIX = "xdut.xcore"
HIGH = 1.8

EXTRACTED = """* flat extraction
.subckt tansy_core RFP RFN LOAP LOAN LOBP LOBN IFP IFN IREF RANGE IBLO VDD VSS
X0 d1 RFP s1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.25
X1 d1 LOAP IFP VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.25
X2 IFN LOAN d1 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58
+ w=2 l=0.25
X3 IFN LOBP d2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25
X4 IFP LOBN d2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25
X5 LOAP VDD LOAP VDD sky130_fd_pr__pfet_01v8 w=1 l=1
X6 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=5.06
Cw1 LOAP VSS 1f
.ends tansy_core
"""

SCHEMATIC = """.subckt tansy_quad D1 D2 LOAP LOAN LOBP LOBN IFP IFN VSS
XMAP IFP LOAP D1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=2
XMAN IFN LOAN D1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=2
XMBP IFN LOBP D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=2
XMBN IFP LOBN D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=2
.ends tansy_quad
.subckt tansy_gm RFP RFN D1 D2 S1 S2 TAIL VSS
XM1 D1 RFP S1 VSS sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=8
.ends tansy_gm
.subckt tansy_core RFP RFN LOAP LOAN LOBP LOBN IFP IFN IREF RANGE IBLO VDD VSS
XGM RFP RFN D1 D2 S1 S2 TAIL VSS tansy_gm
XQUAD D1 D2 LOAP LOAN LOBP LOBN IFP IFN VSS tansy_quad
.ends tansy_core
"""


# NETLIST

def test_extracted_switches_in_either_orientation():
    found = switch_margin.switches(EXTRACTED)
    assert found == [Switch("x1", "loap"), Switch("x2", "loan"), Switch("x3", "lobp"), Switch("x4", "lobn")]


def test_schematic_switches_below_the_quad():
    found = switch_margin.switches(SCHEMATIC)
    assert [switch.path for switch in found] == ["xquad.xmap", "xquad.xman", "xquad.xmbp", "xquad.xmbn"]
    assert found[0].vector(PREFIX, "vdsat") == "@m.xdut.xcore.xquad.xmap.msky130_fd_pr__nfet_01v8[vdsat]"


def test_missing_gate_fails():
    with pytest.raises(SwitchError, match="lobn"):
        switch_margin.switches(EXTRACTED.replace("LOBN d2", "LOBP d2"))


def test_missing_core_fails():
    with pytest.raises(SwitchError):
        switch_margin.switches(EXTRACTED.replace("tansy_core", "tansy_other"))


def test_save_script_lists_every_vector(tmp_path):
    netlist, script = tmp_path / "cells.spice", tmp_path / "switches.ngs"
    netlist.write_text(EXTRACTED)
    assert switch_margin.main([str(netlist), str(script)]) == 0
    text = script.read_text()
    assert text.startswith("*ng_script\nset switch_vectors = ( ")
    assert text.count("@m.xdut.xcore.x") == 4 * len(switch_margin.PARAMETERS)


def test_save_script_fails_on_a_netlist_without_switches(tmp_path):
    netlist, script = tmp_path / "cells.spice", tmp_path / "switches.ngs"
    netlist.write_text(EXTRACTED.replace("LOAP IFP", "RFN IFP"))
    assert switch_margin.main([str(netlist), str(script)]) != 0
    assert not script.exists()


# MARGIN ON A KNOWN WAVEFORM

def gate(time, shift):
    """A trapezoid at the LO with 5% edges, high for half a period."""
    phase = (time * make_twotone.LO + shift) % 1.0
    return HIGH * np.clip(np.minimum(phase / 0.05, (0.5 - phase) / 0.05), 0.0, 1.0)


def vectors(first_vds, second_vds):
    """Single-tone conv vectors with the four gates and the switches of EXTRACTED. X1 is drawn with
    its drain on D1 (negative Vds), the others forward. Every switch has Vdsat 0.2 V and Vth 0.8 V on
    the flat part with its source at 0.75 V, and Vdsat 1 V on its edges, which must not count."""
    found = make_twotone.waveforms((make_twotone.RF1,), 1.4e-6)
    time = found["time"]
    gates = {"loap": gate(time, 0.0), "loan": gate(time, 0.5), "lobp": gate(time, 0.5), "lobn": gate(time, 0.0)}
    found.update(gates)
    found["d1"] = np.full_like(time, 0.75)
    found["d2"] = np.full_like(time, 0.70)
    for name, gate_name, vds in (("x1", "loap", -first_vds), ("x2", "loan", second_vds), ("x3", "lobp", 0.5),
                                 ("x4", "lobn", 0.5)):
        switch = Switch(name, gate_name)
        on = gates[gate_name] >= 0.6 * HIGH
        found[switch.vector(PREFIX, "vds")] = np.full_like(time, vds)
        # the terminal named source of a reversed switch sits on the IF, vds above the real source
        found[switch.vector(PREFIX, "vgs")] = gates[gate_name] - 0.75 - (-vds if vds < 0 else 0.0)
        found[switch.vector(PREFIX, "vth")] = np.full_like(time, 0.8)
        found[switch.vector(PREFIX, "vdsat")] = np.where(on, 0.2, 1.0)
    return found


def plot_of(found):
    return rawfile.Plot("", "Transient Analysis", False, list(found), np.column_stack(list(found.values())))


@pytest.mark.parametrize("first, second", [(0.30, 0.40), (0.40, 0.30)])
def test_least_margin_in_both_orders(first, second):
    plot = plot_of(vectors(first, second))
    inside = plot["time"] >= 0.3e-6
    least, overdrive, gates = switch_margin.margin(plot, switch_margin.switches(EXTRACTED), PREFIX, inside)
    assert least == pytest.approx(0.10, abs=1e-9)
    # Vgs 1.05 V, Vth 0.8 V: overdrive 0.25 V against the least Vds of 0.3 V
    assert overdrive == pytest.approx(0.05, abs=1e-9)
    assert gates["loap"][1] == pytest.approx(HIGH)
    assert gates["loan"][0] == pytest.approx(0.0)


def test_margin_needs_every_vector():
    found = vectors(0.3, 0.4)
    del found[Switch("x3", "lobp").vector(PREFIX, "vdsat")]
    plot = plot_of(found)
    with pytest.raises(KeyError):
        switch_margin.margin(plot, switch_margin.switches(EXTRACTED), PREFIX, plot["time"] >= 0.3e-6)


def test_gate_that_never_switches_fails():
    found = vectors(0.3, 0.4)
    found["lobn"] = np.full_like(found["time"], HIGH)
    plot = plot_of(found)
    with pytest.raises(SwitchError, match="lobn"):
        switch_margin.margin(plot, switch_margin.switches(EXTRACTED), PREFIX, plot["time"] >= 0.3e-6)


# CONV POST

def test_conv_post_prints_the_switch_figures(tmp_path, capsys):
    make_twotone.write_raw(tmp_path / "conv.raw", vectors(0.35, 0.45))
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    code = conversion.main([str(tmp_path / "conv.raw"), "--lo", str(make_twotone.LO), "--rf", str(make_twotone.RF1),
                            "--switches", "--netlist", str(tmp_path / "cells.spice")])
    values = bench.parse_figures(capsys.readouterr().out)
    assert code == 0
    assert values["switch_margin_v"] == pytest.approx(0.15, abs=1e-6)
    assert values["switch_overdrive_margin_v"] == pytest.approx(0.10, abs=1e-6)
    assert values["gate_high_min_v"] == pytest.approx(HIGH)
    assert values["drain_flat_v"] == pytest.approx(0.70)
    assert values["drain_dip_v"] == pytest.approx(0.70)


def test_conv_post_fails_without_the_netlist(tmp_path, capsys):
    make_twotone.write_raw(tmp_path / "conv.raw", vectors(0.35, 0.45))
    code = conversion.main([str(tmp_path / "conv.raw"), "--lo", str(make_twotone.LO), "--rf", str(make_twotone.RF1),
                            "--switches", "--netlist", str(tmp_path / "missing.spice")])
    assert code != 0 and not bench.parse_figures(capsys.readouterr().out)
