import numpy as np
import pytest

from bluewell import offset_figures, post
from bluewell.record import RecordError

from synthetic import PERIOD, SUPPLY, bottom_wave, record, write

STEP = 20e-12
START = 2 * PERIOD
T_RECORD = 6 * PERIOD


def offset_record(values, side="sample_p"):
    """Bottom falls mid-period from START; after fall k the held differential is values[k], placed on one plate."""
    time = np.arange(0, START + (len(values) + 0.6) * PERIOD, STEP)
    bottom = bottom_wave(time, START)
    falls = np.flatnonzero(bottom[:-1] > bottom[1:]) + 1
    held = np.zeros_like(time)
    for index, start in enumerate(falls[: len(values)]):
        held[start:] = values[index]
    sign = {"sample_p": 1, "common_p": -1, "sample_n": -1, "common_n": 1}[side]
    columns = {"vdd": np.full_like(time, SUPPLY), "bottom": bottom,
               "sample_p": np.full_like(time, 0.6), "common_p": np.full_like(time, 0.3),
               "sample_n": np.full_like(time, 0.6), "common_n": np.full_like(time, 0.3)}
    columns[side] = columns[side] + sign * held
    return record(time, columns)


def test_mean_of_the_first_samples_after_the_record_start():
    # falls 0 to 3 come before T_RECORD; 4 to 7 are averaged; 8 and 9 lie beyond the count
    values = [5e-3] * 4 + [0.1e-3, 0.2e-3, 0.3e-3, 0.4e-3] + [9e-3, 9e-3]
    result = offset_figures.figures(offset_record(values), {"t_record": T_RECORD})
    assert result["offset_mv"] == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("side", ["sample_p", "common_p", "sample_n", "common_n"])
def test_sign_follows_the_differential(side):
    values = [0.0] * 4 + [-0.3e-3] * 6
    result = offset_figures.figures(offset_record(values, side), {"t_record": T_RECORD})
    assert result["offset_mv"] == pytest.approx(-0.3, abs=1e-9)


def test_too_few_samples_fail():
    values = [0.0] * 4 + [0.1e-3] * 3
    with pytest.raises(RecordError):
        offset_figures.figures(offset_record(values), {"t_record": T_RECORD})


def test_garbled_record_fails(tmp_path, capsys):
    write(tmp_path / "offset.txt", offset_record([0.0] * 10))
    (tmp_path / "timeline.txt").write_text(f"period {PERIOD}\nt_record {T_RECORD}\n")
    text = (tmp_path / "offset.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "offset.txt").write_text("\n".join(text) + "\n")
    assert post.run("offset", offset_figures.figures, ["period", "t_record"], junctions=False, folder=tmp_path) == 1


def test_missing_timeline_fails(tmp_path):
    write(tmp_path / "offset.txt", offset_record([0.0] * 10))
    assert post.run("offset", offset_figures.figures, ["period", "t_record"], junctions=False, folder=tmp_path) == 1


def test_clean_run_prints_the_figure(tmp_path, capsys):
    write(tmp_path / "offset.txt", offset_record([0.0] * 4 + [0.12e-3] * 6))
    (tmp_path / "timeline.txt").write_text(f"period {PERIOD}\nt_record {T_RECORD}\n")
    assert post.run("offset", offset_figures.figures, ["period", "t_record"], junctions=False, folder=tmp_path) == 0
    assert capsys.readouterr().out.strip() == "offset_mv = 0.12"
