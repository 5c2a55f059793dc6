import pytest

from bluewell import well_gain


@pytest.mark.parametrize("corner, expected", [
    ("tt", ["trimmed", "tied", "model"]),
    ("ss_cold", ["trimmed", "model"]),
    ("ss_hot", ["trimmed"]),
    ("ff_hot", ["trimmed"]),
])
def test_runs_of_each_corner(corner, expected):
    assert well_gain.runs(corner) == expected


def test_missing_corner_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert well_gain.main() == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_converting_deck_carries_the_converting_stand_in():
    text = well_gain.deck(well_gain.CONVERTING, "header.spice", "cells.spice", "* channel\n")
    assert "breference_p reference_p" in text and "vreference reference" not in text
    stress = well_gain.deck(well_gain.STRESS, "header.spice", "cells.spice", "* channel\n")
    assert "vreference reference" in stress and "breference_p" not in stress
    assert text.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]
