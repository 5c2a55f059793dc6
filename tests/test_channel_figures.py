import numpy as np
import pytest

from bluewell import channel_figures
from bluewell.well_gain import tie_well
from bluewell.record import RecordError

from synthetic import PERIOD, SUPPLY, record

STEP = 20e-12
TRACK_LAG = 100e-12  # track follows the clock, so bottom falls this much before it
WAKE, READY_EDGE = 10.4 * PERIOD, 84  # pd falls mid low phase; ready rises 100 ps after edge 84
TIMELINE = {"period": PERIOD, "t_wake": WAKE, "t_step": 150.65 * PERIOD, "t_sine": 154.65 * PERIOD, "t_sleep": 192.75 * PERIOD}


def channel(errors=None, early=0, well_drift=0.0):
    """A channel record whose held samples equal the source at each bottom fall plus planted errors."""
    errors = errors or {}
    time = np.arange(0, 200 * PERIOD, STEP)
    clk = np.where(np.mod(time - STEP / 2, PERIOD) < PERIOD / 2, SUPPLY, 0.0)
    ready_time = READY_EDGE * PERIOD + 100e-12
    pd = np.where((time > WAKE) & (time < TIMELINE["t_sleep"]), 0.0, SUPPLY)
    ready = np.where((time > ready_time) & (time < TIMELINE["t_sleep"]), SUPPLY, 0.0)
    sampling = (time > ready_time - early * PERIOD) & (time < TIMELINE["t_sleep"])
    bottom = np.where(sampling, clk, SUPPLY)

    sine = np.sin(2 * np.pi * (time - TIMELINE["t_sine"]) / (32 * PERIOD) - np.pi / 2)
    level = np.where(time < TIMELINE["t_step"], 0.4, -0.4)
    differential = np.where(time < TIMELINE["t_sine"], level, 0.4 * sine)
    source_p, source_n = 0.6 + differential / 2, 0.6 - differential / 2

    falls = np.flatnonzero(bottom[:-1] > bottom[1:]) + 1
    held = np.full_like(time, 0.4)
    for index, (start, end) in enumerate(zip(falls, [*falls[1:], time.size])):
        held[start:end] = differential[start] + errors.get(index, 0.0)
    boot = np.where(time < ready_time + 50 * PERIOD, 0.99, 1.0) * SUPPLY
    well = 0.6 + well_drift * np.clip((time - ready_time) / (64 * PERIOD), 0, 1)
    track = np.where(np.mod(time - STEP / 2 - TRACK_LAG, PERIOD) < PERIOD / 2, SUPPLY, 0.0)
    columns = {
        "vdd": np.full_like(time, SUPPLY), "clk": clk, "pd": pd, "ready": ready, "bottom": bottom, "track": track,
        "sample_p": 0.3 + held / 2, "common_p": np.full_like(time, 0.3),
        "sample_n": 0.3 - held / 2, "common_n": np.full_like(time, 0.3),
        "source_p": source_p, "source_n": source_n,
        "boot_top_p": boot, "boot_bottom_p": np.zeros_like(time), "boot_top_n": np.full_like(time, SUPPLY), "boot_bottom_n": np.zeros_like(time), "well": well,
    }
    return record(time, columns)


def test_clean_channel():
    result = channel_figures.figures(channel(), TIMELINE)
    assert result["ready_cycles"] == READY_EDGE - 10  # edges 11 to 84
    assert result["early_samples"] == 0
    assert result["first_sample_error_mv"] == pytest.approx(0, abs=1e-6)
    assert result["held_error_mv"] < 0.5  # the source moves during the hold delay
    assert result["boot_charge_pct"] == pytest.approx(99, abs=1e-6)
    assert result["clock_to_bottom_ps"] == pytest.approx(0, abs=1e-3)
    assert result["track_ns"] == pytest.approx(1e9 * PERIOD / 2, abs=1e-6)


@pytest.mark.parametrize("drift", [2e-3, -2e-3])
def test_well_settling(drift):
    assert channel_figures.figures(channel(well_drift=drift), TIMELINE)["well_settle_mv"] == pytest.approx(2, abs=1e-3)


def test_planted_first_sample_error():
    assert channel_figures.figures(channel({0: 3e-4}), TIMELINE)["first_sample_error_mv"] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("errors", [{80: 2e-3, 90: -5e-3}, {80: -5e-3, 90: 2e-3}])
def test_held_error_is_the_largest_in_either_order(errors):
    assert channel_figures.figures(channel(errors), TIMELINE)["held_error_mv"] == pytest.approx(5, abs=0.5)


def test_step_residue():
    rec = channel({67: 1e-3})  # first sample after the step
    assert channel_figures.figures(rec, TIMELINE)["step_residue_mv"] == pytest.approx(1, abs=1e-6)


def test_early_samples_are_counted():
    assert channel_figures.figures(channel(early=3), TIMELINE)["early_samples"] == 3


def test_late_ready_fails_clearly():
    late = dict(TIMELINE, t_step=100 * PERIOD)
    with pytest.raises(RecordError, match="after the input step"):
        channel_figures.figures(channel(), late)


def test_tie_well_moves_only_the_core_well():
    channel_text = "xwell vdd vss ibias_well pd trim2 trim1 trim0 well_enable well vref_cm well_bias\n" \
        "xcore vdd vss in_p in_n gate_p gate_n track_b bottom vcm well sample_p sample_n common_p common_n core\n"
    tied = tie_well(channel_text)
    assert "vcm vdd sample_p" in tied and "well_enable well vref_cm" in tied
    with pytest.raises(RecordError):
        tie_well("xwell vdd vss well\n")
