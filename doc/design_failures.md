# Design failures

Each failure met while the blocks were designed, with its cause and fix. The figures
come from schematic simulations in ngspice.

## clock_gen: bottom lead from a stage like the gate discharge
The first lead delay was a cascoded NMOS stage discharging a MOS load, like the
bootstrap's gate discharge. It gave 85 ps at ff_hot and 217 to 228 ps at ss, because it
scales with MOS speed by about 2.4 times across the corners while the 80 to 150 ps window
allows 1.9. The lead now comes from an rppd and cap_cmim RC (13 kohm, about 14 fF) on the
track path, with four buffers in the bottom path to cancel the track path's gate delay.
The lead is 99 to 131 ps at every corner (clock_gen bench).

## clock_gen: track phase too short
Track was 1.62 ns at tt because the rising side carries the hold fall, the non-overlap
and the track rise. A late clock, clk_gated ORed with itself through three buffers, moves
the falling side later. Track is 1.96 ns at ss_hot.

## clock_gen: delay cell in the non-overlap
A dlygate4sd1 cell gave a 330 ps gap at tt, which cut the acquisition window. The gaps
now come from the logic alone (188 ps at tt, 132 ps at ff_hot).

## clock_gen: pin gate drive
The nor2b_2 pin gate was faster than nor2b_1 but raised the power-down current from 1.34
to 2.13 uA at tt. The pin gate stays nor2b_1 (343 ps from clk to clk_gated at tt).

## wake_sequencer: synchroniser latency
The two synchroniser flops and the output register delay every step by three edges. Each
step compares the count with its edge number minus three, so ready rises on edge 72.

## well_bias: plain replica could not meet the floor
The well is the tap plus the input device's Vsg, which fell by about 80 mV at ff_hot, and
taps near 0.9 V could not be fed at 1.08 V. A replica PMOS at eight times lower current
density cancels most of Vsg, so the taps sit 0.1 V lower, and a matched current source
returns the replica current so that the mux carries almost none.

## well_bias: mux resistance at ss_cold 1.08 V
Near 0.5 V both halves of each transmission gate are weak, and the leftover current moved
the low codes by up to 59 mV. The gates are 6 um wide.

## well_bias: FVF phase margin of 15 degrees
The well coupled into the input gate through the input device's gate capacitance. A
shorter input device, 0.5 pF on its gate, 1.5 pF on the output PMOS gate and a 5 kohm
degeneration resistor give 57 to 65 degrees.

## well_bias: leakage while disabled
Holding the output PMOS gate low let current run from the well through the input device
and the cascode to vss. The cascode gate is switched off while the well is disabled.

## well_bias: undershoot of the well at enable
With the output PMOS gate held at vss while disabled, the loop wound up while it slewed
that gate back, and the well undershot to 0.43 V at tt (channel bench), 0.37 V of forward
bias against a plate at 0.8 V. The gate is now held at a replica of its working level while
disabled and released 40 ns after enable through an RC delay, a small PMOS pulls the well
down fast at first, and the fold current is steered to vss until release. The undershoot
is 2 to 14 mV at every corner and both supply ends (well_bias bench transient).

## well_bias: supply shift of 25 mV at ss_hot
The NMOS copies in bias_gen and the PMOS mirror of the string lost accuracy with supply,
because the mirror's top device was in triode at 1.08 V. Composite (self-cascode) mirrors
in both blocks give 1.9 to 21.7 mV.

## well_bias: slow current tail after pd
After pd the PMOS mirror gates of well_bias floated toward vdd in subthreshold, and the
fold current source kept drawing a current that decayed over hundreds of nanoseconds (6.6 uA
32 ns after pd at tt). The release delay's RC node also crossed its inverter slowly. bias_gen
now pulls both consumers' mirror gates to vdd in pd, and an NMOS clears the release delay at
once when well_enable falls. The well_bias supply current 32 ns after pd fell from 6.6 to
0.9 uA at tt (block split bench, schematic).

## bootstrap: Cboot drained at the end of track
The series PMOS stayed on while the gate was discharged, so boot_top fell to 0.76 V and the
bootstrap drew 183 uW. A PMOS from vdd to the series PMOS's gate, on track, turns it off at
the end of track.

## bootstrap: bottom plate below vss at track start
The bottom plate floated while the gate charged from Cboot and went to -0.32 V. An NMOS from
the input to the bottom plate, on track, holds it.

## bootstrap: charge lost through the top-plate charger
With the bottom plate held at the input, boot_top rose above vdd while a PMOS charger was
still on, and the lost charge grew with the input. At 0.8 V input the N-side gate never
turned on. The top plate is now charged by an NMOS driven from a small charge pump.

## core: PMOS switch at 10 um
The bow of R(v) was -0.4 to -1.5 ohm and grew with the code, so the trim picked the lowest
code, where the plates went 0.38 V forward against the well. A 4 um PMOS puts the bow near
zero at tt.

## core: NMOS switch at 30 um
The pair reached 63.5 ohm at ss_hot 1.08 V against 65 ohm. 34 um gives 56.8 ohm.

## channel: input driven before the supply was up
The first channel run ramped the inputs with the supply. The switch well is pulled up only
once vdd exceeds a PMOS threshold, so the input at 0.4 V forward-biased the PMOS switch by
0.40 V against a well still near 0 V. The inputs are now driven only once vdd is in range,
which the port table requires.

## channel: stand-in SAR acting inside track
The clock path adds 0.64 ns (ff_hot) to 1.45 ns (ss_cold) between the clock's falling edge
and the bottom fall. The SAR stand-in, placed 1.1 ns after the falling edge, drove the plates
while the switches still conducted, which gave 31 mV of held error and 30 mV of step residue
at tt. The stand-in now acts from 1.95 to 2.5 ns after the falling edge, after the sample is
read and before the bottom phase rises again.

## channel bench: input step inside a track phase
For the same reason the full-scale step, placed 0.6 ns after a falling clock edge, landed
0.4 ns before a bottom fall, and the residue read 33 mV. The step now comes 0.3 ns after a
rising clock edge, inside hold at every corner.

## channel: stand-in SAR counted in the power-down current
The stand-in's PMOS bulks sat on vdd, so the plates' swing charged their junctions from the
channel's supply. They now have a supply of their own.

## bandwidth bench: tone current through vcm
With the same tones in phase on both inputs, the tone current of both arrays flowed into vcm,
whose impedance at 600 MHz (about 1 pF of decoupling behind the buffer) moved the common nodes
with the input. The bench read 205 MHz at ss_cold. A differential signal puts no current into
vcm, so the two sides now carry the tones in antiphase, and each side is still read alone at
its own end of the range: 765 MHz at ss_cold and 746 MHz at ss_hot.

## core layout: minimum area of via stack pads
The first drawing joined the substrate ties to the dummy ring and the bottom switches' gates
to their bus through via_stack PCells with two vias in one row. Such a stack leaves a
0.7 by 0.2 um pad on each layer it passes, under the 0.144 um² minimum area of Metal2, Metal3
and Metal4 (M2.d, M3.d, M4.d: six, four and four errors). These stacks now have two rows.
The gate stack sits just above its Metal1 strap, so that its taller Metal1 pad stays clear of
the source and drain strips.

## core layout: plates of the two sides coupled in antiphase
The first array had every column at an 8.0 um pitch, so the Metal5 bottom plates of
neighbouring P and N columns were 0.4 um apart and their TopMetal1 top plates 1.7 um apart.
The extraction gave 27.1 fF between common_p and common_n and 17.6 fF between sample_p and
sample_n. A differential signal swings these in antiphase, so each counts about twice, and
the bandwidth bench on the extracted core read 696 MHz at ss_cold and 681 MHz at ss_hot
(873 and 833 MHz on the schematic without wire loads). The five P to N column boundaries are
now 1.4 um wider. The couplings fell to 12.0 and 12.7 fF, the bench reads 727 and 703 MHz,
and the cell grew from 4585 to 4988 um². The boundaries are mirror-symmetric and equal, so
both centroids stay on the array's centre.

## core layout: width of the ntap1 well tap
The kit's deck refuses narrow ntap1 cells. At 0.6 um the PCell's Metal1 pin reaches past its
Metal1 (Pin.e), and at 0.5 um its nBuLay is narrower than 1 um (NBL.a) as well. A 0.8 um tap
passed. The shared well's tap is 1 um wide.

## well_bias: supply shift with ff MOS and wcs resistors
At ff MOS with wcs resistors the well at code 0 moved by 26 mV (0 C) and 44 mV (100 C) from 1.08
to 1.32 V, against 25 mV allowed. The folding cascode took its gate from tap7, which sits highest
with wcs resistors, while its Vgs is lowest at ff and hot, so the fold node rose to 0.55 to 0.62 V.
The follower's input device, whose source is the well at 0.63 V, was left with 50 to 80 mV across
it and worked in triode, so the well followed the fold node and the supply. The cascode gate was
moved to tap5 (tap3 of the later 25 mV string, at the same level), which sets the fold node near the 0.4 V that the cell was drawn for. The shift is 21 mV at
ff with wcs resistors and 100 C and 15 mV at ss_hot (was 22 mV), the loop gain at ss rose from 24 to
39 dB, and the lowest well fell by up to 16 mV (0.533 V at ff_hot and 1.08 V).

## clock_gen: bottom lead at the crossings
The bottom lead is an RC delay in the track path less the extra gate delay of the bottom path,
which has about eight more stages (the nand2b, four buffers and the buf_8 against the nand3b,
the sensing inverter, the nor2 and the inv_4). The sign-off corners move the gates and the RC
together, so the two cancel. Where they part, the lead leaves the 80 to 150 ps window: 159 ps at ss
and 1.32 V (0 C), 70 ps at ff and 1.08 V (100 C), 175 to 184 ps with ff MOS against wcs passives and
17 to 42 ps with ss MOS against bcs passives. With two or three bottom buffers and a shorter rppd the
gate delays cancel better, but the RC alone moves by 1.5 times between bcs and wcs, and its sensing
inverter moves it further with temperature and MOS, so no variant tried held the window over both
the sign-off corners and the crossings (best spread 1.93 against 1.88 allowed). The lead needs a
generator whose passive and MOS parts cancel, which is more than a small change, so the cases stand
as a project row and in the pending list.

## sfdr bench: held sample read after the stand-in SAR had started
With the sequencer's clock load on clk_gated, the bottom phase falls 1.6 ns after the clock's
falling edge at ss_cold, so the post read the held sample 2.0 ns after that edge, 45 ps after
the stand-in SAR began to drive the plates at 1.95 ns. The SAR's alternating 0.4 V and 0.8 V
levels leaked into the held samples through the half-on switches, and the sfdr bench read
66.8 dB at ss_cold (bin 43). Read 0.3 ns after the bottom fall, with the sampling switch
already off, the same record gives 72.5 dB. The stand-in now starts 2.1 ns after the clock's
falling edge, which still ends 60 ps before the bottom phase rises at ff_hot.

## well trim: low codes forward-bias the PMOS junctions
The trim search's sampler_spur runs measure the plates and inputs against the well at every
code. With the stand-in SAR driving a plate to 0.8 V and the bottom phase's rise kicking it
further, the plate reaches about 1.05 V. With 50 mV steps the well at code 0 sat at 0.51 to
0.56 V, so the plate stood up to 0.529 V above it (ff, 0 C, 1.32 V), and codes 0 to 4 passed the
0.3 V limit at one or more of the 20 runs (trim search of commit 3f2ea4f, schematic). The
well_floor row only holds the taps above 0.5 V, which is not enough for such a plate.

The steps are now 25 mV (Rstep 2.32 um in place of 4.92 um) and Rgap takes up the rest (33.15 um
in place of 14.95 um). The string keeps its 20 uA, Rcm and its total resistance, so vref_cm, tap7
and the well at code 7, the chosen code, do not move. The fold cascode's gate moves from tap5 to
tap3, which sits at the old tap5 level, so the fold node stays where the supply shift fix above
put it. In the well_bias bench (`signoff sim` at tt, ss_cold, ss_hot and ff_hot, schematic) the
well at code 0 and 1.2 V rises from 0.558 to 0.729 V at tt, code 7 still reads 0.901 V, the
lowest well over the codes is 0.690 V (ff_hot, 1.08 V) and the supply shift is 13.5, 18.1, 23.5
and 11.5 mV.

The supply shift sets how far the taps can rise. The string's current grows by about 3 % from
1.08 to 1.32 V at ss_hot, about 1.4 % of it from bias_gen and the rest from MPstring, which is
left with about 0.12 V at 1.08 V. Every tap moves in proportion to its level, and the row
well_supply_shift reads code 0, so its figure grows with tap0. A string with 3 mV steps, which
would hold every code within 0.25 V at ff, gives 29 mV at ss_hot in DC operating points of the
cell with bias_gen and a 20 uA bias (schematic, ss MOS, wcs resistors, 100 C), against 25 mV
allowed. In the same runs the well at code 7 moves by 30 mV, which the row does not see. Closing
the case needs a string current that holds at 1.08 V, and that moves code 7.

The trim search was rerun with this string (`make trim`, schematic) and stopped after 11 of its
20 runs. The tt runs, three of the four ss runs and the four sf runs finished. The ss run at
100 C and 1.32 V, the ff runs and the fs runs did not, so the search chose no code and
doc/trim_record.md still holds the runs of the old string. The ff run at 0 C and 1.08 V, where
the old string was worst, was made on its own with the search's configuration. In every
finished run code 7 reads the same forward bias as before within 3 mV. Forward bias in V:

| Run | Well, code 0 (V) | Code 0 | Code 3 | Code 7 | Code 0, old string | Codes past 0.3 V |
|---|---|---|---|---|---|---|
| ss_cold_temp_0.0_vdd_1.08 | 0.765 | 0.262 | 0.186 | 0.083 | 0.431 | none |
| ss_cold_temp_0.0_vdd_1.32 | 0.783 | 0.235 | 0.156 | 0.049 | 0.422 | none |
| ss_cold_temp_100.0_vdd_1.08 | 0.793 | 0.219 | 0.139 | 0.039 | 0.404 | none |
| tt_temp_0.0_vdd_1.08 | 0.714 | 0.321 | 0.250 | 0.153 | 0.488 | 0 |
| tt_temp_0.0_vdd_1.32 | 0.727 | 0.313 | 0.238 | 0.139 | 0.485 | 0 |
| tt_temp_100.0_vdd_1.08 | 0.745 | 0.269 | 0.195 | 0.097 | 0.442 | none |
| tt_temp_100.0_vdd_1.32 | 0.760 | 0.264 | 0.188 | 0.087 | 0.441 | none |
| ff_hot_temp_0.0_vdd_1.08 | 0.659 | 0.375 | 0.308 | 0.218 | 0.528 | 0 to 3 |
| sf_temp_0_vdd_1.08 | 0.712 | 0.337 | 0.265 | 0.168 | 0.506 | 0 to 1 |
| sf_temp_0_vdd_1.32 | 0.726 | 0.328 | 0.253 | 0.153 | 0.503 | 0 to 1 |
| sf_temp_100_vdd_1.08 | 0.743 | 0.283 | 0.209 | 0.110 | 0.458 | none |
| sf_temp_100_vdd_1.32 | 0.758 | 0.278 | 0.202 | 0.101 | 0.456 | none |

## model bench: operating points that do not converge
The noise deck's operating point fails at 27 C (NaN from the first iteration), although it
converges at 100 C, where the noise bench runs. The model bench, which needs the noise at each
corner's own temperature, adds `.option rshunt=1e12` to its copy of the deck; at 100 C the figure is
the same with and without it (100.726 uV at tt). Four awake channels in one deck, and one channel at
ss_cold, found no operating point even with the shunt, so the track and channels decks ramp the
supply from zero instead. The first ramped track deck released the well with the bias, and the
well dipped to 0.53 V and had not settled by the end of the staircase (0.30 V at ss_cold). The well
is now released four cycles after the clock starts, as the sequencer releases it, and the staircase
starts sixteen cycles in.

## junctions: a hand-kept list missed the bootstrap's floating well
The forward-bias figure read seventeen junctions named by hand on the plates, inputs, well and
bootstrap gate. It left out MPrelease's p+ source at vdd in the boot_top n-well, which sags
while the charge pump is stopped. Read from the simulated netlist, that junction reaches
0.75 V at tt in the channel bench's supply ramp, where the old figure read 0.10 V. The figure
now lists every drain, source and n-well of the analog cells from ngspice's own expanded
listing (bluewell/junctions.py).

## well_bias: replica input floating after pd
In power-down the string, and with it the replica's source `level`, fall to vss within
nanoseconds, while the replica's gate and drain `input` (Cinput) had no path left and stayed at
0.4 to 0.5 V. MPreplica's drain junction was forward-biased by 0.38 to 0.44 V at every corner
for the whole sleep. well_bias now takes pd, and a minimum NMOS empties `input` only in
power-down, so the replica still presets it while well_enable is low during the wake.

## bias_gen: self-cascode midpoints kicked below vss
When MNpark drives the self-cascode gates to vss at pd entry, both devices turn off and the
midpoints couple down by up to 0.25 V (ss, 1.32 V, 0 C). A pd-gated clamp on each midpoint held
them but raised the power-down current at ff_hot from 4.00 to 4.82 uA, because it removed the
stack under the outputs that sit at vdd asleep. A 75 fF cap_cmim on each midpoint holds them
within 0.10 V of vss and draws nothing.

## sleep bench: floating plates defeat the operating point
The first sleep deck left the array plates floating, as they are when the SAR's switches are
open. A plate then carries only femtoamperes of leakage beside the 55 mohm series resistors of
its sixteen unit capacitors, and the operating point failed after gmin and source stepping at
every corner, ngspice falling back to a transient. The core alone converged with one unit
capacitor a side and failed with two. The SAR's switches hold its plates while it idles, so the
bench holds them through the stand-in's switches at 0.4 V and at 0.8 V, and runs at reltol
1e-2 with abstol 1e-14, which gives the levels of reltol 1e-3 and tighter tolerances within
1 uV at tt.

## converting stand-in: the plates converted without their common nodes
The first converting stand-in converted each plate's voltage. With the common nodes floating,
the plates drop by up to 0.2 V as the sampling switches open, and not alike on the two sides, so
the codes were wrong. It now converts each array's plate less its common node.

## converting stand-in: plates short of the converted level
The stand-in keeps the stress stand-in's switches and its 0.45 ns window, and those settle the
array with a time constant near 0.4 ns. The plates end up to 74 mV short of the last reference
at tt and 177 mV at ss_cold (drive_end_gap_mv). A longer window needs the sampling instant
earlier in the clock period, so the case stays in the pending list.

## offset bench: the well enabled with the supply
The offset bench raised well_enable with the supply, so the well climbed from 0 V and the
input-side PMOS junctions were forward-biased by up to 0.6 V for the first 50 ns. The bench now
enables the well after the supply is up, and starts the clock at 150 ns, once the bias, vref_cm
and the well have settled.

## well_bias: follower out of headroom at code 7
At ss_hot and 1.08 V the output PMOS's degeneration node sits at 1.016 V against a well of
0.977 V at code 7, so the device is in triode and the loop gain falls to 15.9 dB (38.8 dB at
code 0). The well then follows the supply, 30.3 mV from 1.08 to 1.32 V against 25 mV. A smaller
degeneration resistor, a wider output PMOS or lower top taps would mend it, and each moves the
trim, so the row stays pending until the codes are ranked again.

## powerdown bench: the bootstrap capacitor's charging tail read as sleep current
The powerdown bench read the supply current 56 to 88 ns after the supply ramp. With the 3.5 pF
bootstrap capacitor, that window holds the tail of its charge through MNcharge in weak
inversion, which falls as 1/t, about 0.15 pC/t for each bootstrap at ff_hot. The bench read
6.88 uA at ff_hot (1.78 uA in each bootstrap, 7.40 uA at the start of the window and 5.49 uA at
its end) against 1.08 uA for the analog part at its operating point asleep. The bench now starts
from the operating point with pd high, where every floating node sits at its long-sleep level,
and runs the clock for 20 cycles: 3.02 uA at ff_hot (signoff sim, schematic). The sequencer
clocked from the raw pin reads 58.8 uA on the same bench.

## CI run time: about 250 CPU-minutes against 200
A clean-clone CI run took 269 CPU-minutes on 8 cores (41.6 minutes wall). Each run's load time
is about 87 % of its analysis time (ngspice rusage, powerdown bench), so the cost is the PSP
evaluation of every MOS at every Newton iteration, and only a shorter run or fewer iterations
cuts it. Ten transients of 212 clock cycles (sfdr at four corners, well_gain's converting deck at
four corners and its tied deck at tt, model_check's deck) take about 10 CPU-minutes each, and
the channel bench takes 14 a corner because the wake sequencer's standard cells are 570 of its
772 MOS. We cut what the figures allow: the bandwidth bench at reltol 1e-3 (3.3 minutes a run) and the four-channel model deck
with a 50 ps step cap. These attempts at the long transients were run at ss_cold against the
sfdr bench as it stands (71.82 dB, HD3 -74.63 dBc, image -77.44 dBc, 9.2 minutes):

| Attempt | SFDR | HD3 | Image | Time |
|---|---|---|---|---|
| Wake steps driven at cycles 4, 12 and 52 in place of 15, 31 and 71, record 20 cycles earlier | 72.56 dB | -74.16 dBc | -79.14 dBc | 8.0 min |
| Wake steps at 6, 12 and 32, record 40 cycles earlier | 72.00 dB | -73.26 dBc | -79.73 dBc | 7.5 min |
| Wake steps at 4, 8 and 20, record 52 cycles earlier | 68.50 dB, bin 55 | -73.30 dBc | -80.56 dBc | 7.0 min |
| reltol 3e-4, record 40 cycles earlier | 76.38 dB | -79.63 dBc | -79.60 dBc | 4.6 min |
| trtol 20 | 76.42 dB | -76.42 dBc | -91.46 dBc | 6.4 min |
| 50 ps step cap in place of 25 ps | 72.74 dB | -80.14 dBc | -72.74 dBc | 8.9 min |
| KLU in place of Sparse 1.3 | 71.89 dB | -74.67 dBc | -77.46 dBc | 9.3 min |

A shorter wake starts the record with the well still settling (40 mV from its final level in
the shortest, with a sideband two bins from the tone, and about 4 mV with steps at 6, 12 and
32), and a looser solver moves the spurs by up to 14 dB. Neither reads the figure that the product makes, so the long transients
keep the sequencer's wake steps and reltol 1e-4, and the CI run time stays in the pending list.

## offset bench: reltol 1e-3 stops at the clock start
At reltol 1e-3 the offset bench read the same spread as at 1e-4 on two mismatch samples, but in
the CI run of commit 757146c 8 of its 30 samples stopped with "timestep too small" at the first
clock edge (150.5 ns, node in_p). The bench is back at reltol 1e-4.
