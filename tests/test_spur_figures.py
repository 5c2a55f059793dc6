import numpy as np
import pytest

import synthetic
from bluewell import post, spur_figures
from bluewell.record import RecordError
from synthetic import PERIOD, SUPPLY, record

STEP = 20e-12
TIMELINE = {"period": PERIOD, "t_first": 2 * PERIOD, "window": 32, "settle": 16}
NAMES = ["period", "t_first", "window", "settle"]
TEXT = "period 4e-9\nt_first 8e-9\nwindow 32\nsettle 16\n"


def sampler(spurs=None, windows=9, settling_error=0.0):
    """Held samples of a full-scale 7/16 sine; spurs maps a window to (bin, dBc) planted in its samples."""
    spurs = spurs or {}
    end = TIMELINE["t_first"] + windows * TIMELINE["window"] * PERIOD + PERIOD
    time = np.arange(0, end, STEP)
    bottom = np.where(np.mod(time - STEP / 2, PERIOD) < PERIOD / 2, SUPPLY, 0.0)
    falls = np.flatnonzero(bottom[:-1] > bottom[1:]) + 1
    held = np.zeros_like(time)
    for start, stop in zip(falls, [*falls[1:], time.size]):
        index = round(time[start] / PERIOD - 0.5)
        window, cycle = divmod(index - round(TIMELINE["t_first"] / PERIOD), TIMELINE["window"])
        value = 0.4 * np.sin(2 * np.pi * 7 / 16 * index + 0.3)
        planted = spurs.get(window, [])
        for spur, level in [planted] if isinstance(planted, tuple) else planted:
            value += 0.4 * 10 ** (level / 20) * np.cos(2 * np.pi * spur / 16 * index + 1.1)
        if cycle < TIMELINE["settle"]:
            value += settling_error
        held[start:stop] = value
    columns = {"vdd": np.full_like(time, SUPPLY), "bottom": bottom,
               "sample_p": 0.6 + held / 2, "common_p": np.full_like(time, 0.3),
               "sample_n": 0.6 - held / 2, "common_n": np.full_like(time, 0.3)}
    return record(time, columns)


def test_planted_spurs_by_code():
    result = spur_figures.figures(sampler({0: (5, -70), 7: (1, -80), 8: (2, -60)}), TIMELINE)
    assert result["sfdr_c0"] == pytest.approx(70, abs=0.05)
    assert result["spur_bin_c0"] == 5
    assert result["hd3_dbc_c0"] == pytest.approx(-70, abs=0.05)
    assert result["sfdr_c7"] == pytest.approx(80, abs=0.05)
    assert result["spur_bin_c7"] == 1
    assert result["image_dbc_c7"] == pytest.approx(-80, abs=0.05)
    assert result["sfdr_c8"] == pytest.approx(60, abs=0.05)
    assert result["sfdr_c3"] > 200


@pytest.mark.parametrize("spur, harmonic", [(5, -70), (3, -70), (1, None), (8, None)])
def test_harmonic_leaves_out_image_and_alternation(spur, harmonic):
    result = spur_figures.figures(sampler({4: (spur, -70)}), TIMELINE)
    if harmonic is None:
        assert result["harmonic_dbc_c4"] < -200
    else:
        assert result["harmonic_dbc_c4"] == pytest.approx(harmonic, abs=0.05)


@pytest.mark.parametrize("planted", [[(2, -70), (6, -80)], [(2, -80), (6, -70)]])
def test_harmonic_takes_the_larger_of_two(planted):
    result = spur_figures.figures(sampler({2: planted}), TIMELINE)
    assert result["harmonic_dbc_c2"] == pytest.approx(-70, abs=0.05)


@pytest.mark.parametrize("spurs", [{1: (3, -65), 2: (3, -75)}, {1: (3, -75), 2: (3, -65)}])
def test_each_window_keeps_its_own_code(spurs):
    result = spur_figures.figures(sampler(spurs), TIMELINE)
    assert result["sfdr_c1"] == pytest.approx(-spurs[1][1], abs=0.05)
    assert result["sfdr_c2"] == pytest.approx(-spurs[2][1], abs=0.05)


def test_settling_cycles_are_left_out():
    assert spur_figures.figures(sampler(settling_error=0.01), TIMELINE)["sfdr_c4"] > 200


def test_short_record_fails():
    with pytest.raises(RecordError):
        spur_figures.figures(sampler(windows=8), TIMELINE)


def test_missing_vector_fails():
    rec = sampler()
    del rec.columns["common_n"]
    with pytest.raises(RecordError):
        spur_figures.figures(rec, TIMELINE)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "spur.txt").write_text("time vdd bottom\n0 1.2 1.2\n1e-12 1.2 nonsense\n")
    (tmp_path / "timeline.txt").write_text(TEXT)
    assert post.run("spur", spur_figures.figures, NAMES, junctions=False, folder=tmp_path) == 1


@pytest.mark.parametrize("timeline, status", [(TEXT, 0), (TEXT.replace("settle 16\n", ""), 1)])
def test_missing_timeline_entry_fails(tmp_path, timeline, status):
    synthetic.write(tmp_path / "spur.txt", sampler())
    (tmp_path / "timeline.txt").write_text(timeline)
    assert post.run("spur", spur_figures.figures, NAMES, junctions=False, folder=tmp_path) == status
