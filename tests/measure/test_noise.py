import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import noise

# A T pad matched to 200 ohm with a power loss of 4 (6.02 dB) into a noiseless 200 ohm load.
PAD = """matched attenuator
.temp {celsius}
Vsource in 0 dc 0 ac 1
Rsource in a 200
Ra a b 66.6667
Rb b 0 266.667
Rc b out 66.6667
Rload out 0 200 noisy=0
.noise v(out) Vsource dec 1 1e4 1e6 1
.control
run
setplot noise1
write pad.raw all
.endc
.end
"""

LOSS = 4.0


def pad_groups(element):
    if element == "onoise_rsource":
        return "source"
    if element in ("onoise_ra", "onoise_rb", "onoise_rc"):
        return "rf"
    return None


def pad_state(folder, celsius, frequency=1e6):
    (folder / "pad.sp").write_text(PAD.format(celsius=celsius))
    subprocess.run(["ngspice", "-b", "pad.sp"], cwd=folder, check=True, capture_output=True)
    return noise.read_state(folder / "pad.raw", pad_groups, frequency)


def test_attenuator_at_290_kelvin(tmp_path):
    state = pad_state(tmp_path, 290 - 273.15)
    assert noise.static_factor(state, 290.0) == pytest.approx(LOSS, rel=1e-3)


def test_attenuator_temperature_scaling(tmp_path):
    state = pad_state(tmp_path, 85.0)
    kelvin = 85.0 + 273.15
    assert noise.static_factor(state, kelvin) == pytest.approx(1 + (LOSS - 1) * kelvin / 290.0, rel=1e-3)


@pytest.mark.parametrize("alpha", [0.02, 0.075, 0.2])
def test_attenuator_as_ideal_commutating_mixer(tmp_path, alpha):
    """A network that only changes sign with the LO folds every odd harmonic of its noise, while the
    reference keeps the first: its DSB factor is L (1 - 4 alpha / 3) / ((8 / pi^2) sinc^2(pi alpha))."""
    state = pad_state(tmp_path, 290 - 273.15)
    cross = noise.Groups(0.0, 0.0, 0.0, 0.0, 0.0)
    sinc = math.sin(math.pi * alpha) / (math.pi * alpha)
    expected = LOSS * (1 - 4 * alpha / 3) / (8 / math.pi ** 2 * sinc ** 2)
    assert noise.combine(state, cross, alpha, 290.0) == pytest.approx(expected, rel=1e-3)


def test_unknown_element_fails(tmp_path):
    (tmp_path / "pad.sp").write_text(PAD.format(celsius=27).replace("noisy=0", ""))
    subprocess.run(["ngspice", "-b", "pad.sp"], cwd=tmp_path, check=True, capture_output=True)
    with pytest.raises(noise.NoiseError):
        noise.read_state(tmp_path / "pad.raw", pad_groups, 1e6)


def test_missing_frequency_fails(tmp_path):
    pad_state(tmp_path, 27)
    with pytest.raises(noise.NoiseError):
        noise.read_state(tmp_path / "pad.raw", pad_groups, 2e6)


def test_switch_groups_follow_equation_12():
    """One switch per pair fully on at t1 and each switch half on at T/2, with F at T/2 twice F at t1."""
    on = noise.Groups(1.0, 0.0, 1.0, 0.0, 0.0)
    cross = noise.Groups(0.0, 0.0, 2 * 4.0, 0.0, 0.0)  # four switches of F = 2 share the T/2 state
    alpha = 0.1
    # per pair: 2 [ (3 - 4a)/6 F1^2 + a/6 (2 F1 Fx + 4 Fx^2) ] with F1 = 1/sqrt(2) and Fx = 2/sqrt(2) for each pair's share
    f1, fx = math.sqrt(0.5), math.sqrt(2.0)
    pair = 2 * ((3 - 4 * alpha) / 6 * f1 ** 2 + alpha / 6 * (2 * f1 * fx + 4 * fx ** 2))
    source = (1 - 4 * alpha / 3) * 1.0
    sinc = math.sin(math.pi * alpha) / (math.pi * alpha)
    expected = (source + 2 * pair) / (8 / math.pi ** 2 * sinc ** 2)
    assert noise.combine(on, cross, alpha, 290.0) == pytest.approx(expected, rel=1e-9)


# GROUPING BY NETS

CASES = Path(__file__).resolve().parents[1] / "cases"


def frozen_on(folder, netlist):
    """.noise of a small core and load at t1, with the bench's own frozen-state deck."""
    settings = {"header": CASES / "noise_devices.spice", "netlist": netlist, "vdd": 1.8, "range_volts": 1.8}
    deck = noise.frozen_deck(settings, "on", (1.8, 0.0, 1.8, 0.0), noise.NOISE.format(state="on"))
    (folder / "noise_on.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "noise_on.sp"], cwd=folder, check=True, capture_output=True)
    core, load = noise.bench_devices(netlist.read_text())
    return noise.read_state(folder / "noise_on.raw", noise.element_groups(core, load), 1e6)


def test_groups_hold_on_a_flat_extracted_core(tmp_path):
    (tmp_path / "schematic").mkdir()
    (tmp_path / "extracted").mkdir()
    schematic = frozen_on(tmp_path / "schematic", CASES / "noise_core_schematic.spice")
    extracted = frozen_on(tmp_path / "extracted", CASES / "noise_core_extracted.spice")
    for name in ("source", "rf_thermal", "switch_thermal", "switch_flicker", "load"):
        assert getattr(schematic, name) > 0
        assert getattr(extracted, name) == pytest.approx(getattr(schematic, name), rel=1e-6)


def test_devices_are_told_by_their_nets():
    core, load = noise.bench_devices((CASES / "noise_core_extracted.spice").read_text())
    groups = {device.path: noise.group(device, {one.path for one in load}) for device in core + load}
    assert sorted(path for path, found in groups.items() if found == "switch") == ["xcore.x0", "xcore.x12", "xcore.x4", "xcore.x8"]
    assert groups["xload.xrlp"] == groups["xload.xrln"] == "load"
    assert groups["xcore.x3"] == groups["xcore.x7"] == "rf"


@pytest.mark.parametrize("name, sources", [("schematic", ("xcore.xgm.s1", "xcore.xgm.s2")), ("extracted", ("xcore.xgm_s1", "xcore.xgm_s2"))])
def test_pair_drains_face_the_switches(name, sources):
    core, _ = noise.bench_devices((CASES / f"noise_core_{name}.spice").read_text())
    assert noise.pair_nets(core) == (("xcore.d1", sources[0]), ("xcore.d2", sources[1]))


def test_core_without_a_pair_fails():
    text = (CASES / "noise_core_extracted.spice").read_text().replace("X3 D1 RFP", "X3 D1 VB")
    core, _ = noise.bench_devices(text)
    with pytest.raises(noise.NoiseError):
        noise.pair_nets(core)


def test_netlist_without_the_core_fails():
    with pytest.raises(noise.NoiseError):
        noise.bench_devices((CASES / "noise_core_schematic.spice").read_text().replace("tansy_core", "other_core"))


# FROZEN STATES

PERIOD = 1 / noise.LO


def trapezoid(time, rise, fall, delay):
    """A gate of period PERIOD, 0 to 1.8 V, with full rise and fall times as given, rising at delay."""
    phase = ((time - delay) / PERIOD) % 1.0
    high = 0.5 - (rise + fall) / 2 / PERIOD
    up = np.clip(phase / (rise / PERIOD), 0, 1)
    down = np.clip((phase - rise / PERIOD - high) / (fall / PERIOD), 0, 1)
    return 1.8 * (up - down)


def gates(rise, fall):
    time = np.linspace(0, 40 * PERIOD, 40 * 2000 + 1)
    positive = trapezoid(time, rise, fall, 0.0)
    negative = trapezoid(time, rise, fall, PERIOD / 2)
    return time, {"loap": positive, "loan": negative, "lobp": negative, "lobn": positive}


@pytest.mark.parametrize("rise, fall", [(0.10, 0.06), (0.06, 0.10)])
def test_full_edges_in_both_orders(rise, fall):
    time, waves = gates(rise * PERIOD, fall * PERIOD)
    found = noise.edge_shares(time, waves, 5 * PERIOD, 35 * PERIOD, 1.8)
    assert found == pytest.approx((rise, fall), abs=2e-3)


def test_drain_levels_at_the_crossings():
    time, waves = gates(0.1 * PERIOD, 0.06 * PERIOD)
    # each drain dips by the square of its own pair's differential gate voltage, so it equals the
    # given level exactly where that pair crosses
    d1 = 0.62 + 0.05 * (waves["loap"] - waves["loan"]) ** 2
    d2 = 0.58 + 0.05 * (waves["lobn"] - waves["lobp"]) ** 2
    found = noise.drain_levels(time, waves, d1, d2, 5 * PERIOD, 35 * PERIOD)
    assert found == pytest.approx((0.62, 0.58), abs=2e-3)


def test_gates_that_never_cross_fail():
    time, waves = gates(0.1 * PERIOD, 0.06 * PERIOD)
    waves["loan"] = waves["loap"] + 0.5
    with pytest.raises(noise.NoiseError):
        noise.drain_levels(time, waves, waves["loap"], waves["lobp"], 5 * PERIOD, 35 * PERIOD)


def test_frozen_level_known_answer():
    gate = np.linspace(0, 1.8, 181)
    drain = np.clip(0.6 * gate - 0.3, 0, None)
    assert noise.frozen_level(gate, drain, 0.63) == pytest.approx(1.55, abs=1e-9)
    assert noise.frozen_level(gate, drain, 0.315) == pytest.approx(1.025, abs=1e-9)


@pytest.mark.parametrize("target", [1.26, 0.0])
def test_frozen_level_out_of_reach_fails(target):
    gate = np.linspace(0, 1.8, 181)
    drain = np.clip(0.6 * gate - 0.3, 0, None)
    with pytest.raises(noise.NoiseError):
        noise.frozen_level(gate, drain, target)


def test_state_checks():
    assert noise.check_state(190e-6, 200e-6, 0.2) == pytest.approx(0.95)
    with pytest.raises(noise.NoiseError):
        noise.check_state(170e-6, 200e-6, 0.2)
    with pytest.raises(noise.NoiseError):
        noise.check_state(200e-6, 200e-6, 0.09)
    with pytest.raises(noise.NoiseError):
        noise.check_state(0.0, 0.0, 0.2)


# COMBINATION

def test_swapped_states_fail():
    on = noise.Groups(1.0, 0.5, 1.0, 0.2, 0.3)
    cross = noise.Groups(0.01, 0.0, 8.0, 0.9, 0.6)
    assert noise.combine(on, cross, 0.08, 290.0) > 1
    with pytest.raises(noise.NoiseError):
        noise.combine(cross, on, 0.08, 290.0)


def test_edge_share_scales_the_reference():
    on = noise.Groups(1.0, 0.0, 0.0, 0.0, 0.0)
    cross = noise.Groups(0.0, 0.0, 0.0, 0.0, 0.0)
    narrow, wide = noise.combine(on, cross, 0.04, 290.0), noise.combine(on, cross, 0.08, 290.0)
    assert wide / narrow == pytest.approx((1 - 4 * 0.08 / 3) / (1 - 4 * 0.04 / 3) * (math.sin(math.pi * 0.04) / 0.04) ** 2 / (math.sin(math.pi * 0.08) / 0.08) ** 2, rel=1e-9)


# INPUTS

def test_truncated_noise_file_fails(tmp_path):
    pad_state(tmp_path, 27)
    whole = (tmp_path / "pad.raw").read_bytes()
    (tmp_path / "pad.raw").write_bytes(whole[: len(whole) * 2 // 3])
    with pytest.raises(noise.rawfile.RawError):
        noise.read_state(tmp_path / "pad.raw", pad_groups, 1e6)


def test_missing_environment_prints_no_figure(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main([]) != 0
    assert " = " not in capsys.readouterr().out
