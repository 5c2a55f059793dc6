import math

import numpy as np
import pytest

from bluewell import bandwidth_figures
from bluewell.bandwidth import lowest, one_pole_bandwidth
from bluewell.record import RecordError

from synthetic import PERIOD, SUPPLY, bottom_wave, one_pole, record

LOW, HIGH = 1 / (32 * PERIOD), 77 / (32 * PERIOD)


def test_one_pole_recovers_the_corner():
    corner = 700e6
    gain = lambda frequency: 1 / math.sqrt(1 + (frequency / corner) ** 2)
    assert one_pole_bandwidth(gain(HIGH), gain(LOW), HIGH, LOW) == pytest.approx(corner, rel=1e-9)


def test_unattenuated_tone_fails():
    with pytest.raises(RecordError, match="not attenuated"):
        one_pole_bandwidth(1.0, 1.0, HIGH, LOW)


@pytest.mark.parametrize("values", [{"p_low": 550e6, "n_high": 900e6}, {"p_low": 900e6, "n_high": 550e6}])
def test_lowest_in_both_orders(values):
    name, value = lowest(values)
    assert value == 550e6 and values[name] == 550e6


def channel_record(corners):
    """Both segments of the bandwidth bench, each side following its own pole."""
    first, swap, second = 80 * PERIOD, 113.65 * PERIOD, 118 * PERIOD
    time = np.arange(0, 152 * PERIOD, 2e-12)
    tones = [(0.01, LOW), (0.01, HIGH)]
    columns = {"vdd": np.full_like(time, SUPPLY), "ready": np.where(time > 70 * PERIOD, SUPPLY, 0.0)}
    columns["bottom"] = bottom_wave(time, 76 * PERIOD)
    for side, (low_end, high_end) in (("p", ("low", "high")), ("n", ("high", "low"))):
        before = one_pole(time, tones, corners[f"{side}_{low_end}"])
        after = one_pole(time, tones, corners[f"{side}_{high_end}"])
        columns[f"sample_{side}"] = np.where(time < swap, before, after) + 0.6
        columns[f"common_{side}"] = np.full_like(time, 0.3)
    return record(time, columns), {"period": PERIOD, "t_first": first, "t_second": second}


@pytest.mark.parametrize("planted", ["p_low", "n_high", "p_high", "n_low"])
def test_planted_3db_on_one_side_and_one_end(planted):
    corners = {key: 900e6 for key in ("p_low", "p_high", "n_low", "n_high")}
    corners[planted] = 500e6
    rec, timeline = channel_record(corners)
    result = bandwidth_figures.figures(rec, timeline)
    assert result["bandwidth_mhz"] == pytest.approx(500, rel=0.01)
    assert result[f"bandwidth_{planted}_mhz"] == pytest.approx(500, rel=0.01)
    for key in corners.keys() - {planted}:
        assert result[f"bandwidth_{key}_mhz"] == pytest.approx(900, rel=0.02)
