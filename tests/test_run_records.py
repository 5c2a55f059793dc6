import numpy as np
import pytest

from bluewell import run_records
from bluewell.record import RecordError

from synthetic import PERIOD, SUPPLY, bottom_wave, record, write

TRIM_HEADER = "| Process | Run | " + " | ".join(f"code {code}" for code in range(8)) + " | well at vdd |"
TRIM_RULE = "|---" * 11 + "|"
CHOSEN = """## Chosen codes

| Process | Code | Worst harmonic (dBc) | Worst harmonic, well at vdd (dBc) | Worst SFDR (dB) | Worst forward bias (V) |
|---|---|---|---|---|---|
| tt | 7 | -76.0 | -79.1 | 69.3 | 0.153 |
"""


def trim_record(rows):
    return CHOSEN + "\n## SFDR in dB\n\n" + "\n".join([TRIM_HEADER, TRIM_RULE, *rows]) + "\n\n## Image in dBc\n"


def offset_run(tmp_path, values, extracted=True):
    spec = tmp_path / "bluewell_sampler" / "spec" / "offset"
    for number, value in enumerate(values, start=1):
        folder = spec / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"offset_mv = {value}\n")
        marker = "* core, extracted by Magic\n" if extracted else "* core\n"
        (folder / "cells.spice").write_text(marker + ".subckt core vdd vss\n.ends core\n")
    return spec


def test_offsets_in_sample_order(tmp_path):
    values = [0.01 * number for number in range(1, 31)]
    offset_run(tmp_path, values)
    found, source = run_records.offsets(tmp_path)
    assert found == pytest.approx(values)
    assert source == "extracted core"


def test_missing_offset_sample_fails(tmp_path):
    spec = offset_run(tmp_path, [0.1] * 30)
    (spec / "tt_sample_17" / "post.log").unlink()
    with pytest.raises(RecordError, match="no such log"):
        run_records.offsets(tmp_path)


def test_offset_sample_count_is_checked(tmp_path):
    offset_run(tmp_path, [0.1] * 29)
    with pytest.raises(RecordError, match="1 to 30"):
        run_records.offsets(tmp_path)


def test_offset_log_without_the_figure_fails(tmp_path):
    spec = offset_run(tmp_path, [0.1] * 30)
    (spec / "tt_sample_3" / "post.log").write_text("offset figures: fewer than two data lines\n")
    with pytest.raises(RecordError, match="no offset_mv"):
        run_records.offsets(tmp_path)


def test_garbled_figure_fails(tmp_path):
    spec = offset_run(tmp_path, [0.1] * 30)
    (spec / "tt_sample_5" / "post.log").write_text("offset_mv = 0.1.2\n")
    with pytest.raises(RecordError, match="not a number"):
        run_records.offsets(tmp_path)


@pytest.mark.parametrize("extracted, source", [(True, "extracted core"), (False, "schematic")])
def test_netlist_source(tmp_path, extracted, source):
    offset_run(tmp_path, [0.1], extracted)
    assert run_records.netlist_source(tmp_path / "bluewell_sampler/spec/offset/tt_sample_1") == source


def test_netlist_without_core_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt clock_gen vdd vss\n.ends\n")
    with pytest.raises(RecordError, match="no core"):
        run_records.netlist_source(tmp_path)


def test_missing_bench_run_fails(tmp_path):
    with pytest.raises(RecordError, match="no sfdr run at ss_cold"):
        run_records.spectrum(tmp_path, "ss_cold")


def test_trim_table_values_and_choice():
    row = "| ss | ss_cold_temp_0.0_vdd_1.08 | " + " | ".join(f"{70 + code}.5" for code in range(9)) + " |"
    text = trim_record([row])
    [(process, run, sfdr)] = run_records.trim_sfdr(text)
    assert (process, run) == ("ss", "ss_cold_temp_0.0_vdd_1.08")
    assert sfdr == pytest.approx([70.5 + code for code in range(9)])
    assert run_records.trim_choice(text) == {"tt": 7}


def test_trim_table_missing_section_fails():
    with pytest.raises(RecordError, match="no section 'SFDR in dB'"):
        run_records.trim_sfdr(CHOSEN)


def test_trim_table_short_row_fails():
    row = "| ss | ss_cold | " + " | ".join("70.0" for _ in range(8)) + " |"
    with pytest.raises(RecordError, match="10 cells where 11"):
        run_records.trim_sfdr(trim_record([row]))


def test_trim_table_garbled_cell_fails():
    row = "| ss | ss_cold | " + " | ".join("70.0" for _ in range(8)) + " | n/a |"
    with pytest.raises(RecordError, match="not a number"):
        run_records.trim_sfdr(trim_record([row]))


def test_trim_table_changed_columns_fail():
    row = "| ss | ss_cold | " + " | ".join("70.0" for _ in range(9)) + " |"
    text = trim_record([row]).replace("well at vdd", "tied")
    with pytest.raises(RecordError, match="columns"):
        run_records.trim_sfdr(text)


def sfdr_run(tmp_path, printed_sfdr, harmonic=1e-3):
    """An sfdr bench folder whose held samples carry HD3 at `harmonic` of the 0.2 V tone (57 cycles in 128)."""
    folder = tmp_path / "bluewell_sampler" / "spec" / "sfdr" / "tt"
    folder.mkdir(parents=True)
    # Half a step off the grid, so that no bottom edge falls on a time point and jitters by a step
    time = (np.arange(88000) + 0.5) * 10e-12
    phase = 2 * np.pi * 57 / (128 * PERIOD) * time
    signal = 0.2 * np.sin(phase) + 0.2 * harmonic * np.sin(3 * phase)
    columns = {"vdd": np.full_like(time, SUPPLY), "ready": np.where(time > 60 * PERIOD, SUPPLY, 0.0),
               "bottom": bottom_wave(time, 2 * PERIOD), "sample_p": 0.6 + signal / 2, "sample_n": 0.6 - signal / 2,
               "common_p": np.full_like(time, 0.3), "common_n": np.full_like(time, 0.3)}
    write(folder / "sfdr.txt", record(time, columns))
    (folder / "timeline.txt").write_text(f"period {PERIOD}\nt_record {80 * PERIOD}\n")
    (folder / "post.log").write_text(f"sfdr_db = {printed_sfdr}\n")
    (folder / "cells.spice").write_text(".subckt core vdd vss\n.ends core\n")


def test_spectrum_of_a_known_harmonic(tmp_path):
    sfdr_run(tmp_path, 60.0)
    data = run_records.spectrum(tmp_path, "tt")
    assert data["sfdr"] == pytest.approx(60.0, abs=0.01)
    assert data["level"][57] == 0
    assert data["frequency"][57] == pytest.approx(57 / (128 * PERIOD))
    assert data["source"] == "schematic"


def test_spectrum_against_a_different_printed_sfdr_fails(tmp_path):
    sfdr_run(tmp_path, 66.0)
    with pytest.raises(RecordError, match="printed"):
        run_records.spectrum(tmp_path, "tt")
