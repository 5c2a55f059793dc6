import os
import shutil
import subprocess
from pathlib import Path

import pytest

from bluewell import junctions
from bluewell.model_bench import spiceinit
from bluewell.record import RecordError

CASES = Path(__file__).parent / "cases" / "junctions"
ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

HIERARCHY = """\
     1 : listing
     2 : .subckt bootstrap vdd vss in boot_top
     3 : xmprelease boost in vdd boot_top sg13_lv_pmos 1u 0.13u 1 1
     4 : xmnpull boost vdd vss vss sg13_lv_nmos 0.5u 0.13u 1 1
     5 : .ends bootstrap
     6 : .subckt sg13_lv_pmos d g s b
     7 : .ends sg13_lv_pmos
     8 : .subckt sg13_lv_nmos d g s b
     9 : .ends sg13_lv_nmos
    10 : xcell vdd 0 in top bootstrap
    11 : xload a 0 a 0 sg13_lv_nmos 1u 0.13u 1 1
"""
FLAT = """\
     3 : n.xcell.xmprelease.nsg13_lv_pmos xcell.boost in vdd top xcell.xmprelease:sg13g2_lv_pmos_psp w= 1e-06
     4 : n.xcell.xmnpull.nsg13_lv_nmos xcell.boost vdd 0 0 xcell.xmnpull:sg13g2_lv_nmos_psp w= 5e-07
    11 : n.xload.nsg13_lv_nmos a 0 a 0 xload:sg13g2_lv_nmos_psp w= 1e-06
    12 : .model xcell.xmprelease:sg13g2_lv_pmos_psp psp103va type=-1
"""


def read():
    return junctions.junctions(HIERARCHY, FLAT, cells=["bootstrap"])


def test_reads_every_junction_of_the_leaf_cells_only():
    found = read()
    terminals = {(junction.device, junction.terminal, junction.anode, junction.cathode) for junction in found
                 if not junctions.is_stress(junction)}
    assert terminals == {
        ("xmprelease", "drain", "xcell.boost", "top"),
        ("xmprelease", "source", "vdd", "top"),
        ("xmprelease", "well", "0", "top"),
        ("xmnpull", "drain", "0", "xcell.boost"),
        ("xmnpull", "source", "0", "0"),
    }
    assert junctions.counts(found) == {"bootstrap": 5}
    assert junctions.stress_pairs(found) == sorted([("in", "vdd"), ("in", "xcell.boost"), ("vdd", "xcell.boost"),
                                                    ("0", "vdd"), ("0", "xcell.boost")])


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_junction_wins_in_either_order(order):
    found = read()
    pairs = junctions.pairs(found)
    source, drain = pairs.index(("vdd", "top")), pairs.index(("xcell.boost", "top"))
    biases = {index: -1.0 for index in range(len(pairs))}
    biases[source], biases[drain] = (0.5, 0.2)[::order]
    largest, (across, junction), by_cell = junctions.forward_bias(found, biases)
    assert largest == across == pytest.approx(0.5)
    assert junction.terminal == ("source" if order == 1 else "drain")
    assert by_cell == {"bootstrap": pytest.approx(0.5)}


def test_the_script_saves_each_node_and_writes_each_pair():
    found = read()
    text = junctions.script(found, ["op"], "sleep")
    assert text.startswith("*ng_script\n.control\nsave ")
    assert "v(vdd)" in text.split("\n")[2] and "v(top)" in text.split("\n")[2]
    assert "vecmax(v(vdd) - v(top))" in text
    assert "vecmax(0 - v(top))" in text
    assert text.count("echo ") == len(junctions.pairs(found)) + len(junctions.stress_pairs(found))
    assert "vecmax(abs(v(in) - v(xcell.boost)))" in text
    assert "\nop\n" in text


@pytest.mark.parametrize(
    "flat, message",
    [
        ("no listing here\n", "not an ngspice listing"),
        ("     3 : n.xcell.xq1.nnpn xcell.c xcell.b 0 0 xcell.xq1:npn13g2_vbic w= 1\n", "no junction rule"),
        ("     3 : n.xcell.xm.nsg13_lv_nmos w=1\n", "no nodes and model"),
        ("     3 : r.xcell.r1 a b 1k\n", "no device"),
    ],
)
def test_a_garbled_netlist_fails(flat, message):
    with pytest.raises(RecordError, match=message):
        junctions.junctions(HIERARCHY, flat, cells=["bootstrap"])


def test_an_instance_of_no_subcircuit_fails():
    with pytest.raises(RecordError, match="names no subcircuit"):
        junctions.hierarchy("     1 : xcell a b missing_cell\n")


def test_no_junction_in_any_leaf_cell_fails():
    with pytest.raises(RecordError, match="no junction"):
        junctions.junctions(HIERARCHY, FLAT, cells=["core"])


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "did not finish"),
        ("0 0.1\n", "biases for 1 of"),
        ("0 0.1\n1 x\n", "expected `pair bias`"),
        ("0 0.1\n1\n", "expected `pair bias`"),
    ],
)
def test_missing_or_garbled_biases_fail(tmp_path, text, message):
    found = read()
    (tmp_path / "junctions_run.tsv").write_text(junctions.table(found))
    (tmp_path / "device_stress_run.txt").write_text("".join(f"{index} 1.0\n" for index in range(len(junctions.stress_pairs(found)))))
    if text is not None:
        (tmp_path / "junction_bias_run.txt").write_text(text)
    with pytest.raises(RecordError, match=message):
        junctions.figures(tmp_path, ["run"])


def test_a_garbled_table_fails(tmp_path):
    (tmp_path / "junctions_run.tsv").write_text("instance cell device terminal anode cathode\nxcell bootstrap xm drain 0\n")
    with pytest.raises(RecordError, match="fields"):
        junctions.figures(tmp_path, ["run"])


def test_ngspice_reports_a_junction_that_a_hand_list_missed(tmp_path):
    """The planted cell holds a PMOS whose p+ source sits at vdd in a well held 0.5 V below it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (CASES / "planted.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = deck.split("\n", 1)
    (tmp_path / "planted.sp").write_text(f"{title}\n.lib {MODELS / 'cornerMOSlv.lib'} mos_tt\n{body}")
    (tmp_path / ".spiceinit").write_text(spiceinit())
    done = subprocess.run(["ngspice", "-b", "planted.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    result = junctions.figures(tmp_path, ["run"])
    assert result["forward_bias_v"] == pytest.approx(0.5, abs=0.01)
    assert result["forward_bias_bootstrap_v"] == pytest.approx(0.5, abs=0.01)
    # the device outside every leaf cell, 0.6 V forward, is not read
    assert set(result) == {"forward_bias_v", "forward_bias_bootstrap_v", "device_stress_v", "device_stress_bootstrap_v"}
    # the PMOS's gate at the 1.2 V input against its drain pulled to vss
    assert result["device_stress_v"] == pytest.approx(1.2, abs=0.01)
    assert result["device_stress_bootstrap_v"] == pytest.approx(1.2, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_device_voltage_wins_in_either_order(order):
    found = read()
    stress = junctions.stress_pairs(found)
    values = {index: 0.1 for index in range(len(stress))}
    first, second = stress.index(("in", "xcell.boost")), stress.index(("vdd", "xcell.boost"))
    values[first], values[second] = (1.6, 0.9)[::order]
    (value, device), by_cell = junctions.device_stress(found, values)
    assert value == pytest.approx(1.6)
    assert max(by_cell.values()) == pytest.approx(1.6)
    assert device.terminal == ("gate-drain" if order == 1 else "drain-source")


def test_a_source_on_its_own_bulk_counts_as_zero_and_is_not_named_worst():
    found = read()
    biases = {index: -0.4 for index in range(len(junctions.pairs(found)))}
    largest, (across, junction), _ = junctions.forward_bias(found, biases)
    assert largest == 0.0
    assert across == pytest.approx(-0.4)
    assert junction.anode != junction.cathode


def test_resistors_in_series_with_a_capacitor_alone_are_found():
    flat = """\
     1 : r.xcell.xcboot.r1 xcell.boot_top xcell.xcboot.1 r=55m
     2 : c.xcell.xcboot.c1 xcell.xcboot.1 xcell.boot_bottom cmim_core l= 20
     3 : rsource source in 50
     4 : n.xcell.xm.nsg13_lv_nmos in gate xcell.boot_bottom 0 xcell.xm:sg13g2_lv_nmos_psp w= 1e-06
     5 : vsource source 0 0.6
"""
    assert junctions.open_resistors(flat) == ["r.xcell.xcboot.r1"]
    text = junctions.script(read(), ["op"], "sleep", ["r.xcell.xcboot.r1"])
    assert "alter @r.xcell.xcboot.r1[resistance] = 1e12\nop\n" in text
    assert "alter" not in junctions.script(read(), ["tran", "10p", "1n"], "run", ["r.xcell.xcboot.r1"])
