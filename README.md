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
Figures from the CI run of commit 51487c2 (.ci/run in a clean clone with an empty HOME on 8 cores, 24 December 2026). Each corner shows the worst value over its conditions and samples.

| Row | Figure | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | Result | From |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | Held sample against the input at the sampling instant, full-scale 7.8125 MHz sine, typical (transistors) | ≤ 8 | mV | 4.578 |  |  |  | met | extracted core, schematic elsewhere |
| function | Held sample against the input at the sampling instant, full-scale 7.8125 MHz sine, every corner (transistors) | ≤ 8 | mV | 4.578 | 5.225 | 5.208 | 4.803 | met | extracted core, schematic elsewhere |
| sfdr | SFDR, coherent 111.328125 MHz input, 57 cycles in 128 samples, every corner | ≥ 54 | dB | 85.44 | 71.82 | 69.61 | 89.44 | met | extracted core, schematic elsewhere |
| bandwidth | Tracking bandwidth at both ends of the input range, slow corner, 1.08 V | ≥ 600 | MHz |  | 763 | 745.3 |  | met | extracted core, schematic elsewhere |
| offset | Differential offset sigma, untrimmed, fixed-seed mismatch run | ≤ 1.5 | mV | 0.08056 |  |  |  | met | extracted core, schematic elsewhere |
| ktc_snr | kT/C-limited SNR at 100 C, full-scale sine (an estimate from .noise) | ≥ 66 | dB | 68.96 | 69.32 | 69.32 | 68.55 | met | extracted core, schematic elsewhere |
| ready_time | Ready after power-down release | ≤ 128 | cycles | 72 | 72 | 72 | 72 | met | extracted core, schematic elsewhere |
| first_sample | First sample after ready against the same DC input sampled 64 cycles later | ≤ 0.5 | mV | 0.02828 | 0.02441 | 0.01836 | 0.01355 | met | extracted core, schematic elsewhere |
| no_early_sample | Samples taken before ready | ≤ 0 | samples | 0 | 0 | 0 | 0 | met | extracted core, schematic elsewhere |
| forward_bias_wakeup | Largest junction forward bias from a supply ramp, asleep, waking and awake, input stepped across sleep | ≤ 0.3 | V | 0.225 | 0.2326 | 0.1936 | 0.2005 | met | extracted core, schematic elsewhere |
| forward_bias_signal | Largest junction forward bias while sampling the full-scale SFDR input | ≤ 0.3 | V | 0.2305 | 0.2422 | 0.2025 | 0.2012 | met | extracted core, schematic elsewhere |
| well_in_powerdown | PMOS well below VDD in power-down | ≤ 5 | mV | 0.001407 | 0.01828 | 0.01781 | 0.009435 | met | extracted core, schematic elsewhere |
| bootstrap_startup | Bootstrap capacitor charge at ready, against its settled charge, from a discharged start | ≥ 99 | % | 99.9 | 99.64 | 99.56 | 99.95 | met | extracted core, schematic elsewhere |
| power | Supply power of the whole channel, wake sequencer included, at 250 MS/s with a full-scale input, typical | ≤ 2 | mW | 0.7289 |  |  |  | met | extracted core, schematic elsewhere |
| powerdown_current | Supply current in power-down, clock running, bias input excluded, fast corner, 100 C | ≤ 5 | uA |  |  |  | 3.894 | met | extracted core, schematic elsewhere |
| well_floor | Lowest well bias over the eight trim codes | ≥ 0.5 | V | 0.7218 | 0.7655 | 0.7934 | 0.6895 | met | schematic |
| cm_buffer_stability | Phase margin of the 0.3 V common-mode buffer in unity feedback, with its sampling load | ≥ 60 | deg | 84.44 | 84.38 | 86.65 | 89.29 | met | extracted core, schematic elsewhere |
| well_buffer_stability | Phase margin of the flipped-voltage-follower loop, with the n-well load | ≥ 45 | deg | 70.6 | 72.2 | 71.68 | 68.43 | met | extracted core, schematic elsewhere |
| well_bias_gain | SFDR gained by the trimmed well bias over the same switch with its well at VDD, typical | ≥ 6 | dB | -0.7936 |  |  |  | missed on the schematic (stretch) | extracted core, schematic elsewhere |
| model_agreement | Model SFDR against the transistors, same input, typical | ≤ 3 | dB | 1.674 |  |  |  | met | model against the extracted core |
| model_sndr_single | Single-channel SNDR over a long record (model) | none | dB | 69.4 | 69.45 | 67.99 | 68.23 | measured on the schematic (stretch) | model, parameters from the extracted core |
| model_sndr_interleaved | Four-channel interleaved SNDR, four mismatched channels per sample, zero skew (model) | none | dB | 66.31 |  |  |  | measured on the schematic (stretch) | model, parameters from the extracted core |
| sequencer_bench | Self-checking sequencer bench against its reference model, Icarus and Verilator | ≤ 0 | failures | 0 |  |  |  | met | RTL |
| sequencer_reset | Outputs unknown after reset, Icarus | ≤ 0 | outputs | 0 |  |  |  | met | RTL |
| sequencer_route | Routing violations after the sg13g2_stdcell OpenROAD flow | ≤ 0 | violations | 0 |  |  |  | met | routed layout (OpenROAD flow) |
| sequencer_setup | Worst setup slack, slow and fast corners, 5% derate | ≥ 0 | ns | 2.242 |  |  |  | met | routed layout (OpenROAD flow) |
| sequencer_hold | Worst hold slack, slow and fast corners, 5% derate | ≥ 0 | ns | 0.1258 |  |  |  | met | routed layout (OpenROAD flow) |
| well_supply_shift | Supply rejection of the well buffer: the well at the lowest code, code 0 (not the chosen code 7), change from 1.08 to 1.32 V, at most half a code step either way | ≥ -25 and ≤ 25 | mV | 13.53 | 18.06 | 23.48 | 11.49 | met | schematic |
| powerdown_current_asleep | Supply current asleep at the long-sleep operating point, clock running, bias input excluded, fast corner, 100 C | ≤ 5 | uA |  |  |  | 3.023 | met | extracted core, schematic elsewhere |
| clock_nonoverlap | Non-overlap between track and hold, both edges | ≥ 100 | ps | 187.7 | 302.7 | 298.3 | 131.8 | met | schematic |
| clock_bottom_lead | Bottom phase falls before track | ≥ 80 and ≤ 150 | ps | 117 | 126.1 | 94.04 | 99.46 | met | schematic |
| clock_bottom_lead_supply | Bottom phase falls before track, slow corner cold and fast corner hot, both supply ends | ≥ 80 and ≤ 150 | ps |  | 158.3 |  | 69.34 | not met | schematic |
| clock_track | Track phase length | ≥ 1.75 | ns | 1.986 | 1.814 | 1.824 | 2.034 | met | schematic |
| stand_in_read_margin | The stand-in SAR drives the plates only after each held sample is read, sfdr bench | ≥ 50 | ps | 707.1 | 113.2 | 124.7 | 981.1 | met | extracted core, schematic elsewhere |
| stand_in_release_margin | The stand-in SAR's drive ends before the bottom phase rises for the next track, sfdr bench | ≥ 50 | ps | 489.7 | 1203 | 1151 | 140.9 | met | extracted core, schematic elsewhere |
| sfdr_converting | SFDR with the converting stand-in SAR as the load, coherent 111.328125 MHz input, 57 cycles in 128 samples, trimmed well | ≥ 54 | dB | 88.66 | 70.45 | 70.77 | 89.14 | met | extracted core, schematic elsewhere |
| forward_bias_asleep | Largest junction forward bias of the analog cells at their long-sleep levels: operating points with pd high, the clock held low and high, the plates floating | ≤ 0.3 | V | 0 | 0 | 0 | 0 | met | schematic |
| forward_bias_asleep_fast_cold | Largest junction forward bias at the long-sleep levels, fast corner, 1.32 V, 0 C | ≤ 0.3 | V |  |  |  | 0 | met | schematic |
| model_sfdr | Model SFDR at 57 cycles in 128, parameters from block simulations of the extracted core at the same corner | ≥ 54 | dB | 92.59 | 87.13 | 88.54 | 93.54 | met | model, parameters from the extracted core |
| well_supply_shift_chosen | Supply rejection of the well buffer at the trim code of the corner's process, change from 1.08 to 1.32 V, at most half a code step either way | ≥ -25 and ≤ 25 | mV | 18.77 | 24.67 | 30.34 | 14.61 | not met | schematic |
<!-- end of results -->

The offset row is read on the extracted core, where the kit draws each MOS's length and width
mismatch once a finger instance, so the 10 and 16 fingers of the sampling and bottom-plate switches
average their draws; on the schematic, which the specification's row names, each switch is one
instance drawn once, and the sigma is larger. The row well_supply_shift reads code 0, the lowest
code; the chosen code 7 has its own row, well_supply_shift_chosen, which is not met and stands in
signoff/pending.

The stretch row well_bias_gain is not met: against the same channel with its well tied to
vdd, the trimmed well changes SFDR by -0.8 dB at tt (see The well trim below). In the analog configuration of the same run, the core
passes DRC with no violation, LVS (Netgen: the layout and the schematic match uniquely, 14 nets)
and extraction with 194.4 fF of wiring capacitance, and its bandwidth row reads 764.5 MHz at
ss_cold and 748.0 MHz at ss_hot with the core extracted. Two figures have no row. In the same run
a full-scale step between two samples leaves at most 0.09 mV at the bottom fall (step_residue_mv,
ss_cold), and the well at ready lies within 0.62 mV of its value 64 cycles later (well_settle_mv,
ss_cold).

The model (doc/model.md) reads 92.6 dB SFDR at tt against the transistors' 90.9 dB in the same
model_check run, whose transistor deck runs at reltol 1e-5, and 87.1 dB at ss_cold, its worst
corner, against 71.8 dB from the sfdr bench; at the slow corners the model reads 15 to 19 dB
above the sfdr bench (doc/model.md, Results). Five planted faults pass: a ready edge one cycle
early in the sequencer (logic, 12 failures), the sequencer clocked from the raw clock pin (circuit,
powerdown_current_asleep reads 58.8 uA), the bootstrap capacitor drawn 4.8 um square in place of
48 um (circuit, model_sfdr falls to 4.1 to 23.6 dB over the corners), cm_buffer's power-down
inverter PMOS with its body on vss (circuit, forward_bias_asleep reads 1.08 to 1.32 V) and a PMOS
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
CPU minutes below are those that `make check` tables at its end (scripts/cpu_monitor.py reads each
run's processes from /proc, scripts/run_times.py adds them up) in the CI run of commit 51487c2
(.ci/run in a clean clone with an empty HOME, both configurations at once on 8 cores).

| Configuration | Check or bench | Runs | CPU minutes, least to most a run | CPU minutes in all |
|---|---|---|---|---|
| bluewell_sampler | well_gain: 4 corners, at tt two sfdr decks on the converting load as two processes | 4 | 12.9 to 34.7 | 78.7 |
| bluewell_sampler | channel: 4 corners, real sequencer | 4 | 16.6 to 18.2 | 69.8 |
| bluewell_sampler | sfdr: 4 corners, sequencer outputs driven | 4 | 11.3 to 13.3 | 50.2 |
| bluewell_sampler | model: 4 corners and 5 mismatch samples | 9 | 2.3 to 6.6 | 42.9 |
| bluewell_sampler | offset: 30 mismatch samples at tt | 30 | 0.8 to 1.1 | 28.4 |
| bluewell_sampler | model_check: tt, the sfdr deck at reltol 1e-5 and the model's decks | 1 | 27.6 | 27.6 |
| bluewell_sampler | fault bootstrap_cap_digit_dropped: the model at 4 corners | 1 | 9.7 | 9.7 |
| bluewell_sampler | well_bias: 4 corners, three supplies each | 12 | 0.7 to 0.9 | 9.5 |
| bluewell_core | bandwidth: ss_cold, ss_hot | 2 | 4.5 to 4.8 | 9.4 |
| bluewell_sampler | bandwidth: ss_cold, ss_hot | 2 | 4.1 to 4.1 | 8.2 |
| bluewell_sampler | clock_gen: 4 corners, two more supplies at two | 8 | 0.7 to 0.8 | 5.7 |
| bluewell_sampler | powerdown, ff_hot, and its fault sequencer_raw_clock | 2 | 1.7 to 1.8 | 3.5 |
| both | DRC, stability, sleep, sequencer, noise, the other two faults, cells | 19 | 0.0 to 0.3 | 1.4 |
| all | | | | 344.9 |

The sequencer's OpenROAD flow is not in the table, because its processes run in the flow's own
folder, outside the run folder that scripts/cpu_monitor.py watches; it ran for 2 minutes (wall,
from its folder's file times). The whole CI run took 55.6 minutes (wall) on 8 cores, and `time make check` counted 349.8
CPU-minutes (user), above the 30 minutes and 200 CPU-minutes aimed at (pending row
ci_cpu_minutes). It is held there by the sum of the runs more than by the longest: the channel
bench wakes the whole channel through the real sequencer at every corner (the sequencer's
standard cells being 570 of its 772 MOS devices), the well_gain bench runs two 212-cycle
transients at tt, and signoff starts the command benches (well_gain, model_check, model) after
the decks, so they set the tail. No row was dropped or shortened to save time.

The channel bench runs at reltol 1e-3 on a timeline 29 cycles shorter than before. In a
comparison run before the bootstrap capacitor grew to 3.5 pF, not repeated since, against the same
deck at reltol 1e-4 on the old timeline, at tt (schematic core): first_sample_error 0.040
against 0.053 mV, held_error 4.302 against 4.198 mV, step_residue 0.015 against 0.004 mV,
boot_charge 99.980 against 99.981 %, well_settle 0.028 against 0.029 mV, forward_bias 0.0998
against 0.0931 V, power 0.6417 against 0.6402 mW, idd_pd 1.856 against 1.761 uA, well_drop
0.0048 against 0.0064 mV, ready 72 cycles and no early sample in both. Every figure stays within
its row's margin.

The driven benches keep the sequencer's clock load on clk_gated (benches/sequencer_clock_load.sp,
each of the twelve flip-flops' first clock inverter with its own load). `make clock-load` runs
the channel bench and its driven twin at reltol 1e-4 (schematic core). Its last run, before the
bootstrap capacitor grew to 3.5 pF, read clock to bottom fall
989.2 against 988.9 ps at tt and 1564.0 against 1563.5 ps at ss_hot. Track length: 1.9640
against 1.9701 ns at tt and 1.7814 against 1.7913 ns at ss_hot. The largest difference is
9.8 ps, within the 10 ps allowed.

The analog configuration simulates the kit's standard cells from their extracted layouts, and
the models configuration from their netlists. With the core extracted in both, the bandwidth
at ss_hot reads 748.0 MHz in the analog configuration and 745.3 MHz in the models
configuration (CI run of commit 51487c2).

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

The trim word selects one of eight taps of the well buffer, 0.73 V to 0.90 V at tt. Before the
bootstrap capacitor grew to 3.5 pF, SFDR at 111.3 MHz was set by the image of the input about half
the clock rate, which comes from the bootstrap's gate drive alternating with the plate level that
the SAR leaves behind, and the well moved SFDR by less than 2 dB (doc/sfdr_breakdown.md, schematic
runs at tt and ss_cold). In the CI run of commit 51487c2 the image sets SFDR only at ss_hot, and
HD3 or HD5 at the other corners.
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
0.375 V at code 0), and the well at the chosen code moves by 30.3 mV over the supply range at
ss_hot (project row well_supply_shift_chosen, not met in the CI run of commit 51487c2).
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
