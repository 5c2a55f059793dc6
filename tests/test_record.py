import numpy as np
import pytest

from bluewell import post, sfdr_figures
from bluewell.record import Record, RecordError
from bluewell.timeline import read_timeline

from synthetic import record, write


def test_reads_what_wrdata_writes(tmp_path):
    path = tmp_path / "bench.txt"
    path.write_text(" time a b\n 0.0 1.0 2.0\n 1e-9 1.5 2.5\n 2e-9 1.0 2.0\n")
    rec = Record.read(path)
    assert rec.at("a", 0.5e-9)[0] == pytest.approx(1.25)
    assert list(rec.crossings("a", 1.25, falling=True)) == pytest.approx([1.5e-9])
    assert list(rec.crossings("a", 1.25, falling=False)) == pytest.approx([0.5e-9])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "fewer than two"),
        (" time a\n 0 1\n 1e-9 x\n", "not a number"),
        (" time a\n 0 1\n 1e-9 1 2\n", "fields"),
        (" time a\n 1e-9 1\n 0 1\n", "backwards"),
        (" time a\n 0 nan\n 1e-9 1\n", "not finite"),
    ],
)
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "bench.txt"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        Record.read(path)


def test_missing_record_and_vector_fail(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        Record.read(tmp_path / "none.txt")
    rec = record(np.array([0.0, 1.0]), {"a": [0.0, 1.0]})
    with pytest.raises(RecordError, match="no vector b"):
        rec["b"]
    with pytest.raises(RecordError, match="outside"):
        rec.at("a", 2.0)


def test_timeline(tmp_path):
    path = tmp_path / "timeline.txt"
    path.write_text("period 4E-09\nt_wake 5.1E-08\n")
    assert read_timeline(path, ["period"]) == {"period": 4e-9, "t_wake": 5.1e-8}
    with pytest.raises(RecordError, match="no t_sine"):
        read_timeline(path, ["t_sine"])
    path.write_text("period four\n")
    with pytest.raises(RecordError, match="not a number"):
        read_timeline(path, ["period"])


def test_post_fails_on_a_missing_record(tmp_path, capsys):
    assert post.run("sfdr", sfdr_figures.figures, ["period"], folder=tmp_path) == 1
    assert "no such record" in capsys.readouterr().err


def test_edge_step_reads_only_the_steps_near_clock_edges():
    from bluewell.junctions import edge_step

    time = np.concatenate([np.arange(0, 1e-9, 50e-12), np.arange(1e-9, 1.4e-9, 8e-12), np.arange(1.4e-9, 3e-9, 50e-12)])
    clk = np.where((time > 1.2e-9) & (time < 3e-9), 1.2, 0.0)
    rec = record(time, {"clk": clk})
    assert edge_step(rec, window=150e-12) * 1e12 == pytest.approx(8)
    assert edge_step(rec, window=400e-12) * 1e12 == pytest.approx(50)
