import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("power_split", ROOT / "scripts" / "power_split.py")
power_split = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power_split)

CHANNEL = (ROOT / "spice" / "bluewell_sampler.spice").read_text()
BLOCKS = list(power_split.BLOCKS.values())


def test_every_block_gets_its_own_sense_source():
    split = power_split.split_channel(CHANNEL)
    lines = split.splitlines()
    for block in BLOCKS:
        assert f"vsense_{block} vdd vdd_{block} 0" in lines
        assert sum(f" vdd_{block} " in f" {line} " for line in lines) == 2
    assert "xclock vdd_clock_gen vss clk pd" in split
    assert "xsequencer clk_gated pd track_enable well_enable bottom_release ready vdd_wake_sequencer vss" in split
    assert any(line.startswith("xanalog vdd vss ") for line in lines)


def test_continuation_lines_are_joined():
    split = power_split.split_channel(CHANNEL)
    assert not any(line.startswith("+") for line in split.splitlines())
    assert "bottom_release clk_gated sample_p sample_n common_p common_n sampler_analog" in split


def test_an_unmetered_vdd_user_fails():
    text = CHANNEL.replace(".ends sampler_analog", "xspare vdd vss spare_cell\n.ends sampler_analog")
    with pytest.raises(power_split.SplitError, match="xspare draws from vdd"):
        power_split.split_channel(text)


def test_a_missing_block_fails():
    text = "\n".join(line for line in CHANNEL.splitlines() if not line.startswith("xcm "))
    with pytest.raises(power_split.SplitError, match="xcm"):
        power_split.split_channel(text)


def test_a_block_with_two_supply_pins_fails():
    text = CHANNEL.replace("xcm vdd vss ibias_cm", "xcm vdd vss vdd")
    with pytest.raises(power_split.SplitError, match="2 vdd pins"):
        power_split.split_channel(text)


def test_the_bench_measures_every_block():
    assert power_split.bench_blocks(power_split.BENCH.read_text()) == set(BLOCKS)


def run_log(tmp_path, state, currents, total, ready, extra=""):
    folder = tmp_path / state
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"total_ua = {total}", f"ready_v = {ready}"] + [f"{block}_ua = {value}" for block, value in currents.items()]
    (folder / "run.log").write_text(extra + "\n".join(lines) + "\n")
    (folder / "cpu_minutes").write_text("1.0\n")


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(power_split, "BUILD", tmp_path)
    return tmp_path


def test_blocks_that_add_up_are_read(build):
    currents = {block: 10.0 * (index + 1) for index, block in enumerate(BLOCKS)}
    run_log(build, "awake", currents, sum(currents.values()), 1.2)
    result = power_split.read("awake")
    assert result["currents"] == currents
    assert result["total"] == pytest.approx(360.0)
    assert result["minutes"] == 1.0


def test_blocks_that_do_not_add_up_fail(build):
    currents = {block: 1.0 for block in BLOCKS}
    run_log(build, "asleep", currents, 9.0, 0.0)
    with pytest.raises(power_split.SplitError, match="add up to 8.0000 uA against 9.0000 uA"):
        power_split.read("asleep")


@pytest.mark.parametrize("state, ready", [("awake", 0.6), ("asleep", 1.32)])
def test_ready_in_the_wrong_state_fails(build, state, ready):
    currents = {block: 1.0 for block in BLOCKS}
    run_log(build, state, currents, 8.0, ready)
    with pytest.raises(power_split.SplitError, match="ready averages"):
        power_split.read(state)


def test_a_missing_block_figure_fails(build):
    currents = {block: 1.0 for block in BLOCKS[1:]}
    run_log(build, "awake", currents, 7.0, 1.2)
    with pytest.raises(power_split.SplitError, match=f"no {BLOCKS[0]}_ua"):
        power_split.read("awake")


def test_a_failed_measure_fails(build):
    currents = {block: 1.0 for block in BLOCKS}
    run_log(build, "awake", currents, 8.0, 1.2, extra=" .meas tran core avg i(x) failed!\n")
    with pytest.raises(power_split.SplitError, match="failed!"):
        power_split.read("awake")


def test_a_run_without_log_fails(build):
    with pytest.raises(power_split.SplitError, match="missing"):
        power_split.read("awake")
