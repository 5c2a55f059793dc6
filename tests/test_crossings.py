import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def core_log(code=7, resistance_p=None, resistance_n=None, forward_plate=0.10, boot_p=0.90, boot_n=0.95):
    resistance_p = resistance_p or [40.0] * 9
    resistance_n = resistance_n or [40.0] * 9
    found = {f"r_p_c{code}_v{k}": value for k, value in enumerate(resistance_p)}
    found.update({f"r_n_c{code}_v{k}": value for k, value in enumerate(resistance_n)})
    found.update({
        f"bow_p_c{code}": 0.2, f"bow_n_c{code}": 0.6, f"well_c{code}": 0.9,
        f"forward_plate_well_c{code}": forward_plate, "forward_gate_top_v": 0.02, "forward_supply_top_v": 0.05,
        "forward_bottom_plate_v": 0.04, "forward_boost_v": -0.2, "r_bottom_ohm": 20.0,
        "boot_level_p_v": boot_p, "boot_level_n_v": boot_n, "gate_fall_ps": 70.0, "gate_off_delay_ps": 60.0,
        "boot_charge_pct_3": 99.9, "boot_power_uw": 40.0,
    })
    return found


def test_core_figures_known_values():
    figures = crossings.core_figures(core_log(code=5))
    assert figures["trim_code"] == 5
    assert figures["bow_ohm"] == pytest.approx(0.4)
    assert figures["well_v"] == pytest.approx(0.9)
    assert figures["forward_v"] == pytest.approx(0.10)
    assert figures["boot_level_v"] == pytest.approx(0.90)


@pytest.mark.parametrize("high_side", ["p", "n"])
def test_core_figures_highest_resistance_from_either_side(high_side):
    high = [40.0] * 8 + [62.0]
    low = [45.0] * 9
    log = core_log(resistance_p=high if high_side == "p" else low, resistance_n=low if high_side == "p" else high)
    assert crossings.core_figures(log)["r_switch_ohm"] == pytest.approx(62.0)


@pytest.mark.parametrize("plate, expected", [(0.25, 0.25), (0.01, 0.05)])
def test_core_figures_largest_forward_bias(plate, expected):
    assert crossings.core_figures(core_log(forward_plate=plate))["forward_v"] == pytest.approx(expected)


@pytest.mark.parametrize("boot_p, boot_n", [(0.8, 0.9), (0.9, 0.8)])
def test_core_figures_lowest_boot_level(boot_p, boot_n):
    assert crossings.core_figures(core_log(boot_p=boot_p, boot_n=boot_n))["boot_level_v"] == pytest.approx(0.8)


def test_core_figures_missing_figure_fails():
    log = core_log()
    del log["forward_boost_v"]
    with pytest.raises(crossings.RunError, match="forward_boost_v"):
        crossings.core_figures(log)


def test_core_figures_two_codes_fail():
    log = core_log(code=7)
    log.update(core_log(code=6))
    with pytest.raises(crossings.RunError, match="2 trim codes"):
        crossings.core_figures(log)


def test_core_figures_no_code_fails():
    with pytest.raises(crossings.RunError, match="0 trim codes"):
        crossings.core_figures({"r_bottom_ohm": 20.0})


def test_plain_header_uses_typical_diodes_for_skewed_processes():
    header = "\n".join(crossings.header(crossings.Crossing("fs_test", "fs", "typ", 1.08, 100)))
    assert "mos_fs" in header and "dio_tt" in header and "res_typ" in header
    assert ".param process_id=4" in header and ".temp 100" in header and ".param vdd=1.08" in header


def test_failed_measure_voids_a_plain_run(tmp_path):
    bench = crossings.Bench("noise", "noise estimate", ["snr_db"], deck="benches/noise.sp")
    crossing = crossings.Crossing("sf_test", "sf", "typ", 1.2, 27)
    (tmp_path / "run.log").write_text("Error: measure  snr  when(WHEN) : out of interval\nsnr_db = 70.1\n")
    with pytest.raises(crossings.RunError, match="out of interval"):
        crossings.read_figures(crossing, bench, tmp_path)


def test_missing_figure_voids_a_plain_run(tmp_path):
    bench = crossings.Bench("noise", "noise estimate", ["snr_db", "noise_uv"], deck="benches/noise.sp")
    crossing = crossings.Crossing("sf_test", "sf", "typ", 1.2, 27)
    (tmp_path / "run.log").write_text("Warning: Dynamic gmin stepping failed\nsnr_db = 70.1\n")
    with pytest.raises(crossings.RunError, match="noise_uv"):
        crossings.read_figures(crossing, bench, tmp_path)


def test_operating_point_warnings_keep_a_plain_run(tmp_path):
    bench = crossings.Bench("noise", "noise estimate", ["snr_db"], deck="benches/noise.sp")
    crossing = crossings.Crossing("sf_test", "sf", "typ", 1.2, 27)
    (tmp_path / "run.log").write_text("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
                                      "Note: Transient op finished successfully\nsnr_db = 70.1\n")
    assert crossings.read_figures(crossing, bench, tmp_path)["snr_db"] == pytest.approx(70.1)
