import math
import os

import pytest

from studies import trim_reach


def write_runs(folder, offsets, step=2.0, slew=0.05, skip=None):
    for sample, offset in enumerate(offsets, start=1):
        for code in trim_reach.CODES:
            if (sample, code) == skip:
                continue
            path = folder / f"tt_code_a_{float(code)}_sample_{sample}"
            path.mkdir()
            duty = offset + step * code
            path.joinpath("post.log").write_text(
                f"duty_err_a_ps = {duty}\ncross_a_share = 0.6\nduty_err_b_ps = {-offset / 2}\n"
                f"cross_b_share = 0.6\nslew_a_v_per_ps = {slew}\nslew_b_v_per_ps = {slew}\n")


def test_known_reach(tmp_path):
    offsets = [3.0, -1.0, 0.5, -2.5]
    write_runs(tmp_path, offsets)
    figures = trim_reach.reach(trim_reach.read_runs(tmp_path), sigma_vth_pair=0.005)
    assert figures["samples"] == 4
    assert figures["reach_down_a_ps"] == pytest.approx(8.0)
    assert figures["reach_up_a_ps"] == pytest.approx(6.0)
    assert figures["switch_sigma_a_ps"] == pytest.approx(0.2)
    chain = figures["duty_sigma_a_ps"]
    assert figures["total_sigma_a_ps"] == pytest.approx(math.hypot(chain, 0.2))
    # +3 ps needs the codes below 0 (8 ps), -2.5 ps those above (6 ps)
    assert figures["worst_offset_to_range"] == pytest.approx(2.5 / 6.0)
    assert figures["worst_sample"] == 4
    assert figures["duty_sigma_b_ps"] == pytest.approx(chain / 2)


def test_worst_is_found_in_either_order(tmp_path):
    write_runs(tmp_path, [-2.5, 3.0])
    figures = trim_reach.reach(trim_reach.read_runs(tmp_path), sigma_vth_pair=0.005)
    assert figures["worst_offset_to_range"] == pytest.approx(2.5 / 6.0)
    assert figures["worst_sample"] == 1


def test_missing_code_fails(tmp_path):
    write_runs(tmp_path, [1.0, 2.0], skip=(2, 3))
    with pytest.raises(ValueError):
        trim_reach.reach(trim_reach.read_runs(tmp_path), sigma_vth_pair=0.005)


def test_trim_that_runs_backwards_fails(tmp_path):
    write_runs(tmp_path, [1.0, 2.0], step=-1.0)
    with pytest.raises(ValueError):
        trim_reach.reach(trim_reach.read_runs(tmp_path), sigma_vth_pair=0.005)


def test_run_without_figures_fails(tmp_path):
    write_runs(tmp_path, [1.0, 2.0])
    (tmp_path / "tt_code_a_0.0_sample_1" / "post.log").write_text("lodrv: a gate does not switch\n")
    assert trim_reach.main([str(tmp_path)]) != 0


def bench_folder(root, netlists):
    """The bench's folder of runs as signoff lays it out, with the given netlists beside it."""
    folder = root / "spec" / "lodrv"
    folder.mkdir(parents=True)
    (root / "netlists").mkdir()
    for name, first_line in netlists.items():
        (root / "netlists" / name).write_text(first_line + "\n")
    return folder


def test_main_names_the_netlists(tmp_path, capsys):
    bench = bench_folder(tmp_path, {"tansy_core.schematic.spice": "* tansy_core"})
    write_runs(bench, [1.0, -2.0])
    assert trim_reach.main([str(bench)]) == 0
    out = capsys.readouterr().out
    assert "netlists: tansy_core schematic" in out
    assert "worst_offset_to_range = 0.3333" in out


def test_main_without_netlists_fails(tmp_path):
    write_runs(tmp_path, [1.0, -2.0])
    assert trim_reach.main([str(tmp_path)]) != 0


def test_kit_sigma_of_the_switch():
    # the kit's nfet_01v8 at W 4 um, L 0.25 um: 3.356 mV um / 1 um times its size factors
    sigma = trim_reach.kit_sigma_vth(4.0, 0.25, os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert sigma == pytest.approx(3.356e-3 * 1.248 * 1.02625 * 1.055, rel=1e-3)


def test_extracted_netlist_is_named(tmp_path):
    folder = bench_folder(tmp_path, {"tansy_core.spice": "* tansy_core, extracted by Magic",
                                     "tansy_lodrv.schematic.spice": "* tansy_lodrv"})
    assert trim_reach.netlists(folder) == "tansy_core extracted, tansy_lodrv schematic"
    (tmp_path / "netlists" / "tansy_core.spice").write_text("* tansy_core\n")
    with pytest.raises(ValueError):
        trim_reach.netlists(folder)
