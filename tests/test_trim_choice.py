import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "trim.py"
spec = importlib.util.spec_from_file_location("trim", SCRIPT)
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)


def run(process, harmonic, forward=None):
    """A run whose codes 0 to 7 and the well at vdd have the given harmonics in dBc."""
    forward = forward or [0.1] * 9
    return process, f"{process} run", {code: {"harmonic": harmonic[code], "sfdr": 70.0, "forward": forward[code],
                                              "well": 0.6, "drift": 0.1, "image": -80.0, "bin": 1} for code in range(9)}


FLAT = [-90.0] * 9


def test_ties_go_to_the_highest_code():
    assert trim.choose([run("tt", FLAT)]) == {"tt": 7}


def test_a_clear_best_wins():
    harmonic = [-90.0, -90.0, -100.0, -90.0, -90.0, -90.0, -90.0, -90.0, -90.0]
    assert trim.choose([run("tt", harmonic)]) == {"tt": 2}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_run_of_a_process_decides(order):
    good = [-90.0, -100.0, -90.0, -90.0, -90.0, -90.0, -90.0, -90.0, -90.0]
    bad = [-90.0, -80.0, -90.0, -90.0, -90.0, -90.0, -90.0, -90.0, -90.0]
    runs = [run("ss", good), run("ss", bad)]
    assert trim.choose(runs if order == 0 else runs[::-1]) == {"ss": 7}


def test_forward_bias_excludes_a_code():
    harmonic = [-90.0] * 7 + [-70.0, -90.0]
    forward = [0.1] * 6 + [0.3, 0.1, 0.1]
    assert trim.choose([run("ff", harmonic, forward)]) == {"ff": 5}


def test_the_well_at_vdd_is_never_chosen():
    harmonic = [-80.0] * 8 + [-120.0]
    assert trim.choose([run("tt", harmonic)]) == {"tt": 7}


def test_missing_figure_fails():
    with pytest.raises(SystemExit):
        trim.per_code({"sfdr_c0": 70.0}, "tt run")


def test_a_wider_resolution_merges_codes():
    harmonic = [-90.0, -90.0, -98.0, -90.0, -90.0, -90.0, -90.0, -91.0, -90.0]
    assert trim.choose([run("tt", harmonic)], 3.0) == {"tt": 2}
    assert trim.choose([run("tt", harmonic)], 8.1) == {"tt": 7}


def test_plain_deck_includes_become_absolute():
    assert trim.absolute(".include sar_converting.sp") == f".include {trim.ROOT / 'benches' / 'sar_converting.sp'}"
    assert trim.absolute(".include ../spice/bluewell_sampler.spice") == f".include {trim.ROOT / 'spice' / 'bluewell_sampler.spice'}"
    assert trim.absolute("vpd pd 0 0") == "vpd pd 0 0"
