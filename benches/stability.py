#!/usr/bin/env python3
import os
import re
import subprocess
import sys

# Both loops close inside their cells, so each is opened at a MOS gate fed from a low-impedance
# node: the follower's gate for the cm_buffer (vcm carries its decoupling cap) and the output
# PMOS gate of the well follower (gate_drive carries its compensation cap). The gate side adds
# only its own capacitance, so a large L for the bias and a large C for the injection give the
# loop gain.


def subckt(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        sys.exit(f"stability: no subcircuit {name} in the netlist")
    return re.sub(r"\n\+", " ", match.group(0))


def open_loop(text, name, ports, gate_net, drain_net, new_gate):
    lines = text.splitlines()
    head = lines[0].split()
    lines[0] = " ".join(head[:1] + [name] + head[2:] + ports)
    hits = 0
    for i, line in enumerate(lines):
        nodes = line.split()
        if len(nodes) > 5 and "sg13_lv_pmos" in nodes and nodes[0][0] in "xX" \
                and nodes[2] == gate_net and nodes[1] == drain_net:
            nodes[2] = new_gate
            lines[i] = " ".join(nodes)
            hits += 1
    if hits != 1:
        sys.exit(f"stability: {hits} loop devices found in {name}")
    return "\n".join(lines)


run_dir = os.environ["SIGNOFF_DIR"]
netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
cm_open = open_loop(subckt(netlist, "cm_buffer"), "cm_buffer_open", ["feedback"], "vcm", "vcm", "feedback")
well_open = open_loop(subckt(netlist, "well_bias"), "well_bias_open", ["gate_drive", "drive_in"],
                      "gate_drive", "well", "drive_in")

trim_table = os.path.abspath("benches/trim_codes.sp")

deck = f"""Loop gain of the cm_buffer and the well follower
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
.include {trim_table}
{cm_open}
{well_open}

* SUPPLY AND BIAS
.param bottom_on=1 inject_cm=1 inject_well=0
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vpd pd 0 0
Iin vdd ibias 20u
Xbias vdd vss ibias pd ibias_well ibias_cm bias_gen

* WELL FOLLOWER, LOOP OPEN AT THE OUTPUT GATE
* Code 0 first, then the process's own code from the trim table.
.param code2=0 code1=0 code0=0
.csparam chosen2={{trim2}}
.csparam chosen1={{trim1}}
.csparam chosen0={{trim0}}
.csparam chosen_code={{trim_code}}
Vtrim2 trim2 0 {{code2 * vdd}}
Vtrim1 trim1 0 {{code1 * vdd}}
Vtrim0 trim0 0 {{code0 * vdd}}
Xwell vdd vss ibias_well pd trim2 trim1 trim0 vdd well vref_cm drive drive_in well_bias_open
Lwell drive drive_in 1G
Cwell drive_in well_inject 1
Vwell well_inject 0 dc 0 ac {{inject_well}}

* CM BUFFER, LOOP OPEN AT THE FOLLOWER GATE
Xcm vdd vss ibias_cm vref_cm pd vcm feedback cm_buffer_open
Lcm vcm feedback 1G
Ccm feedback cm_inject 1
Vcm cm_inject 0 dc 0 ac {{inject_cm}}

* CORE IN TRACK, INPUTS FROM 50 OHM AT MID-RANGE
Vsource_p source_p 0 0.6
Vsource_n source_n 0 0.6
Rsource_p source_p in_p 50
Rsource_n source_n in_n 50
Vgate_p gate_p 0 {{vdd + 0.6}}
Vgate_n gate_n 0 {{vdd + 0.6}}
Vtrack_b track_b 0 0
Vbottom bottom 0 {{vdd * bottom_on}}
Xcore vdd vss in_p in_n gate_p gate_n track_b bottom vcm well sample_p sample_n common_p common_n core

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vcm) v(feedback) v(drive) v(drive_in) v(well)

ac dec 40 1k 10g
let loop = -v(vcm) / v(feedback)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac ugf_connected when gain_db=0 fall=1
meas ac phase_connected find phase_deg when gain_db=0 fall=1
let pm_connected = 180 + phase_connected
let ugf_connected_mhz = ugf_connected / 1e6
set pm_connected = "$&pm_connected"
set ugf_connected_mhz = "$&ugf_connected_mhz"

alterparam bottom_on = 0
reset
ac dec 40 1k 10g
let loop = -v(vcm) / v(feedback)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac ugf_open when gain_db=0 fall=1
meas ac phase_open find phase_deg when gain_db=0 fall=1
let pm_open = 180 + phase_open
let ugf_open_mhz = ugf_open / 1e6
set pm_open = "$&pm_open"
set ugf_open_mhz = "$&ugf_open_mhz"

alterparam bottom_on = 1
alterparam inject_cm = 0
alterparam inject_well = 1
reset
ac dec 40 1k 10g
let loop = -v(drive) / v(drive_in)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac ugf_code0 when gain_db=0 fall=1
meas ac phase_code0 find phase_deg when gain_db=0 fall=1
let pm_code0 = 180 + phase_code0
let ugf_code0_mhz = ugf_code0 / 1e6
let dc_gain_code0 = gain_db[0]
set pm_code0 = "$&pm_code0"
set ugf_code0_mhz = "$&ugf_code0_mhz"
set dc_gain_code0 = "$&dc_gain_code0"

alterparam code2 = $&chosen2
alterparam code1 = $&chosen1
alterparam code0 = $&chosen0
reset
ac dec 40 1k 10g
let loop = -v(drive) / v(drive_in)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac ugf_chosen when gain_db=0 fall=1
meas ac phase_chosen find phase_deg when gain_db=0 fall=1
let pm_chosen = 180 + phase_chosen
let ugf_chosen_mhz = ugf_chosen / 1e6
let dc_gain_chosen = gain_db[0]
set pm_chosen = "$&pm_chosen"
set ugf_chosen_mhz = "$&ugf_chosen_mhz"
set dc_gain_chosen = "$&dc_gain_chosen"

* The lower margin of the two codes stands for the follower, with its own UGF and gain.
set pm_well = $pm_code0
set ugf_well_mhz = $ugf_code0_mhz
set dc_gain_well = $dc_gain_code0
if $pm_chosen < $pm_code0
  set pm_well = $pm_chosen
  set ugf_well_mhz = $ugf_chosen_mhz
  set dc_gain_well = $dc_gain_chosen
end

let pm_cm = $pm_connected
if $pm_open < pm_cm
  let pm_cm = $pm_open
end
echo cm_buffer_pm_deg = $&pm_cm
echo cm_buffer_pm_connected_deg = $pm_connected
echo cm_buffer_pm_disconnected_deg = $pm_open
echo cm_buffer_ugf_connected_mhz = $ugf_connected_mhz
echo cm_buffer_ugf_disconnected_mhz = $ugf_open_mhz
echo well_buffer_pm_deg = $pm_well
echo well_buffer_ugf_mhz = $ugf_well_mhz
echo well_buffer_dc_gain_db = $dc_gain_well
echo well_buffer_pm_code0_deg = $pm_code0
echo well_buffer_pm_chosen_deg = $pm_chosen
echo well_buffer_ugf_code0_mhz = $ugf_code0_mhz
echo well_buffer_ugf_chosen_mhz = $ugf_chosen_mhz
echo well_buffer_dc_gain_code0_db = $dc_gain_code0
echo well_buffer_dc_gain_chosen_db = $dc_gain_chosen
echo well_buffer_chosen_code = $&chosen_code
.endc
.end
"""

deck_path = os.path.join(run_dir, "stability.sp")
with open(deck_path, "w") as f:
    f.write(deck)
result = subprocess.run(["ngspice", "-b", deck_path], cwd=run_dir, capture_output=True, text=True)
with open(os.path.join(run_dir, "ngspice.log"), "w") as f:
    f.write(result.stdout + result.stderr)
figures = [line for line in result.stdout.splitlines() if re.match(r"^\w+ = [-+0-9.eE]+$", line.strip())]
print("\n".join(figures))
if result.returncode != 0 or len(figures) != 15 or re.search(r"^Error", result.stdout + result.stderr, re.M):
    sys.exit("stability: ngspice failed, see ngspice.log")
