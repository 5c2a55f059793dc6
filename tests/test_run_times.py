import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import run_times  # noqa: E402

HEADER = "pid\tcommand\tfolder\tcpu_s\n"


def test_sums_each_run_and_each_bench(tmp_path):
    path = tmp_path / "cpu.tsv"
    path.write_text(HEADER + "1\tngspice\tbuild/signoff/sampler/spec/sfdr/tt\t600\n"
                    "2\tngspice\tbuild/signoff/sampler/spec/sfdr/ss_cold\t480\n"
                    "3\tngspice\tbuild/signoff/sampler/spec/well_gain/tt/trimmed\t540\n"
                    "4\tngspice\tbuild/signoff/sampler/spec/well_gain/tt/tied\t60\n")
    found = run_times.runs(run_times.read(path))
    assert found[("sampler", "spec", "sfdr")] == {"tt": 600, "ss_cold": 480}
    assert found[("sampler", "spec", "well_gain")] == {"tt": 600}
    text = run_times.table(found)
    assert "| sampler | spec sfdr | 2 | 8.0 to 10.0 | 18.0 |" in text
    assert "| sampler | spec well_gain | 1 | 10.0 | 10.0 |" in text
    assert text.splitlines()[-1] == "| all | | | | 28.0 |"


@pytest.mark.parametrize("text", ["", "pid command\n", HEADER + "1\tngspice\tbuild/x\n"])
def test_a_missing_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "cpu.tsv"
    if text:
        path.write_text(text)
    with pytest.raises(ValueError):
        run_times.read(path)
