from pathlib import Path

import numpy as np
import pytest

from measure.spectrum import MeasureError
from studies import headroom

ROOT = Path(__file__).resolve().parents[2]


def rows(heads):
    return [{"drop_v": 0.05 * index, "min_vds_gm_v": head, "gain_db": 12.0 + index} for index, head in enumerate(heads)]


def test_floor_interpolates_between_levels():
    drop, gain = headroom.floor(rows([0.2, 0.15, 0.08, 0.05]))
    assert drop == pytest.approx(0.05 + 0.05 * 5 / 7)
    assert gain == pytest.approx(13.0 + 5 / 7)


def test_floor_at_vdd_and_past_the_last_level():
    assert headroom.floor(rows([0.09, 0.05])) is None
    assert headroom.floor(rows([0.3, 0.2, 0.15]))[0] == pytest.approx(0.1)


def test_driver_puts_only_the_finals_on_the_rail():
    text = headroom.study_driver(ROOT)
    finals = [line.split() for line in text.splitlines() if line.startswith("XF")]
    assert len(finals) == 4
    assert all(fields[3] == "PBH" and fields[13] == "VGH" and fields[16] == "tansy_lodrv_final" for fields in finals)
    squarers = [line for line in text.splitlines() if line.startswith(("XSQ", "XPD", "XI", "XBIAS"))]
    assert squarers and not any("VGH" in line or "PBH" in line for line in squarers)
    assert "tansy_lodrv_level" not in text.split(".subckt study_lodrv")[1]


def test_driver_with_another_pullup():
    text = headroom.study_driver(ROOT, 8.0)
    assert ".subckt study_lodrv_final " in text
    assert "XMPW OUT IN VU VDD sky130_fd_pr__pfet_01v8 w=8 " in text
    assert sum(line.split()[16] == "study_lodrv_final" for line in text.splitlines() if line.startswith("XF")) == 4


def test_rail_steps_down_once_a_level():
    points = headroom.rail(1.8)[4:-1].split()
    levels = sorted({round(float(value), 4) for value in points[1::2]}, reverse=True)
    assert levels == pytest.approx([1.8 - 0.05 * index for index in range(headroom.LEVELS)])
    assert headroom.rail(1.8, 0.1) == "pwl(0.0000e+00 1.7000)"


def test_levels_read_a_known_wave():
    start, stop = headroom.windows(0.1)[0][2:]
    time = np.arange(0.0, stop + 1e-9, 20e-12)
    rf = 0.01 * np.sin(2 * np.pi * headroom.RF * time)
    plot = {"time": time, "vrf": rf, "vif": 0.03 * np.sin(2 * np.pi * (headroom.RF - headroom.LO) * time),
            "vgh": np.full_like(time, 1.7), "vcm": np.full_like(time, 0.9), "power": np.full_like(time, 1e-3),
            "vds_m1": 0.3 + 0.1 * np.cos(2 * np.pi * headroom.LO * time), "vds_m2": np.full_like(time, 0.35)}
    for name in ("d1", "d2"):
        plot[name] = plot["vds_m1"] + 0.2
    for name in ("loap", "loan", "lobp", "lobn"):
        plot[name] = 0.85 + 0.85 * np.sign(np.sin(2 * np.pi * headroom.LO * time))
    row = headroom.levels(plot, 0.1)[0]
    assert row["gain_db"] == pytest.approx(20 * np.log10(3), abs=0.01)
    assert row["min_vds_gm_v"] == pytest.approx(0.2, abs=1e-3)
    assert row["d1_dip_v"] == pytest.approx(0.4, abs=1e-3)
    assert row["gate_high_v"] == pytest.approx(1.7)


def test_levels_fail_on_a_short_run():
    time = np.arange(0.0, 1e-6, 20e-12)
    plot = {name: np.zeros_like(time) for name in ("vrf", "vif", "vgh", "vcm", "power", "vds_m1", "vds_m2", "d1", "d2",
                                                   "loap", "loan", "lobp", "lobn")}
    plot["time"] = time
    with pytest.raises(MeasureError):
        headroom.levels(plot)
