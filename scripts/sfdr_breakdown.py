#!/usr/bin/env python3
"""Variants of the sfdr bench that break its SFDR down by mechanism (diagnostics, outside CI)."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bluewell import junctions  # noqa: E402
from bluewell.record import Record, RecordError  # noqa: E402
from bluewell.sampling import bottom_falls, held, supply_level  # noqa: E402
from bluewell.spectrum import power_spectrum, sfdr_db, spur_bin  # noqa: E402
from bluewell.timeline import read_timeline  # noqa: E402
from bluewell.well_gain import CHANNEL, laid_in, spiceinit  # noqa: E402

BUILD = ROOT / "build" / "breakdown"
RECORD = 128
TIMEOUT = 3600

CONFIG = """include = "signoff/bluewell_sampler.limits.toml"
name = "sfdr_breakdown"

[spice]
options = "method=gear reltol=1e-4"

[[cell]]
name = "clock_gen"
schematic = "build/xschem/clock_gen.spice"

[[cell]]
name = "bootstrap"
schematic = "build/xschem/bootstrap.spice"

[[cell]]
name = "core"
schematic = "build/xschem/core.spice"

[[cell]]
name = "well_bias"
schematic = "build/xschem/well_bias.spice"

[[cell]]
name = "cm_buffer"
schematic = "build/xschem/cm_buffer.spice"

[[cell]]
name = "bias_gen"
schematic = "build/xschem/bias_gen.spice"
"""

BENCH = """
[[bench]]
name = "{name}"
command = "python3 scripts/sfdr_breakdown.py --variant {name}"
cell = ["clock_gen", "bootstrap", "core", "well_bias", "cm_buffer", "bias_gen"]
minutes = 45
"""


# DECK EDITS

def replace(text, old, new, count=1):
    found = text.count(old)
    if found != count:
        raise RecordError(f"expected {count} of {old!r} in the deck, found {found}")
    return text.replace(old, new)


def substitute(text, pattern, new, count=1):
    result, found = re.subn(pattern, new, text, flags=re.M)
    if found != count:
        raise RecordError(f"expected {count} match of {pattern!r} in the deck, found {found}")
    return result


def short_settle(deck):
    """Wake steps at 3, 6 and 30 edges in place of 15, 31 and 71, and 128 samples from 36 periods."""
    deck = replace(deck, "15*period + wake_delay", "3*period + wake_delay")
    deck = replace(deck, "31*period + wake_delay", "6*period + wake_delay")
    deck = replace(deck, "71*period + wake_delay", "30*period + wake_delay")
    deck = replace(deck, "t_record={t_clock+80*period}", "t_record={t_clock+36*period}")
    return replace(deck, "t_end={t_clock+212*period}", "t_end={t_clock+168*period}")


def tone(cycles):
    def edit(deck):
        return replace(deck, "f_input={57/(128*period)}", f"f_input={{{cycles}/(128*period)}}")
    return edit


def code(value):
    def edit(deck):
        return substitute(deck, r"^\.param trim_code = .*$", f".param trim_code = {value}")
    return edit


def well_at_vdd(deck):
    return substitute(deck, r"^(xcore(?: \S+){9}) well ", r"\1 vdd ")


def source_ohm(value):
    def edit(deck):
        deck = replace(deck, "rsource_p source_p in_p 50", f"rsource_p source_p in_p {value}")
        return replace(deck, "rsource_n source_n in_n 50", f"rsource_n source_n in_n {value}")
    return edit


def pmos_off(deck):
    """Both PMOS switches held off by a gate at vdd. Their junctions stay."""
    return substitute(deck, r"^(xcore(?: \S+){6}) track_b ", r"\1 vdd ")


def sar_fixed(deck):
    """The stand-in SAR drives both plates to 0.6 V in every hold, so no plate level alternates."""
    return replace(deck, "vreference reference 0 pulse(0.4 0.8 {t_clock+period/2} 60p 60p {period-60p} {2*period})",
                   "vreference reference 0 0.6")


def tolerance(reltol, max_step):
    def edit(deck):
        deck = substitute(deck, r"^\.option method=gear reltol=1e-4$", f".option method=gear reltol={reltol}")
        return replace(deck, "tran 10p $&t_end 0 25p", f"tran 10p $&t_end 0 {max_step}")
    return edit


def ideal_gate(deck):
    """Each switch gate driven at the input plus a fixed level during track (a B source, diagnostic).

    The level is clipped at the bootstrap's own gate, so the switch still turns on and off at the
    bootstrap's edges. The bootstrap drives a copy of the switch gate from a copy of the input.
    """
    for side in ("p", "n"):
        deck = replace(deck, f"xboot_{side} vdd vss in_{side} track track_b hold gate_{side} bootstrap",
                       f"xboot_{side} vdd vss in_{side} track track_b hold boot_gate_{side} bootstrap\n"
                       f"bgate_{side} gate_{side} vss v = v(in_{side}) + min(v(boot_gate_{side}) - v(in_{side}), {{gate_level}})\n"
                       f"ecopy_{side} copy_{side} vss in_{side} vss 1\n"
                       f"xload_{side} copy_{side} boot_gate_{side} copy_{side} vss sg13_lv_nmos w=34u l=0.13u ng=10 m=1")
    return replace(deck, ".param period=4n", ".param period=4n\n.param gate_level=0.95")


def fast_gate(deck):
    """Each switch gate at the input plus a fixed level, switched by the track phase (a B source, diagnostic).

    This removes the bootstrap's turn-on delay as well as its level errors. The bootstrap
    drives a copy of the switch gate from a copy of the input.
    """
    for side in ("p", "n"):
        deck = replace(deck, f"xboot_{side} vdd vss in_{side} track track_b hold gate_{side} bootstrap",
                       f"xboot_{side} vdd vss in_{side} track track_b hold boot_gate_{side} bootstrap\n"
                       f"bgate_{side} gate_{side} vss v = v(in_{side}) * v(track) / {{vdd}} + {{gate_level}} * v(track) / {{vdd}}\n"
                       f"ecopy_{side} copy_{side} vss in_{side} vss 1\n"
                       f"xload_{side} copy_{side} boot_gate_{side} copy_{side} vss sg13_lv_nmos w=34u l=0.13u ng=10 m=1")
    return replace(deck, ".param period=4n", ".param period=4n\n.param gate_level=0.89")


def core_edit(pattern, new, count=2):
    def edit(netlist):
        return substitute(netlist, pattern, new, count)
    return edit


NO_JUNCTION = "as=1e-18 ad=1e-18 ps=1e-12 pd=1e-12"
NMOS_SWITCH = r"^(XMNswitch_[pn] .* sg13_lv_nmos w=\S+ l=\S+ ng=\S+ m=1)$"
PMOS_SWITCH = r"^(XMPswitch_[pn] .* sg13_lv_pmos w=\S+ l=\S+ ng=\S+ m=1)$"


# VARIANTS: (label when an ideal element stands in, deck edits, netlist edits)

VARIANTS = {
    "sfdr_full": (None, [], []),
    "well_vdd": (None, [well_at_vdd], []),
    **{f"code{c}": (None, [code(c)], []) for c in range(8)},
    "tone3": (None, [tone(3)], []),
    "tone29": (None, [tone(29)], []),
    "sar_fixed": ("stand-in SAR at a fixed 0.6 V", [sar_fixed], []),
    "source0": ("zero source impedance", [source_ohm("1m")], []),
    "no_junction": ("switch pair junction areas zeroed", [],
                    [core_edit(NMOS_SWITCH, rf"\1 {NO_JUNCTION}"), core_edit(PMOS_SWITCH, rf"\1 {NO_JUNCTION}")]),
    "no_nmos_junction": ("NMOS switch junction areas zeroed", [], [core_edit(NMOS_SWITCH, rf"\1 {NO_JUNCTION}")]),
    "no_pmos_junction": ("PMOS switch junction areas zeroed", [], [core_edit(PMOS_SWITCH, rf"\1 {NO_JUNCTION}")]),
    "pmos_off": ("PMOS switches held off", [pmos_off], []),
    "ideal_gate": ("ideal gate drive", [ideal_gate], []),
    "fast_gate": ("ideal gate drive switched by the track phase", [fast_gate], []),
    "floor": (None, [tolerance("5e-5", "12.5p")], []),
    # shorter settle, used for the first runs at tt and ss_cold
    "short_ref": (None, [short_settle], []),
    "short_well_vdd": (None, [short_settle, well_at_vdd], []),
    "short_sar_fixed": ("stand-in SAR at a fixed 0.6 V", [short_settle, sar_fixed], []),
    "short_source0": ("zero source impedance", [short_settle, source_ohm("1m")], []),
    "short_no_junction": ("switch pair junction areas zeroed", [short_settle],
                          [core_edit(NMOS_SWITCH, rf"\1 {NO_JUNCTION}"), core_edit(PMOS_SWITCH, rf"\1 {NO_JUNCTION}")]),
    "short_pmos_off": ("PMOS switches held off", [short_settle, pmos_off], []),
    "short_ideal_gate": ("ideal gate drive", [short_settle, ideal_gate], []),
}


def pair_sizes(nmos_um, pmos_um):
    """The switch pair resized, fingers kept near 3.4 um for the NMOS and 2 um for the PMOS."""
    nmos_fingers = max(1, round(nmos_um / 3.4))
    pmos_fingers = max(1, round(pmos_um / 2))
    return [core_edit(r"^(XMNswitch_[pn] .* sg13_lv_nmos) w=\S+ l=(\S+) ng=\S+", rf"\1 w={nmos_um}u l=\2 ng={nmos_fingers}"),
            core_edit(r"^(XMPswitch_[pn] .* sg13_lv_pmos) w=\S+ l=(\S+) ng=\S+", rf"\1 w={pmos_um}u l=\2 ng={pmos_fingers}")]


def sized_variant(name):
    """Names like wn34_wp16, wn34_wp16_well_vdd or wn28_wp16_code5 resize the pair for a sizing run."""
    match = re.fullmatch(r"wn(\d+)_wp(\d+)(?:_(well_vdd|code[0-7]))?", name)
    if not match:
        return None
    nmos_um, pmos_um, well = int(match.group(1)), int(match.group(2)), match.group(3)
    edits = [] if not well else [well_at_vdd] if well == "well_vdd" else [code(int(well[4:]))]
    return (None, edits, pair_sizes(nmos_um, pmos_um))


def netlist_core(netlist, edits):
    """Apply edits to the core subcircuit alone."""
    match = re.search(r"(?ms)^\.subckt core .*?^\.ends", netlist)
    if not match:
        raise RecordError("no core subcircuit in the netlist")
    core = match.group(0)
    for edit in edits:
        core = edit(core)
    return netlist[:match.start()] + core + netlist[match.end():]


DIAGNOSTIC_NODES = {"in_p": "in_p", "in_n": "in_n", "well": "xdut.well", "vcm": "xdut.vcm", "gate_p": "xdut.gate_p",
                    "gate_n": "xdut.gate_n", "boot_top_p": "xdut.xboot_p.boot_top", "boot_bottom_p": "xdut.xboot_p.boot_bottom",
                    "boot_top_n": "xdut.xboot_n.boot_top", "boot_bottom_n": "xdut.xboot_n.boot_bottom"}


def diagnostic_nodes(body):
    """The sfdr deck saving and writing the inner nodes that the breakdown reads, beside the bench's own."""
    saves = " ".join(f"v({node})" for node in DIAGNOSTIC_NODES.values())
    lets = "\n".join(f"let {name} = v({node})" for name, node in DIAGNOSTIC_NODES.items() if name != node)
    body = replace(body, "listing > netlist.txt", f"save {saves}\nlisting > netlist.txt")
    body = replace(body, "wrdata sfdr.txt", f"{lets}\nwrdata sfdr.txt {' '.join(DIAGNOSTIC_NODES)}")
    return body


def build_deck(name, header, netlist_path, folder):
    label, deck_edits, netlist_edits = VARIANTS.get(name) or sized_variant(name)
    channel = CHANNEL.read_text()
    bench = ROOT / "benches/sfdr.sp"
    title, body = laid_in(bench.read_text(), bench.parent, channel).split("\n", 1)
    body = diagnostic_nodes(body)
    for edit in deck_edits:
        body = edit(body)
    if label:
        title = f"DIAGNOSTIC ({label}, not a figure of the design): {title}"
    netlist = Path(netlist_path).read_text()
    if netlist_edits:
        netlist = netlist_core(netlist, netlist_edits)
    (folder / "cells.spice").write_text(netlist)
    return "\n".join([title, f".include {header}", ".include cells.spice", body])


# ANALYSIS

def fold(harmonic, tone_bin, count=RECORD):
    position = (harmonic * tone_bin) % count
    return min(position, count - position)


def dbc(power, tone_bin, target):
    return float(10 * np.log10(power[target] / power[tone_bin])) if power[target] > 0 else float("-inf")


def track_windows(record, falls):
    """The last 0.6 ns of each tracking phase, where the gate has settled at every corner."""
    mask = np.zeros_like(record.time, dtype=bool)
    for fall in falls:
        mask |= (record.time > fall - 0.7e-9) & (record.time < fall - 0.1e-9)
    return mask


def gate_fit(record, mask, side):
    """gate - input = level + slope * input + lag * d(input)/dt over the tracking windows."""
    time, source = record.time, record[f"in_{side}"]
    rate = np.gradient(source, time)
    across = record[f"gate_{side}"] - source
    basis = np.column_stack([np.ones(mask.sum()), source[mask] - 0.6, rate[mask]])
    (level, slope, lag), *_ = np.linalg.lstsq(basis, across[mask], rcond=None)
    return level, slope, -lag


def analyse(folder, cycles):
    record = Record.read(folder / "sfdr.txt")
    timeline = read_timeline(folder / "timeline.txt", ["period", "t_record"])
    supply = supply_level(record)
    ready = record.crossings("ready", supply / 2, falling=False)[0]
    falls = bottom_falls(record, supply, after=max(ready, timeline["t_record"]))[:RECORD]
    if len(falls) < RECORD:
        raise RecordError(f"{len(falls)} samples where {RECORD} are needed")
    samples = held(record, falls)
    power = power_spectrum(samples)
    result = {"sfdr_db": sfdr_db(samples, cycles), "sfdr_spur_bin": spur_bin(samples, cycles),
              "hd2_dbc": dbc(power, cycles, fold(2, cycles)), "hd3_dbc": dbc(power, cycles, fold(3, cycles)),
              "hd5_dbc": dbc(power, cycles, fold(5, cycles)),
              "image_dbc": dbc(power, cycles, RECORD // 2 - cycles)}
    # the same record read 0.3 ns after each bottom fall, before the stand-in SAR of the older fixture acts
    early = held_at(record, falls, 0.3e-9)
    early_power = power_spectrum(early)
    result["sfdr_read300_db"] = sfdr_db(early, cycles)
    result["spur_bin_read300"] = spur_bin(early, cycles)
    result["image_read300_dbc"] = dbc(early_power, cycles, RECORD // 2 - cycles)
    result["hd3_read300_dbc"] = dbc(early_power, cycles, fold(3, cycles))
    for side, sign in (("p", 1), ("n", -1)):
        single = held_side(record, falls, side)
        single_power = power_spectrum(single)
        result[f"hd2_{side}_dbc"] = dbc(single_power, cycles, fold(2, cycles))
        result[f"hd3_{side}_dbc"] = dbc(single_power, cycles, fold(3, cycles))

    # bottom fall instants against the signal
    period = timeline["period"]
    offsets = falls - falls[0] - period * np.arange(RECORD)
    difference = record.at("source_p", falls) - record.at("source_n", falls)
    rate = np.gradient(record["source_p"] - record["source_n"], record.time)
    rate = np.interp(falls, record.time, rate)
    basis = np.column_stack([np.ones(RECORD), difference, difference**2, rate, rate**2])
    fit, *_ = np.linalg.lstsq(basis, offsets, rcond=None)
    result["bottom_fall_rms_ps"] = 1e12 * float(np.std(offsets))
    result["bottom_fall_vs_rate_sq_ps"] = 1e12 * fit[4] * float(np.max(rate)) ** 2
    result["bottom_fall_vs_input_sq_ps"] = 1e12 * fit[2] * float(np.max(difference)) ** 2

    # bootstrap gate tracking
    mask = track_windows(record, falls)
    for side in ("p", "n"):
        level, slope, lag = gate_fit(record, mask, side)
        result[f"gate_level_{side}_v"] = level
        result[f"gate_slope_{side}"] = slope
        result[f"gate_lag_{side}_ps"] = 1e12 * lag

    # levels that alternate with the stand-in SAR's plate level, just before each bottom fall
    before = falls - 50e-12
    alternate = (-1.0) ** np.arange(RECORD)
    for name, value in (("gate_p", record.at("gate_p", before) - record.at("in_p", before)),
                        ("cboot_p", record.at("boot_top_p", before) - record.at("boot_bottom_p", before)),
                        ("vcm", record.at("vcm", before)), ("well", record.at("well", before))):
        result[f"alternating_{name}_mv"] = 1e3 * abs(float(np.mean(value * alternate)))

    result.update(junctions.figures(folder, ["run"]))

    well = record.at("well", falls)
    result["well_mean_v"] = float(np.mean(well))
    result["well_drift_mv"] = 1e3 * float(np.ptp(well))
    return result


def held_at(record, instants, delay):
    instants = np.asarray(instants) + delay
    return (record.at("sample_p", instants) - record.at("common_p", instants)
            - record.at("sample_n", instants) + record.at("common_n", instants))


def held_side(record, instants, side):
    instants = np.asarray(instants) + 0.4e-9
    return record.at(f"sample_{side}", instants) - record.at(f"common_{side}", instants)


def cycles_of(deck):
    match = re.search(r"f_input=\{(\d+)/\(128\*period\)\}", deck)
    if not match:
        raise RecordError("no input frequency in the deck")
    return int(match.group(1))


# RUNS

def variant(name):
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"sfdr breakdown: {missing} is not set", file=sys.stderr)
        return 1
    try:
        folder.mkdir(parents=True, exist_ok=True)
        deck = build_deck(name, header, netlist, folder)
        (folder / ".spiceinit").write_text(spiceinit())
        (folder / "sfdr.sp").write_text(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        with open(folder / "ngspice.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "sfdr.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=TIMEOUT)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        if done.returncode != 0:
            raise RecordError(f"ngspice exited with {done.returncode}")
        result = analyse(folder, cycles_of(deck))
    except (RecordError, subprocess.TimeoutExpired) as error:
        print(f"sfdr breakdown: {name}: {error}", file=sys.stderr)
        return 1
    result["cpu_minutes"] = cpu / 60
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


def launch(names, corner, jobs):
    BUILD.mkdir(parents=True, exist_ok=True)
    config = BUILD / "sfdr_breakdown.toml"
    config.write_text(CONFIG + "".join(BENCH.format(name=name) for name in dict.fromkeys([*VARIANTS, *names])))
    running = []
    for name in names:
        out = BUILD / f"{name}_{corner}"
        command = ["signoff", "sim", str(config.relative_to(ROOT)), name, "--corner", corner,
                   "--out", str(out.relative_to(ROOT))]
        log = open(BUILD / f"{name}_{corner}.log", "w")
        running.append((name, subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log))
        while sum(p.poll() is None for _, p, _ in running) >= jobs:
            time.sleep(5)
    failed = 0
    for name, process, log in running:
        failed |= process.wait() != 0
        log.close()
        print((BUILD / f"{name}_{corner}.log").read_text())
    return int(failed)


JUNCTION_DECK = """junction capacitance of the switch pair against input, tt (diagnostic: switches off, ideal sources)
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.param vdd=1.2 vin=0.6 vwell=0.905
{cells}
vdd vdd 0 {{vdd}}
vwell well 0 {{vwell}}
vcm vcm 0 0.3
vgate gate 0 0
vtrack_b track_b 0 {{vdd}}
vbottom bottom 0 {{vdd}}
vother other 0 0.6
{instances}
.control
set num_threads=1
foreach well 0.905 0.56 1.2
  alterparam vwell = $well
  let k = 0
  while k < 9
    let v = 0.4 + 0.05 * k
    alterparam vin = $&v
    reset
    ac lin 1 111.328125meg 111.328125meg
{prints}
    let k = k + 1
  end
end
.endc
.end
"""
JUNCTION_VARIANTS = {"all": (True, True), "nmos": (True, False), "pmos": (False, True), "none": (False, False)}


def junctions():
    """Capacitance at in_p and sample_p of the switch pair, switches off, with each device's junctions zeroed in turn."""
    core = (ROOT / "build" / "xschem" / "core.spice").read_text().replace("**.subckt", ".subckt").replace("**.ends", ".ends")
    core = "\n".join(line for line in core.splitlines() if line.strip() != ".end")
    cells, instances, prints = [], [], []
    for name, (nmos, pmos) in JUNCTION_VARIANTS.items():
        text = core.replace(".subckt core ", f".subckt core_{name} ")
        if not nmos:
            text = substitute(text, NMOS_SWITCH, rf"\1 {NO_JUNCTION}", 2)
        if not pmos:
            text = substitute(text, PMOS_SWITCH, rf"\1 {NO_JUNCTION}", 2)
        cells.append(text)
        for node, drive in (("in", "in_"), ("sample", "sample_")):
            source = f"{drive}{name}"
            other = "sample_" if node == "in" else "in_"
            instances.append(f"v{source} {source} 0 dc {{vin}} ac 1\nv{other}{name}_{node} {other}{name}_{node} 0 dc {{vin}}\n"
                             f"x{node}_{name} vdd 0 {source if node == 'in' else other + name + '_' + node} other gate gate track_b "
                             f"bottom vcm well {other + name + '_' + node if node == 'in' else source} other_sample_{node}_{name} "
                             f"common_{node}_{name} other_common_{node}_{name} core_{name}")
            prints.append(f"    let c = -imag(v{source}#branch) / (2 * pi * 111.328125e6) * 1e15\n"
                          f"    echo \"c_{node}_{name}_well$well = $&c at $&v\"")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    folder = BUILD / "junctions"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "junction.sp").write_text(JUNCTION_DECK.format(models=models, cells="\n".join(cells),
                                                             instances="\n".join(instances), prints="\n".join(prints)))
    done = subprocess.run(["ngspice", "-b", "junction.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    (folder / "junction.log").write_text(done.stdout + done.stderr)
    lines = re.findall(r"^c_\S+ = \S+ at \S+$", done.stdout, re.M)
    if done.returncode != 0 or len(lines) != 3 * 9 * 8:
        print(f"sfdr breakdown: junction run failed, see {folder / 'junction.log'}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def figure(name, corner, key):
    log = BUILD / f"{name}_{corner}" / "spec" / name / corner / "command.log"
    found = re.search(rf"^{key} = (\S+)$", log.read_text(), re.M) if log.exists() else None
    if not found:
        raise RecordError(f"{log}: no {key}")
    return float(found.group(1))


def floor():
    """The sfdr bench at tt as it stands and with reltol and the maximum step halved."""
    if launch(["sfdr_full", "floor"], "tt", 2):
        return 1
    try:
        standard, halved = (figure(name, "tt", "sfdr_db") for name in ("sfdr_full", "floor"))
        minutes = [figure(name, "tt", "cpu_minutes") for name in ("sfdr_full", "floor")]
    except RecordError as error:
        print(f"sfdr floor: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_db at reltol 1e-4, maximum step 25 ps = {standard:.2f} ({minutes[0]:.1f} CPU minutes)")
    print(f"sfdr_db at reltol 5e-5, maximum step 12.5 ps = {halved:.2f} ({minutes[1]:.1f} CPU minutes)")
    print(f"shift_db = {halved - standard:.2f}")
    return 0 if abs(halved - standard) < 1 else 1


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--variant", help="run one variant under signoff (internal)")
    parser.add_argument("--analyse", help="print the figures of a finished run folder")
    parser.add_argument("--floor", action="store_true", help="rerun the numerical floor pair at tt")
    parser.add_argument("--junctions", action="store_true", help="capacitance of the switch pair's junctions at tt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("names", nargs="*")
    options = parser.parse_args()
    if options.variant:
        return variant(options.variant)
    if options.analyse:
        folder = Path(options.analyse)
        deck = next(folder / name for name in ("sfdr.sp", "run.sp") if (folder / name).exists())
        for key, value in analyse(folder, cycles_of(deck.read_text())).items():
            print(f"{key} = {value:.6g}")
        return 0
    if options.floor:
        return floor()
    if options.junctions:
        return junctions()
    unknown = [name for name in options.names if name not in VARIANTS and not sized_variant(name)]
    if unknown or not options.names:
        parser.error(f"name variants from: {' '.join(VARIANTS)}")
    return launch(options.names, options.corner, options.jobs)


if __name__ == "__main__":
    sys.exit(main())
