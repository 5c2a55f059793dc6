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
