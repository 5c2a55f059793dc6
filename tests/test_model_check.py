import pytest

from bluewell import model_bench
from bluewell.model_check import tightened

DECK = "title\n.include channel_fixture.sp\n.option method=gear reltol=1e-4\n.control\ntran 10p 1n\n.endc\n"


def test_solver_tightened_once():
    text = tightened(DECK)
    assert ".option method=gear reltol=1e-5\n" in text
    assert "reltol=1e-4" not in text


def test_deck_without_solver_line_fails():
    with pytest.raises(model_bench.BenchError):
        tightened(DECK.replace(".option method=gear reltol=1e-4\n", ""))


def test_deck_with_two_solver_lines_fails():
    with pytest.raises(model_bench.BenchError):
        tightened(DECK + ".option method=gear reltol=1e-4\n")
