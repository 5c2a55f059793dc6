import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("results_table", ROOT / "scripts/results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


def test_two_sided_row_takes_the_value_past_its_lower_limit():
    row = {"min": 80, "max": 150}
    assert results_table.least_margin(row, [69.4, 99.2]) == 69.4
    assert results_table.least_margin(row, [99.2, 69.4]) == 69.4


def test_two_sided_row_takes_the_value_nearest_its_upper_limit():
    row = {"min": 80, "max": 150}
    assert results_table.least_margin(row, [95.0, 145.0]) == 145.0
    assert results_table.least_margin(row, [145.0, 95.0]) == 145.0


def test_one_sided_rows():
    assert results_table.least_margin({"min": 54}, [74.7, 72.6]) == 72.6
    assert results_table.least_margin({"max": 3}, [1.2, 2.5]) == 2.5
