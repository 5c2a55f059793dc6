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

RESULTS_TABLE

## Tools this project needs

`signoff` is the project's sign-off command and must be installed on the machine. It runs
the benches at the corners of the specification and judges every figure. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list in signoff/pending. The design also needs ngspice 45,
xschem, Yosys with read_slang, Python 3 with NumPy and pytest, and the IHP SG13G2 PDK under
`$PDK_ROOT`.

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make channel` | builds every netlist and runs the channel bench at tt, printing its figures |
| `make check` | builds everything, runs the pytest tests, then `signoff run` on every configuration in signoff/ |

`.ci/run` calls `make check`.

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

Power-up and the SAR must follow three rules:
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

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: clock_gen, bootstrap, core, well_bias, cm_buffer, bias_gen |
| spice/ | the channel, hand-written SPICE |
| rtl/ | the wake sequencer in SystemVerilog |
| scripts/ | synthesis, the mapped netlist to SPICE, the trim search |
| benches/ | ngspice decks, one bench a file, and the trim table |
| bluewell/ | measurement code: records, FFT and SFDR, bandwidth, forward bias, bench figures |
| tests/ | pytest tests of the measurement code and the sequencer |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, trim record, design failures |
