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

Every figure below comes from the schematic: the leaf cells' xschem netlists and the
sequencer's mapped netlist, simulated in ngspice by `signoff run`. No layout is drawn yet, so
nothing here is extracted, and the model does not exist yet. Rows that are not met or not
built stand in signoff/pending with their reasons.

<!-- results: scripts/results_table.py -->
Figures from the sign-off run of commit 36c4f7b (.ci/run in a clean clone on 8 cores, 22 December 2026). Each corner shows the worst value over its conditions and samples.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | Result | From |
|---|---|---|---|---|---|---|---|---|
| function_tt | ≤ 8 | mV | 4.198 |  |  |  | met | schematic |
| function | ≤ 8 | mV | 4.198 | 5.51 | 5.288 | 4.38 | met | schematic |
| sfdr | ≥ 54 | dB | 76.6 | 69.69 | 74.85 | 86.88 | met | schematic |
| bandwidth | ≥ 600 | MHz |  | 764.8 | 745.9 |  | met | schematic |
| offset | ≤ 1.5 | mV | 0.2142 |  |  |  | met | schematic |
| ktc_snr | ≥ 66 | dB | 68.9 | 69.27 | 69.27 | 68.48 | met | schematic |
| ready_time | ≤ 128 | cycles | 72 | 72 | 72 | 72 | met | schematic |
| first_sample | ≤ 0.5 | mV | 0.05328 | 0.2029 | 0.1424 | 0.05763 | met | schematic |
| no_early_sample | ≤ 0 | samples | 0 | 0 | 0 | 0 | met | schematic |
| forward_bias_wakeup | ≤ 0.3 | V | 0.09309 | 0.109 | 0.07172 | 0.105 | met | schematic |
| forward_bias_signal | ≤ 0.3 | V | 0.09532 | 0.0869 | 0.07152 | 0.09354 | met | schematic |
| well_in_powerdown | ≤ 5 | mV | 0.006445 | 0.006959 | 0.009961 | 0.03614 | met | schematic |
| bootstrap_startup | ≥ 99 | % | 99.98 | 99.8 | 99.74 | 100 | met | schematic |
| power | ≤ 2 | mW | 0.6403 |  |  |  | met | schematic |
| powerdown_current | ≤ 5 | uA |  |  |  | 3.514 | met | schematic |
| well_floor | ≥ 0.5 | V | 0.5621 | 0.6038 | 0.615 | 0.5486 | met | schematic |
| cm_buffer_stability | ≥ 60 | deg | 85.06 | 84.67 | 86.89 | 89.54 | met | schematic |
| well_buffer_stability | ≥ 45 | deg | 70.19 | 75.31 | 75.08 | 68.06 | met | schematic |
| well_bias_gain | ≥ 6 | dB | -1.295 |  |  |  | not met (stretch) | schematic |
| model_agreement | ≤ 3 | dB |  |  |  |  | not measured | not run |
| model_sndr_single | none | dB |  |  |  |  | not measured (stretch) | not run |
| model_sndr_interleaved | none | dB |  |  |  |  | not measured (stretch) | not run |
| sequencer_bench | ≤ 0 | failures | 0 |  |  |  | met | RTL |
| sequencer_reset | ≤ 0 | outputs | 0 |  |  |  | met | RTL |
| sequencer_route | ≤ 0 | violations |  |  |  |  | not measured | not run |
| sequencer_setup | ≥ 0 | ns |  |  |  |  | not measured | not run |
| sequencer_hold | ≥ 0 | ns |  |  |  |  | not measured | not run |
| well_supply_shift | ≤ 25 | mV | 10.66 | 1.891 | 21.66 | 12.9 | met | schematic |
| powerdown_current_asleep | ≤ 5 | uA |  |  |  | 3.982 | met | schematic |
| clock_nonoverlap | ≥ 100 | ps | 187.7 | 302.6 | 298.2 | 131.8 | met | schematic |
| clock_bottom_lead | ≥ 80 and ≤ 150 | ps | 117.5 | 130.7 | 98.64 | 99.38 | met | schematic |
| clock_track | ≥ 1.75 | ns | 2.079 | 1.959 | 1.962 | 2.101 | met | schematic |
<!-- end of results -->

The stretch row well_bias_gain is not met: against the same channel with its well tied to
vdd, the trimmed well changes SFDR by -1.3 dB at tt, because the trim hardly moves the bow of
this switch pair (see The well trim below). Two figures have no row. In the same run
(schematic), a full-scale step between two samples leaves at most 1.23 mV at the bottom fall
(step_residue_mv, ss_cold), and the well at ready lies within 0.62 mV of its value 64 cycles
later (well_settle_mv, ss_cold).

![Spectrum of the held samples at tt](doc/sfdr_spectrum_tt.png)

![Supply ramp and wake-up at tt](doc/wake_up_tt.png)

The plots are written by scripts/plot_datasheet.py (`make plots`, needs matplotlib) from the
sfdr and channel benches of the sign-off run named above (commit 36c4f7b), at tt, on the schematic.

## Tools this project needs

`signoff` is the project's sign-off command and must be installed on the machine. It runs
the benches at the corners of the specification and judges every figure. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list in signoff/pending. The design also needs ngspice 45,
xschem, Yosys with read_slang, Icarus Verilog and Verilator, KLayout with its Python module
(the layout script and signoff's DRC), Magic and Netgen (signoff's extraction and LVS),
Python 3 with NumPy and pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`.

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make channel` | builds every netlist and runs the channel bench at tt, printing its figures |
| `make check` | builds everything, runs the pytest tests, then `signoff run` on every configuration in signoff/ |

`.ci/run` calls `make check`.

## Run time

Each run is one ngspice process on one thread. The times below are the wall times of single
runs inside the sign-off run of commit 36c4f7b (.ci/run in a clean clone, eight runs at a
time on 8 cores), which stand close to each run's CPU time.

| Bench | Runs in sign-off | tt (min) | ss_hot (min) |
|---|---|---|---|
| channel | 4 corners | 21.0 | 17.6 |
| sfdr | 4 corners | 22.3 | 18.5 |
| well_gain | tt, two channels in parallel | 19.7 | not run |
| bandwidth | ss_cold, ss_hot | not run | 11.8 |
| offset | 30 mismatch samples at tt | 0.7 each | not run |
| well_bias | 4 corners, three supplies each | 1.0 | 1.0 |
| clock_gen | 4 corners | 0.6 | 0.7 |
| powerdown | ff_hot only (1.2 min), once more for its planted fault | not run | not run |
| noise, stability, sequencer | 4, 4 and 1 runs | under 0.1 | under 0.1 |

The channel, sfdr and well_gain benches dominate. Each simulates about 210 clock cycles of the
whole channel, because every channel bench wakes through the real sequencer (72 cycles) and
the sequencer's 42 standard cells hold 570 of the channel's 772 MOS devices. signoff starts the command
bench well_gain after the decks, so it sets the tail of the run. The whole CI run took 46
minutes (wall) and 260 CPU-minutes on 8 cores, above the 30 minutes aimed at. None of these
benches was shortened, because each row needs its whole record.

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
| Bias | 0 to 16 | bias, vcm and the bootstrap capacitors charge, the well stays at vdd |
| Plates | 16 to 32 | track phases run with bottom held high, so the plates follow the input |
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

The trim word selects one of eight taps of the well buffer, 0.56 V to 0.90 V at tt. SFDR at
111.3 MHz is set by the image of the input about half the clock rate, which comes from the
bootstrap's gate drive alternating with the plate level that the SAR leaves behind, and the
well moves SFDR by less than 2 dB (doc/sfdr_breakdown.md, schematic runs at tt and ss_cold).
The trim search (`make trim`, then `make trim-floor`) therefore ranks the codes on the largest
harmonic of the awake sampler's held samples, with the image left out, at tt, ss, ff, sf and
fs, each at both temperature and supply ends. Halving the solver's tolerances moves a code's
harmonic by up to 8.7 dB at ss_cold, more than the codes differ, so the search takes the
highest code within that resolution, code 7 at every process, which also leaves the most
margin against forward bias (doc/trim_record.md). With this switch pair (34 um NMOS, 4 um
PMOS) the trim has no effect that the benches resolve. Two attempts with a wider PMOS gained
at most 2.1 dB over the well at vdd and lost SFDR (doc/well_trim_attempts.md), so the stretch
row well_bias_gain stays printed as not met. Its fix needs the bootstrap's charge loss at track
start made independent of the plate's previous level first.

## Open items

signoff/pending lists every row and part that is not met or not built, with its reason.
In short: the Python model with its agreement row and the planted circuit fault that must move
a model figure, the sequencer's OpenROAD flow with its route and slack rows, and the datasheet.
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
| scripts/ | synthesis, the mapped netlist to SPICE, the trim search, crossings, the SFDR breakdown, the clock-load check, the sequencer bench, the results table and plots |
| benches/ | ngspice decks, one bench a file, and the trim table |
| bluewell/ | measurement code: records, FFT and SFDR, spurs, bandwidth, forward bias, bench figures |
| tests/ | pytest tests of the measurement code, the trim choice and the sequencer, and the planted faults |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | design review, breakdown, trim record and attempts, crossings, design failures, plots and the layout picture |
