# bluewell_sampler datasheet

bluewell_sampler is one channel of a four-way time-interleaved track-and-hold on IHP SG13G2
(kit ihp-sg13g2). It samples a 0.8 Vpp differential input at 250 MS/s onto the 1 pF per side
cap_cmim array of the SAR that follows, with bottom-plate sampling to a 0.3 V common-mode buffer.
Each side switches through a bootstrapped sg13_lv NMOS (34 um) in parallel with a 4 um PMOS. Both
PMOS switches share one n-well, which a trimmed rppd string and a folded flipped voltage follower
hold below vdd. A bias mirror with power-down feeds the analog blocks, and a SystemVerilog wake
sequencer, synthesised to sg13g2_stdcell cells, raises ready once the channel has settled after pd.

We quote every figure with the run that made it and say whether it comes from the extracted
core, the schematic or the model. "Extracted core" means the core (both switch sets and the
16 + 16 unit array) simulated from its layout, extracted by Magic with wiring capacitance only,
while every other cell stays on its schematic. "Model" figures come from the Python model
(doc/model.md), whose parameters come from block simulations of the extracted core at the same
corner. The README's [results table](../README.md#results) carries the same run with
the project's own rows as well.

## Block diagram

```
             +------------------------------ bluewell_sampler ------------------------------+
clk ---50R-->| clock_gen: clk AND NOT pd at the pin, non-overlap, early bottom phase        |
pd --------->|   |                ^ track_enable,               | track, track_b,           |
             |   | clk_gated      | bottom_release              | hold, bottom              |
             |   v                |                             v                           |
             | wake_sequencer ----+                      bootstrap_p, bootstrap_n           |
             |   |  |                                           | gate_p, gate_n            |
             |   |  +-- well_enable --> well_bias               v                           |
             |   +--------------------------------------------------------------------------|--> ready
in_p --50R-->|-------------------------> core: NMOS || PMOS switch per side ----------------|--> sample_p, sample_n
in_n --50R-->|------------------------->       16 + 16 cap_cmim, bottom switches -----------|--> common_p, common_n
             |                                          ^ vcm            ^ well             |
ibias ------>| bias_gen --> cm_buffer (5T OTA, 0.3 V) --+                |                  |
trim2:0 ---->|          --> well_bias (rppd taps, 8:1 mux, folded FVF) --+                  |
             +------------------------------------------------------------------------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, substrate at vss |
| in_p, in_n | input | 0.6 V common mode, 0.8 Vpp differential full scale, driven from 50 ohm per side |
| clk | input | 250 MHz, 50 % duty |
| ibias | input | 20 uA sourced into the pin |
| pd | input | power-down, active high, asynchronous |
| trim2, trim1, trim0 | input | static well trim word, one code per process |
| ready | output | high once sampling is enabled |
| sample_p, sample_n | output | array plates, on the inputs during track |
| common_p, common_n | output | array common nodes to the comparator, at vcm during track |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 100 C |
| Clock | 250 MHz, 50 % duty, 60 ps edges from a 50 ohm source in every testbench |
| Input | 0.6 V common mode, 0.8 Vpp differential, 50 ohm per side |
| Bias | 20 uA into ibias, not counted in the supply figures |
| Trim word | code 7 (trim2 to trim0 high) at every process, from benches/trim_codes.sp |
| Plate load | the SAR's switches (a 2 um NMOS and 4 um PMOS transmission gate in the testbenches) and 20 fF per plate |
| Common-node load | 10 fF per side, the comparator input |

The 1 pF per side array is part of the core, because the layout draws it as the stand-in for the
SAR's array. The sign-off corners are these:

| Corner | MOS | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| ss_cold | ss | 1.08 | 0 | wcs |
| ss_hot | ss | 1.08 | 100 | wcs |
| ff_hot | ff | 1.32 | 100 | bcs |

## Operation

A sample is a fall of the internal bottom phase. During track the bottom-plate switches hold
common_p and common_n at vcm and the sampling switches connect each input to its plate. The
bottom phase falls about 100 ps before the switch gates (the clock_bottom_lead row holds the lead
to 80 to 150 ps), which fixes the charge before the signal-dependent turn-off of the sampling
switches. The held sample is (sample_p - common_p) - (sample_n - common_n).

After pd falls the sequencer counts rising edges of the gated clock:

| Step | Cycles | State |
|---|---|---|
| Asleep | pd high | clock stopped at the pin, track low, hold high, bottom high, vcm at vss, well at vdd, bias off |
| Bias | 0 to 16 | bias and vcm settle, the well stays at vdd; the bootstrap capacitors hold only what MNcharge gives them in weak inversion, since their pumps run on the track and hold phases |
| Plates | 16 to 32 | track phases run with bottom held high, so the plates follow the input and nothing is held; the pumps run and the bootstrap capacitors charge |
| Well | 32 to 72 | the well follower takes the well down with the plates on the input |
| Ready | 72 | bottom_release and ready rise at a rising clock edge |

Raising pd stops the clock at the pin and resets the sequencer at once. ready falls, bottom returns
high, vcm goes to vss and the well to vdd.

## Power-up and SAR rules

These rules bind the user of the channel. The testbenches follow every one of them, and a channel
driven otherwise is not covered by any figure below.

- pd must be high while vdd ramps and until vdd is within 1.08 to 1.32 V. There is no power-on
  reset, so only pd resets the sequencer. ready, like every output, is undefined while vdd is below
  its range.
- in_p and in_n may be driven only once vdd is in range. Until then the switch well is not pulled
  up, and an input near 0.8 V forward-biases the sampling PMOS.
- Nothing is sampled before ready. The bottom phase is held high until then, so the plates follow
  the input but hold no charge, and the SAR must ignore them. ready rises at the 72nd rising clk
  edge after pd falls at every corner, and the first sample after it is already within the first_sample row's 0.5 mV
  of the settled value.
- The SAR may drive the plates only after each held sample is read and must end its drive before
  the bottom phase rises for the next track. The testbenches read the sample 0.4 ns after the
  bottom fall. Timed from clk, that leaves the window in the table below.
- During hold the SAR may drive the plates only to levels within 0.4 to 0.8 V, and its first step
  must go to 0.6 V. The plates share one n-well that can sit as low as 0.5 V, and a plate stepped
  from 0.8 V to 0.4 V at once takes its common node to about -0.1 V at ff_hot, where the off
  bottom-plate switch leaks charge out of the array.

| Instant | Referenced to | tt (ns) | ss_cold (ns) | ss_hot (ns) | ff_hot (ns) |
|---|---|---|---|---|---|
| held sample read, plates free for the SAR (latest) | falling clk edge | 1.39 | 1.99 | 1.98 | 1.12 |
| bottom phase rises, SAR drive must have ended (earliest) | next rising clk edge | 1.10 | 1.81 | 1.76 | 0.75 |

These instants were read from the sfdr testbench's records of the CI run of commit 51487c2
(extracted core, every sample after ready), with clk at the pin and the internal bottom phase each
taken where it crosses half the supply. They hold at the four sign-off corners: there a SAR timed
from clk has from 1.99 ns after the falling edge to 0.75 ns after the next rising edge, 0.76 ns.
The channel testbench of the same run, with the real sequencer on clk_gated and its looser reltol
of 1e-3, reads both instants up to 30 ps later (read 2.005 ns after the falling edge at ss_cold, bottom
rise 0.758 ns after the rising edge at ff_hot). Fast MOS at 0 C lies inside the operating conditions but at no sign-off corner; there
clock_gen's gates are faster than at ff_hot (its gated clock 12 ps faster at 0 C than at 100 C with
ff MOS, wcs passives and 1.32 V, crossings record, doc/crossings.md), so the bottom phase rises
earlier than the tabulated 0.75 ns, and the SAR must end its drive with margin before that instant.
The stand-in SAR of the testbenches drives from 2.1 ns after the falling edge to 0.61 ns after the
rising edge, which the project rows stand_in_read_margin (113 ps at ss_cold) and
stand_in_release_margin (141 ps at ff_hot) hold to at least 50 ps.

## Results

<!-- results: scripts/results_table.py -->
Figures from the CI run of commit 51487c2. Each corner shows the worst value over its conditions and samples.

| Row | Figure | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | Result | Bench | From |
|---|---|---|---|---|---|---|---|---|---|---|
| function_tt | Held sample against the input at the sampling instant, full-scale 7.8125 MHz sine, typical (transistors) | ≤ 8 | mV | 4.578 |  |  |  | met | channel | extracted core, schematic elsewhere |
| function | Held sample against the input at the sampling instant, full-scale 7.8125 MHz sine, every corner (transistors) | ≤ 8 | mV | 4.578 | 5.225 | 5.208 | 4.803 | met | channel | extracted core, schematic elsewhere |
| sfdr | SFDR, coherent 111.328125 MHz input, 57 cycles in 128 samples, every corner | ≥ 54 | dB | 85.44 | 71.82 | 69.61 | 89.44 | met | sfdr | extracted core, schematic elsewhere |
| bandwidth | Tracking bandwidth at both ends of the input range, slow corner, 1.08 V | ≥ 600 | MHz |  | 763 | 745.3 |  | met | bandwidth | extracted core, schematic elsewhere |
| offset | Differential offset sigma, untrimmed, fixed-seed mismatch run | ≤ 1.5 | mV | 0.08056 |  |  |  | met | offset | extracted core, schematic elsewhere |
| ktc_snr | kT/C-limited SNR at 100 C, full-scale sine (an estimate from .noise) | ≥ 66 | dB | 68.96 | 69.32 | 69.32 | 68.55 | met | noise | extracted core, schematic elsewhere |
| ready_time | Ready after power-down release | ≤ 128 | cycles | 72 | 72 | 72 | 72 | met | channel | extracted core, schematic elsewhere |
| first_sample | First sample after ready against the same DC input sampled 64 cycles later | ≤ 0.5 | mV | 0.02828 | 0.02441 | 0.01836 | 0.01355 | met | channel | extracted core, schematic elsewhere |
| no_early_sample | Samples taken before ready | ≤ 0 | samples | 0 | 0 | 0 | 0 | met | channel | extracted core, schematic elsewhere |
| forward_bias_wakeup | Largest junction forward bias from a supply ramp, asleep, waking and awake, input stepped across sleep | ≤ 0.3 | V | 0.225 | 0.2326 | 0.1936 | 0.2005 | met | channel | extracted core, schematic elsewhere |
| forward_bias_signal | Largest junction forward bias while sampling the full-scale SFDR input | ≤ 0.3 | V | 0.2305 | 0.2422 | 0.2025 | 0.2012 | met | sfdr | extracted core, schematic elsewhere |
| well_in_powerdown | PMOS well below VDD in power-down | ≤ 5 | mV | 0.001407 | 0.01828 | 0.01781 | 0.009435 | met | channel | extracted core, schematic elsewhere |
| bootstrap_startup | Bootstrap capacitor charge at ready, against its settled charge, from a discharged start | ≥ 99 | % | 99.9 | 99.64 | 99.56 | 99.95 | met | channel | extracted core, schematic elsewhere |
| power | Supply power of the whole channel, wake sequencer included, at 250 MS/s with a full-scale input, typical | ≤ 2 | mW | 0.7289 |  |  |  | met | channel | extracted core, schematic elsewhere |
| powerdown_current | Supply current in power-down, clock running, bias input excluded, fast corner, 100 C | ≤ 5 | uA |  |  |  | 3.894 | met | channel | extracted core, schematic elsewhere |
| well_floor | Lowest well bias over the eight trim codes | ≥ 0.5 | V | 0.7218 | 0.7655 | 0.7934 | 0.6895 | met | well_bias | schematic |
| cm_buffer_stability | Phase margin of the 0.3 V common-mode buffer in unity feedback, with its sampling load | ≥ 60 | deg | 84.44 | 84.38 | 86.65 | 89.29 | met | stability | extracted core, schematic elsewhere |
| well_buffer_stability | Phase margin of the flipped-voltage-follower loop, with the n-well load | ≥ 45 | deg | 70.6 | 72.2 | 71.68 | 68.43 | met | stability | extracted core, schematic elsewhere |
| well_bias_gain | SFDR gained by the trimmed well bias over the same switch with its well at VDD, typical | ≥ 6 | dB | -0.7936 |  |  |  | missed on the schematic (stretch) | well_gain | extracted core, schematic elsewhere |
| model_agreement | Model SFDR against the transistors, same input, typical | ≤ 3 | dB | 1.674 |  |  |  | met | model_check | model against the extracted core |
| model_sndr_single | Single-channel SNDR over a long record (model) | none | dB | 69.4 | 69.45 | 67.99 | 68.23 | measured on the schematic (stretch) | model | model, parameters from the extracted core |
| model_sndr_interleaved | Four-channel interleaved SNDR, four mismatched channels per sample, zero skew (model) | none | dB | 66.31 |  |  |  | measured on the schematic (stretch) | model | model, parameters from the extracted core |
| sequencer_bench | Self-checking sequencer bench against its reference model, Icarus and Verilator | ≤ 0 | failures | 0 |  |  |  | met | sequencer | RTL |
| sequencer_reset | Outputs unknown after reset, Icarus | ≤ 0 | outputs | 0 |  |  |  | met | sequencer | RTL |
| sequencer_route | Routing violations after the sg13g2_stdcell OpenROAD flow | ≤ 0 | violations | 0 |  |  |  | met | sequencer_flow | routed layout (OpenROAD flow) |
| sequencer_setup | Worst setup slack, slow and fast corners, 5% derate | ≥ 0 | ns | 2.242 |  |  |  | met | sequencer_flow | routed layout (OpenROAD flow) |
| sequencer_hold | Worst hold slack, slow and fast corners, 5% derate | ≥ 0 | ns | 0.1258 |  |  |  | met | sequencer_flow | routed layout (OpenROAD flow) |
<!-- end of results -->

The table holds the specification's rows and is written by scripts/results_table.py
(`make datasheet`) from the run's values.csv and report.json. Bench names the testbench that
printed the figure, whose run folder in the sign-off run is spec/BENCH/CORNER. In that
configuration signoff labels every analog figure "on the schematic". The table reads "extracted
core, schematic elsewhere" for benches whose decks hold the core, because the models configuration
gives the core its layout key. In the same run the drawn core passed DRC with no violation and LVS
(Netgen: the layout and the schematic match uniquely, 14 nets), and its planted fault (a PMOS
outside the shared well) was caught by LVS.

Notes on the rows:

- well_bias_gain is a stretch row and is not met. The trimmed well changes SFDR by -0.8 dB at tt
  against the well tied to vdd, both on the converting stand-in SAR with the third harmonic
  (bin 43) as the largest spur (well_gain testbench). doc/well_trim_attempts.md records the
  attempts at a switch pair whose trimmed well gains more.
- model_agreement compares the model's SFDR with the sfdr testbench's deck run at reltol 1e-5 at
  tt, both from one run of the model_check testbench (92.6 dB against 90.9 dB). The two stretch
  rows of the model are printed and gate nothing.
- The sequencer's rows come from the stock OpenROAD flow on sg13g2_stdcell at 250 MHz, slow and
  fast Liberty and a 5 % derate (flow/, sequencer_flow testbench), read from the flow's own
  reports on the routed layout.
- The offset comes from 30 fixed-seed mismatch samples at tt and is read on the extracted core,
  where the kit draws each MOS's length and width mismatch once a finger instance, so the 10 and
  16 fingers of the sampling and bottom-plate switches average their draws; on the schematic,
  which the specification's row names, each switch is one instance drawn once, and the sigma is
  larger.
- ktc_snr is an estimate from .noise in the track state at 100 C, because ngspice has no periodic
  noise analysis and its devices are silent in transient.

## Power and power-down current by block

The split by block below was run before the bootstrap capacitor grew to 3.5 pF with its local
hold buffer, and the bootstraps now draw more. In the CI run of commit 51487c2 the power row reads
0.729 mW at tt (channel testbench, full-scale 7.8125 MHz sine, extracted core), and the power-down
rows read 3.89 uA after a wake (channel testbench) and 3.02 uA at the long-sleep operating point
(powerdown testbench), both at ff_hot. To split the power by block, we ran the channel outside CI
with a 0 V sense source in series with the vdd pin of each block:

- awake at tt, 27 C and 1.2 V with the full-scale 111.3 MHz input, woken through the real
  sequencer and averaged over 16 clock cycles from cycle 80, after ready,
- asleep at ff, 100 C and 1.32 V with bcs passives, pd high from power-up and the clock running,
  inputs at 0.4 V and 0.8 V as in the powerdown testbench, averaged over cycles 12 to 20.

The script checks that the block currents add up to the supply current within 0.2 %, and that
ready is high over the whole awake window and low asleep.

<!-- power split: scripts/power_split.py -->
Written by scripts/power_split.py (`make power-split`) from plain ngspice runs of benches/power_split.sp at commit 3003d07, every cell on its schematic (core included) and the sequencer from its synthesised netlist. CPU time: 19.0 min awake and 2.8 min asleep, one thread a run.

| Block | Awake (uA) | Awake (uW) | Awake share (%) | Asleep (uA) | Asleep share (%) |
|---|---|---|---|---|---|
| clock_gen | 248.76 | 298.5 | 47.6 | 1.906 | 47.6 |
| bootstrap_p | 35.77 | 42.9 | 6.8 | 0.355 | 8.9 |
| bootstrap_n | 35.78 | 42.9 | 6.8 | 0.355 | 8.9 |
| core | 0.00 | 0.0 | 0.0 | 0.000 | 0.0 |
| well_bias | 70.49 | 84.6 | 13.5 | 0.669 | 16.7 |
| cm_buffer | 79.21 | 95.1 | 15.1 | 0.024 | 0.6 |
| bias_gen | 0.00 | 0.0 | 0.0 | 0.103 | 2.6 |
| wake_sequencer | 53.08 | 63.7 | 10.1 | 0.588 | 14.7 |
| whole channel | 523.10 | 627.7 | 100 | 3.999 | 100 |
<!-- end of power split -->

The core has no device on vdd, so its row reads zero. The array's charge comes from the inputs and
from vcm, whose buffer is counted under cm_buffer. bias_gen passes the ibias current on to
well_bias and cm_buffer, which draw their mirrored currents through their own supply pins, so
bias_gen itself draws almost nothing from vdd while awake.

In that run the channel drew 628 uW awake, against the 0.729 mW of the CI run above, and 4.00 uA
asleep, read 12 to 20 cycles after power-up, where the powerdown testbench now starts from the
long-sleep operating point and reads 3.02 uA. Against the budgets of the architecture note
(bluewell_sampler architecture, Budgets), clock_gen and the bootstraps stayed well below their
shares while awake in that run. Asleep, the sequencer drew 0.59 uA against its 0.3 uA share and the
analog blocks (well_bias, cm_buffer and bias_gen) 0.80 uA against 0.6 uA. The CI run's 3.89 uA
after a wake leaves 1.1 uA to the specification's 5 uA.

## Plots

The plots are written by scripts/plot_datasheet.py (`make plots`) from a sign-off run folder and
the run's name, and each title names both and the source of its figures. The plots below come from
the build/signoff folder of the CI run of commit 51487c2, except the trim plot, which comes from
the trim search record, and the layout and sequencer pictures, which `make layout` and `make
flow-picture` draw.

![Spectrum of the held samples at tt](sfdr_spectrum_tt.png)

Spectrum of the 128 held samples at tt, full-scale 111.328125 MHz input (57 cycles in 128), sfdr
testbench, extracted core, CI run of commit 51487c2. SFDR is 85.4 dB, set by the third harmonic
in bin 43; the image in bin 7 lies at -91.8 dBc.

![Spectrum of the held samples at ss_cold](sfdr_spectrum_ss_cold.png)

The same at ss_cold (71.8 dB, set by the fifth harmonic in bin 29; HD3 at -74.6 dBc and the image
at -77.4 dBc). The worst corner of the run is ss_hot (69.6 dB, set by the image in bin 7), which is
not plotted. At ss_cold the spurs near -75 dBc are partly numerical, and halving the solver's
tolerances moves SFDR by about 2 dB there (doc/sfdr_breakdown.md).

![Supply ramp and wake-up at tt](wake_up_tt.png)

Supply ramp with pd high, wake-up and the first samples at tt, channel testbench with the real
sequencer, extracted core, CI run of commit 51487c2. The well leaves vdd at cycle 32 and ready
rises 72 cycles after pd falls.

![Tracking response at the slow corners](tracking.png)

Tracking at ss_cold and ss_hot (1.08 V), bandwidth testbench, extracted core, CI run of commit
51487c2 (763.0 MHz at ss_cold and 745.3 MHz at ss_hot, the lowest of the four). Each side carries 10 mV tones at 7.8125 and 601.5625 MHz, first at one end of the input
range and then at the other, and the held amplitudes give one single-pole bandwidth per side and
end. The left panel shows the lowest of the four at each corner against a 600 MHz pole, and the
right panel shows all of them.

![SFDR against trim code](sfdr_trim_codes.png)

SFDR of the awake sampler's 16 held samples at 109.375 MHz against the trim code, sampler_spur
testbench, schematic, from the trim search record (doc/trim_record.md, `make trim` and
`make trim-floor`, commit 3f2ea4f, with the earlier 50 mV trim steps). Each dot is one code of one run at 0 or 100 C and 1.08 or
1.32 V, and each line is the worst run of a process. The search ranks codes on the largest harmonic rather than on
SFDR and reads no difference below the record's numerical floor (8.7 dB) as a preference, so it
takes the highest code, 7, at every process, which also leaves the most margin against forward
bias.

![Offset histogram](offset_histogram.png)

Offset of the 30 fixed-seed mismatch samples at tt, offset testbench, extracted core, CI run of
commit 51487c2 (sigma 80.6 uV). On the schematic, which the specification's row names, the kit
draws the switches' length and width mismatch once a device rather than once a finger, and the
sigma is larger (see the offset note under Results).

![Core layout](core_layout.png)

The core, 86.6 by 57.6 um, drawn by layout/core.py (`make layout`). The 16 + 16 unit array sits in
a common-centroid arrangement inside a ring of dummy units, with the two switch sets mirrored about
its axis.

![SFDR and SNDR against input frequency](model_sweep.png)

SFDR (128 samples, no noise) and SNDR (1024 samples with the kT/C and jitter estimates) of one
channel against input frequency at tt, from the model with its parameters from the model testbench
at tt, CI run of commit 51487c2. The open markers are the sfdr testbench's transistor figures at
111.3 MHz at each corner (extracted core) and the filled ones the model's at the same corners: the
model reads 92.6, 87.1, 88.5 and 93.5 dB at tt, ss_cold, ss_hot and ff_hot against the
transistors' 85.4, 71.8, 69.6 and 89.4 dB.

![Four channels interleaved](interleaved_spectrum.png)

Spectrum of four channels interleaved at 1 GS/s, 111.2 MHz full scale, zero skew, with the gain
and offset of the four channels of the first mismatch sample of the model testbench, from the
model, CI run of commit 51487c2 (SNDR 66.2 dB). The offset spread puts its spurs at a quarter and
half of the aggregate rate (-69.4 dBc at 250 MHz and -84.7 dBc at 500 MHz). The model takes that spread from the extracted
core, where the kit draws length and width mismatch once a finger; the schematic's spread, drawn
once a device, is larger and would raise these spurs.

![Routed sequencer](sequencer_routed.png)

The wake sequencer after the stock OpenROAD flow on sg13g2_stdcell (`make flow`, `make
flow-picture`).
