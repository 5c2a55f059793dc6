# bluewell_sampler

bluewell_sampler is one channel of a four-way time-interleaved track-and-hold for an
optical-link receiver on IHP SG13G2. It samples a 0.8 Vpp differential input at 0.6 V
common mode, driven from 50 ohm per side, at 250 MS/s onto the following SAR's 1 pF per
side cap_cmim array, with bottom-plate sampling. Each side has a bootstrapped sg13_lv NMOS
switch with a parallel PMOS whose shared n-well is biased below VDD by a trimmed well-bias
generator, so that the pair's on-resistance stays flat over the input range. A wake-up
sequencer holds sampling off after power-down until the bootstrap capacitors, the
common-mode buffer and the well have settled, then raises ready.

## Block diagram

```
            +------------------------- bluewell_sampler -------------------------+
 clk ---+-->| clock_gen: clk AND NOT pd at the pin, non-overlap, early bottom     |
 pd  ---+-->|    | clk_gated        | track, track_b, hold, bottom               |
            |    v                  v                                            |
            | wake_sequencer   bootstrap_p/n --gate_p/n--+                       |
            | (RTL, kit cells)                           v                       |
 in_p --50R-->------------------------------------> core: NMOS || PMOS(well) --> sample_p/n
 in_n --50R-->------------------------------------>       16+16 cap_cmim       --> common_p/n
            |    | track_enable, well_enable,            ^ vcm        ^ well     |
            |    | bottom_release          --> ready      |            |         |
 ibias ---->| bias_gen --> cm_buffer (5T OTA, 0.3 V) -----+            |         |
 trim[2:0]->|          --> well_bias (rppd string, 8:1 mux, folded FVF)+         |
            +--------------------------------------------------------------------+
```

## Results

The table comes from `signoff run signoff/bluewell_sampler.toml` in the CI run named in it. In
that configuration the core (both switch sets and the 16 + 16 unit cap_cmim array) is simulated
from its layout, extracted by Magic, and the other leaf cells and the sequencer from their
netlists, so signoff marks those figures as schematic and the last column says "extracted
core, schematic elsewhere". The model's rows come from the Python model (doc/model.md), whose
parameters the model bench takes from block simulations of the extracted core at the same corner,
and the sequencer's flow rows from its routed layout. Rows that are not met or not built stand in
signoff/pending with their reasons.

<!-- results: scripts/results_table.py -->
Figures from the CI run of commit aa2aa12 (.ci/run in a clean clone with an empty HOME on 8 cores, 23 December 2026). Each corner shows the worst value over its conditions and samples.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | Result | From |
|---|---|---|---|---|---|---|---|---|
| function_tt | ≤ 8 | mV | 4.768 |  |  |  | met | extracted core, schematic elsewhere |
| function | ≤ 8 | mV | 4.768 | 5.746 | 5.799 | 5.224 | met | extracted core, schematic elsewhere |
| sfdr | ≥ 54 | dB | 73.89 | 71.72 | 74.28 | 83.79 | met | extracted core, schematic elsewhere |
| bandwidth | ≥ 600 | MHz |  | 722.6 | 706 |  | met | extracted core, schematic elsewhere |
| offset | ≤ 1.5 | mV | 0.08343 |  |  |  | met | extracted core, schematic elsewhere |
| ktc_snr | ≥ 66 | dB | 68.97 | 69.33 | 69.33 | 68.56 | met | extracted core, schematic elsewhere |
| ready_time | ≤ 128 | cycles | 72 | 72 | 72 | 72 | met | extracted core, schematic elsewhere |
| first_sample | ≤ 0.5 | mV | 0.05161 | 0.1838 | 0.08027 | 0.05416 | met | extracted core, schematic elsewhere |
| no_early_sample | ≤ 0 | samples | 0 | 0 | 0 | 0 | met | extracted core, schematic elsewhere |
| forward_bias_wakeup | ≤ 0.3 | V | 0.1052 | 0.1162 | 0.07098 | 0.09645 | met | extracted core, schematic elsewhere |
| forward_bias_signal | ≤ 0.3 | V | 0.08734 | 0.08844 | 0.07137 | 0.1039 | met | extracted core, schematic elsewhere |
| well_in_powerdown | ≤ 5 | mV | 0.005206 | 0.01225 | 0.0008036 | 0.04176 | met | extracted core, schematic elsewhere |
| bootstrap_startup | ≥ 99 | % | 99.98 | 99.8 | 99.75 | 100 | met | extracted core, schematic elsewhere |
| power | ≤ 2 | mW | 0.6377 |  |  |  | met | extracted core, schematic elsewhere |
| powerdown_current | ≤ 5 | uA |  |  |  | 3.775 | met | extracted core, schematic elsewhere |
| well_floor | ≥ 0.5 | V | 0.7218 | 0.7655 | 0.7934 | 0.6896 | met | schematic |
| cm_buffer_stability | ≥ 60 | deg | 84.44 | 84.38 | 86.65 | 89.29 | met | extracted core, schematic elsewhere |
| well_buffer_stability | ≥ 45 | deg | 70.6 | 72.19 | 71.68 | 68.43 | met | extracted core, schematic elsewhere |
| well_bias_gain | ≥ 6 | dB | 0.1171 |  |  |  | missed on the schematic (stretch) | extracted core, schematic elsewhere |
| model_agreement | ≤ 3 | dB | 0.4577 |  |  |  | met | model against the extracted core |
| model_sndr_single | none | dB | 67.89 | 65.74 | 65.59 | 67.97 | measured on the schematic (stretch) | model, parameters from the extracted core |
| model_sndr_interleaved | none | dB | 65.36 |  |  |  | measured on the schematic (stretch) | model, parameters from the extracted core |
| sequencer_bench | ≤ 0 | failures | 0 |  |  |  | met | RTL |
| sequencer_reset | ≤ 0 | outputs | 0 |  |  |  | met | RTL |
| sequencer_route | ≤ 0 | violations | 0 |  |  |  | met | routed layout (OpenROAD flow) |
| sequencer_setup | ≥ 0 | ns | 2.242 |  |  |  | met | routed layout (OpenROAD flow) |
| sequencer_hold | ≥ 0 | ns | 0.1258 |  |  |  | met | routed layout (OpenROAD flow) |
| well_supply_shift | ≥ -25 and ≤ 25 | mV | 13.53 | 18.06 | 23.48 | 11.49 | met | schematic |
| powerdown_current_asleep | ≤ 5 | uA |  |  |  | 3.997 | met | extracted core, schematic elsewhere |
| clock_nonoverlap | ≥ 100 | ps | 187.7 | 302.6 | 298.2 | 131.8 | met | schematic |
| clock_bottom_lead | ≥ 80 and ≤ 150 | ps | 116.9 | 126.5 | 94.42 | 99.24 | met | schematic |
| clock_bottom_lead_supply | ≥ 80 and ≤ 150 | ps |  | 158.2 |  | 69.38 | not met | schematic |
| clock_track | ≥ 1.75 | ns | 1.986 | 1.813 | 1.823 | 2.034 | met | schematic |
| stand_in_read_margin | ≥ 50 | ps | 707.2 | 113.1 | 125.2 | 981.1 | met | extracted core, schematic elsewhere |
| stand_in_release_margin | ≥ 50 | ps | 491.3 | 1207 | 1154 | 141.4 | met | extracted core, schematic elsewhere |
| model_sfdr | ≥ 54 | dB | 73.43 | 69.08 | 69.59 | 80.56 | met | model, parameters from the extracted core |
<!-- end of results -->

The stretch row well_bias_gain is not met: against the same channel with its well tied to
vdd, the trimmed well changes SFDR by +0.1 dB at tt, because the well does not reach the image
that sets SFDR (see The well trim below). In the analog configuration of the same run, the core
passes DRC with no violation, LVS with 38 devices and 14 ports matched, and extraction with
194 fF of wiring (layout unchanged since the CI run of commit 3f2ea4f, which printed the
device count and the capacitance), and its bandwidth row reads 722.6 MHz at ss_cold and 705.1 MHz
at ss_hot with the core extracted. Two figures have no row. In the same run a full-scale step between two
samples leaves at most 1.27 mV at the bottom fall (step_residue_mv, ss_cold), and the well at ready lies within 0.62 mV of its value 64 cycles later (well_settle_mv, ss_cold).

The model (doc/model.md) reads 73.4 dB SFDR at tt against the transistors' 73.9 dB in the same
model_check run, and 69.1 dB at ss_cold, its worst corner, against 71.7 dB on the transistors.
Four planted faults pass: a ready edge one cycle early in the sequencer (logic), the sequencer
clocked from the raw clock pin (circuit, powerdown current), the bootstrap capacitor drawn at a
quarter of its area (circuit, model_sfdr falls to 8.8 to 46.5 dB over the corners) and a PMOS
outside the shared well (layout, LVS).

![Spectrum of the held samples at tt](doc/sfdr_spectrum_tt.png)

![Supply ramp and wake-up at tt](doc/wake_up_tt.png)

The [datasheet](doc/datasheet.md) gives these plots, redrawn from the run above by `make datasheet`, with the others, the power by block and the SAR's timing rules.

## Tools this project needs

`signoff` is the project's sign-off command and must be installed on the machine. It runs
the benches at the corners of the specification and judges every figure. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list in signoff/pending. The design also needs ngspice 45,
xschem, Yosys with read_slang, Icarus Verilog and Verilator, KLayout with its Python module
(the layout script and signoff's DRC), Magic and Netgen (signoff's extraction and LVS),
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow, the
sequencer's flow), Python 3 with NumPy and pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`.

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make channel` | builds every netlist and runs the channel bench at tt, printing its figures |
| `make check` | builds everything, runs the pytest tests, then `signoff run` on every configuration in signoff/ |

`.ci/run` calls `make check`.

## Run time

Each run is one ngspice process on one thread, except where a command bench starts two. The
times below are wall times of single runs inside the CI run of commit aa2aa12 (.ci/run in a
clean clone with an empty HOME, both configurations at once on 8 cores), read from the file
times of each run's folder, so they stand somewhat above each run's CPU time.

| Bench | Runs in sign-off | tt (min) | ss_hot (min) | All runs (min) |
|---|---|---|---|---|
| channel | 4 corners, real sequencer | 23.8 | 22.5 | 92.9 |
| sfdr | 4 corners, sequencer outputs driven | 18.3 | 15.6 | 67.8 |
| offset | 30 mismatch samples at tt | 1.9 to 2.9 each | not run | 67.5 |
| model | 4 corners and 5 mismatch samples, each sample with a four-channel deck as a second process | 3.9 | 3.3 | 48.7 |
| model_check | tt, the sfdr deck and the model's decks | 18.6 | not run | 18.6 |
| well_gain | tt, two sfdr decks as two processes | 18.7 for both | not run | 18.7 |
| bandwidth (models) | ss_cold, ss_hot | not run | 9.4 | 19.1 |
| well_bias | 4 corners, three supplies each | 2.9 | 2.8 | 30.8 |
| clock_gen | 4 corners, two more supplies at two | 2.5 | 2.5 | 18.3 |
| powerdown | ff_hot only, once more for its planted fault | not run | not run | 3.3 each |
| sequencer_flow | once, the OpenROAD flow on two cores | 1.8 | not run | 1.8 |
| noise, stability, sequencer | 4, 4 and 1 runs | under 0.5 | under 0.5 | 0.6 |

The planted faults took 5.7 minutes, most of it the bootstrap fault's four model runs. The whole
CI run took 57 minutes (wall) on 8 cores, above the 30 minutes aimed at. It is held there by the
sum of the runs, about 390 wall-minutes of runs, more than by the longest: the channel bench wakes
the whole channel through the real sequencer at every corner (24 minutes a corner, the
sequencer's standard cells being 570 of its 772 MOS devices), the offset bench's 30 mismatch
samples run on the extracted core and cost as much as the sfdr bench's four corners, and signoff
starts the command benches (well_gain, model_check, model) after the decks, so they set the tail.
No row was dropped or shortened to save time.

The channel bench runs at reltol 1e-3 on a timeline 29 cycles shorter than before. Against the
same deck at reltol 1e-4 on the old timeline, at tt (schematic core): first_sample_error 0.040
against 0.053 mV, held_error 4.302 against 4.198 mV, step_residue 0.015 against 0.004 mV,
boot_charge 99.980 against 99.981 %, well_settle 0.028 against 0.029 mV, forward_bias 0.0998
against 0.0931 V, power 0.6417 against 0.6402 mW, idd_pd 1.856 against 1.761 uA, well_drop
0.0048 against 0.0064 mV, ready 72 cycles and no early sample in both. Every figure stays within
its row's margin.

The driven benches keep the sequencer's clock load on clk_gated (benches/sequencer_clock_load.sp,
each of the twelve flip-flops' first clock inverter with its own load). `make clock-load` runs
the channel bench and its driven twin at reltol 1e-4 (schematic core). Clock to bottom fall:
989.2 against 988.9 ps at tt and 1564.0 against 1563.5 ps at ss_hot. Track length: 1.9640
against 1.9701 ns at tt and 1.7814 against 1.7913 ns at ss_hot. The largest difference is
9.8 ps, within the 10 ps allowed.

The analog configuration simulates the kit's standard cells from their extracted layouts, and
the models configuration from their netlists. With the core extracted in both, the bandwidth
at ss_hot reads 705.1 MHz in the analog configuration and 706.0 MHz in the models
configuration (CI run above).

## Ports

| Port | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, substrate at vss |
| in_p, in_n | in | 0.6 V common mode, 0.8 Vpp differential, 50 ohm per side |
| clk | in | 250 MHz, 50 % duty |
| ibias | in | 20 uA sourced into the pin |
| pd | in | power-down, active high, asynchronous |
| trim2, trim1, trim0 | in | static well trim word, one code per process |
| ready | out | high once sampling is enabled |
| sample_p, sample_n | out | array plates, driven by the sampling switches in track |
| common_p, common_n | out | array common nodes, at vcm in track |

Power-up and the SAR must follow three rules. ready, like every output, is undefined
while vdd is below its range.
- pd must be high while the supply ramps and until vdd is within 1.08 to 1.32 V. There is no
  power-on reset, so the sequencer is reset only by pd.
- in_p and in_n are driven only once vdd is in range. Before that the switch well has not
  been pulled up, and an input near 0.8 V would forward-bias the sampling PMOS.
- During hold the SAR may drive the sample plates only to levels within 0.4 to 0.8 V, and its
  first step goes to 0.6 V. The plates share one n-well whose level can be as low as 0.5 V.

## Operation

A sample is a fall of the bottom phase. During track the bottom-plate switches hold the
common nodes at vcm (0.3 V from the cm_buffer) and the sampling switches connect the inputs
to the plates. The bottom phase falls about 100 ps before the switch gates, which freezes the
charge before the signal-dependent turn-off of the sampling switches. The held sample is
(sample_p - common_p) - (sample_n - common_n).

Wake-up runs in four steps counted on the gated clock:

| Step | Cycles | State |
|---|---|---|
| Asleep | pd high | clock stopped at the pin, track low, hold high, bottom high, vcm at vss, well at vdd, bias off |
| Bias | 0 to 16 | bias and vcm settle, the well stays at vdd; the bootstrap capacitors hold only what MNcharge gives them in weak inversion, since their pumps run on the track and hold phases |
| Plates | 16 to 32 | track phases run with bottom held high, so the plates follow the input; the pumps run and the bootstrap capacitors charge |
| Well | 32 to 72 | the well buffer takes the well down with the plates on the input |
| Ready | 72 | bottom_release and ready rise at a rising clock edge |

## Layout

layout/core.py (`make layout`, part of `make all`) draws the core in KLayout from the kit's
PCells, one device at a time, and takes every size from the core's schematic netlist, so a
resized switch pair is redrawn by running it again. The 16 + 16 unit cap_cmim array is placed
as eight columns of four units, P and N interleaved (PNNPNPPN) so that the centroids of both
sides sit on the array's centre, inside a ring of dummy units. The switch set of each side
(sampling NMOS, PMOS and bottom-plate NMOS) is mirrored about the array's vertical axis, both
PMOS switches share one n-well with its tap on the well net, substrate ties sit beside each
NMOS, and every port is labelled on metal in the top cell. The core measures 86.6 by
57.6 um. The GDS goes to build/layout/ and is not committed. The script also writes the picture
below.

![Core layout](doc/core_layout.png)

signoff/bluewell_core.toml, of kind analog, judges the drawn core: DRC with the kit's KLayout
decks, LVS with Netgen against the schematic, and extraction with Magic (wiring capacitance
only). Its planted fault, tests/faults/pmos_outside_well.patch, draws the shared n-well around
the tap alone, which leaves each PMOS in its own PCell's floating well, and must fail LVS.

## The well trim

The trim word selects one of eight taps of the well buffer, 0.73 V to 0.90 V at tt. SFDR at
111.3 MHz is set by the image of the input about half the clock rate, which comes from the
bootstrap's gate drive alternating with the plate level that the SAR leaves behind, and the
well moves SFDR by less than 2 dB (doc/sfdr_breakdown.md, schematic runs at tt and ss_cold).
The trim search (`make trim`, then `make trim-floor`) therefore ranks the codes on the largest
harmonic of the awake sampler's held samples, with the image left out, at tt, ss, ff, sf and
fs, each at both temperature and supply ends. Halving the solver's tolerances moves a code's
harmonic by up to 8.7 dB at ss_cold, more than the codes differ, so the search takes the
highest code within that resolution, code 7 at every process, which also leaves the most
margin against forward bias (doc/trim_record.md, run with the earlier 50 mV steps). The steps
are now 25 mV with code 7 unchanged, and a partial rerun of the search with them (11 of 20
runs and one ff run, doc/design_failures.md) left code 7 within 3 mV of its old forward bias
and lowered code 0's from 0.528 to 0.375 V, still above 0.3 V at ff, 0 C and 1.08 V (pending
row trim_low_codes). With this switch pair (34 um NMOS, 4 um
PMOS) the trim has no effect that the benches resolve. Two attempts with a wider PMOS gained
at most 2.1 dB over the well at vdd and lost SFDR (doc/well_trim_attempts.md), so the stretch
row well_bias_gain stays printed as not met. Its fix needs the bootstrap's charge loss at track
start made independent of the plate's previous level first.

## Open items

signoff/pending lists every row and part that is not met or not built, with its reason.
The trim codes 0 to 3 still forward-bias the PMOS junctions past 0.3 V at ff and 0 C (up to
0.375 V at code 0), and a DC deck outside the benches moves the well at the chosen code by about
30 mV over the supply range at ss_hot, which no row reads yet.
The bottom lead of clock_gen leaves its 80 to 150 ps window where gate and RC delays part (ss at
1.32 V, ff at 1.08 V, fs at 1.08 V and 100 C, MOS against passives), which the project row
clock_bottom_lead_supply and the pending list carry. The analog configuration's bandwidth row is
met with the core extracted, but signoff holds it open while the other leaf cells of its bench
are not drawn. The stretch row well_bias_gain is printed as not met (see The well trim). Until
these are closed `signoff run` ends SIGNOFF OPEN at best, and nothing is signed off.

`make crossings` runs each block's shortest bench at those crossings of process, supply,
temperature and passives, outside CI, and writes its record in doc/crossings.md (about 116
CPU-minutes, two runs at a time).

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | the datasheet: ports, operating conditions, power-up and SAR rules, results by corner, power by block and the plots |
| doc/model.md | the channel model: its equations, where each parameter comes from, and what it leaves out |
| doc/design_review.rst | review findings on the plan and its changes, their fixes and the runs that cover them |
| doc/design_failures.md | design failures met so far, with cause and fix |
| doc/crossings.md | the blocks' benches at the crossings of the sign-off corners, with every figure and run |
| doc/sfdr_breakdown.md | what sets SFDR at 111.3 MHz, from named short runs at tt and ss_cold |
| doc/trim_record.md | the trim search: harmonic, SFDR, well level and forward bias for every code and run, and the chosen codes |
| doc/well_trim_attempts.md | the attempts at a switch pair whose trimmed well meets the stretch row |

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: clock_gen, bootstrap, core, well_bias, cm_buffer, bias_gen |
| spice/ | the channel, hand-written SPICE |
| rtl/ | the wake sequencer in SystemVerilog |
| layout/ | the core's layout script |
| flow/ | the sequencer's OpenROAD flow: configuration, SDC, tracks, routing and report hooks |
| scripts/ | synthesis, the mapped netlist to SPICE, the trim search, crossings, the SFDR breakdown, the clock-load check, the sequencer bench, the sequencer flow and its picture, the results table and plots |
| benches/ | ngspice decks, one bench a file, the trim table, and the model's block decks in benches/model/ |
| bluewell/ | measurement code: records, FFT, SFDR and SNDR, spurs, bandwidth, forward bias, bench figures, the sequencer flow's reports; the channel model and its benches |
| tests/ | pytest tests of the measurement code, the model, the trim choice, the sequencer and its flow reports, and the planted faults |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | design review, breakdown, trim record and attempts, crossings, design failures, plots and the layout pictures |
