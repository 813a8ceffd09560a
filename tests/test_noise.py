import math
import subprocess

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
