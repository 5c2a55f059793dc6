# Well trim record

Written by scripts/trim.py (`make trim`) together with benches/trim_codes.sp.

The trim code of each process is the highest code whose worst bow over the runs of that process is within
0.15 ohm of the smallest worst bow. The two sides of the pair differ by up to 0.14 ohm in the same run,
so smaller differences are not resolved, and a higher code leaves more margin against forward bias of the
PMOS switch junctions.
The bow is the mean of R at 0.4 V and 0.8 V input minus R at 0.6 V, in ohm, for the sampling switch pair
(sg13_lv_nmos in parallel with sg13_lv_pmos) at its real bootstrap gate level.
Each value is the mean of the two sides.
Over the eight codes and the well at vdd the bow moves by at most 0.11 ohm in any run, so the well trim
has little effect on the bow of this switch pair, and every bow is far below the 4 ohm allocated to it.
Every figure comes from the schematic, through the core_rv bench (benches/core_rv.sp) with the bootstrap, core, bias_gen and well_bias cells.

The well comes from the well_bias and bias_gen schematics with the trim word set to the code and 20 uA into ibias.
The last column holds well_enable low, so the well is pulled to vdd.
The tt, ss and ff runs are `signoff sim` of core_rv at the corners tt, ss_cold and ff_hot, moved to 0 and 100 C and to 1.08 and 1.32 V.
The run folder names give corner, temperature and supply.
The forward bias is the largest voltage of the inputs and sample plates over the well in the run at that code,
mostly the kick of the plate when the switches turn on at the 0.8 V input.
The sf and fs runs are plain ngspice at 27 C and 1.2 V with typical resistors and capacitors.

## Bow in ohm

| Process | Run | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | well at vdd |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | ff_hot_temp_0.0_vdd_1.08 | -0.03 | -0.03 | -0.03 | -0.03 | -0.03 | -0.03 | -0.03 | -0.03 | -0.04 |
| ff | ff_hot_temp_0.0_vdd_1.32 | -0.04 | -0.04 | -0.04 | -0.04 | -0.05 | -0.05 | -0.05 | -0.05 | -0.06 |
| ff | ff_hot_temp_100.0_vdd_1.08 | -0.00 | -0.01 | -0.01 | -0.01 | -0.01 | -0.01 | -0.01 | -0.01 | -0.02 |
| ff | ff_hot_temp_100.0_vdd_1.32 | -0.03 | -0.03 | -0.03 | -0.03 | -0.03 | -0.04 | -0.04 | -0.04 | -0.05 |
| ss | ss_cold_temp_0.0_vdd_1.08 | 0.23 | 0.24 | 0.25 | 0.26 | 0.27 | 0.28 | 0.29 | 0.30 | 0.34 |
| ss | ss_cold_temp_0.0_vdd_1.32 | -0.07 | -0.07 | -0.07 | -0.07 | -0.07 | -0.07 | -0.07 | -0.07 | -0.06 |
| ss | ss_cold_temp_100.0_vdd_1.08 | 0.07 | 0.07 | 0.07 | 0.07 | 0.06 | 0.06 | 0.06 | 0.06 | 0.06 |
| ss | ss_cold_temp_100.0_vdd_1.32 | -0.05 | -0.05 | -0.06 | -0.06 | -0.06 | -0.06 | -0.06 | -0.07 | -0.07 |
| tt | tt_temp_0.0_vdd_1.08 | 0.01 | 0.01 | 0.00 | 0.00 | 0.00 | -0.00 | -0.00 | -0.00 | -0.00 |
| tt | tt_temp_0.0_vdd_1.32 | -0.04 | -0.04 | -0.04 | -0.05 | -0.05 | -0.05 | -0.05 | -0.05 | -0.06 |
| tt | tt_temp_100.0_vdd_1.08 | 0.04 | 0.04 | 0.04 | 0.03 | 0.03 | 0.03 | 0.02 | 0.02 | 0.01 |
| tt | tt_temp_100.0_vdd_1.32 | -0.02 | -0.03 | -0.03 | -0.03 | -0.03 | -0.03 | -0.04 | -0.04 | -0.05 |
| sf | sf 27 C 1.2 V | -0.02 | -0.03 | -0.03 | -0.03 | -0.03 | -0.03 | -0.04 | -0.04 | -0.05 |
| fs | fs 27 C 1.2 V | -0.05 | -0.05 | -0.05 | -0.05 | -0.05 | -0.05 | -0.06 | -0.06 | -0.06 |

## Well voltage in V

| Process | Run | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | well at vdd |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | ff_hot_temp_0.0_vdd_1.08 | 0.515 | 0.554 | 0.598 | 0.642 | 0.687 | 0.731 | 0.775 | 0.819 | 1.080 |
| ff | ff_hot_temp_0.0_vdd_1.32 | 0.525 | 0.564 | 0.608 | 0.653 | 0.699 | 0.744 | 0.789 | 0.835 | 1.320 |
| ff | ff_hot_temp_100.0_vdd_1.08 | 0.549 | 0.585 | 0.628 | 0.672 | 0.717 | 0.762 | 0.807 | 0.853 | 1.080 |
| ff | ff_hot_temp_100.0_vdd_1.32 | 0.561 | 0.596 | 0.639 | 0.683 | 0.729 | 0.775 | 0.821 | 0.867 | 1.320 |
| ss | ss_cold_temp_0.0_vdd_1.08 | 0.604 | 0.664 | 0.702 | 0.745 | 0.794 | 0.845 | 0.897 | 0.948 | 1.078 |
| ss | ss_cold_temp_0.0_vdd_1.32 | 0.605 | 0.653 | 0.707 | 0.761 | 0.815 | 0.868 | 0.921 | 0.974 | 1.320 |
| ss | ss_cold_temp_100.0_vdd_1.08 | 0.615 | 0.666 | 0.718 | 0.769 | 0.822 | 0.875 | 0.927 | 0.978 | 1.077 |
| ss | ss_cold_temp_100.0_vdd_1.32 | 0.636 | 0.685 | 0.739 | 0.793 | 0.848 | 0.902 | 0.957 | 1.012 | 1.320 |
| tt | tt_temp_0.0_vdd_1.08 | 0.556 | 0.600 | 0.649 | 0.696 | 0.742 | 0.790 | 0.838 | 0.886 | 1.079 |
| tt | tt_temp_0.0_vdd_1.32 | 0.565 | 0.609 | 0.658 | 0.707 | 0.757 | 0.807 | 0.856 | 0.905 | 1.320 |
| tt | tt_temp_100.0_vdd_1.08 | 0.583 | 0.628 | 0.676 | 0.724 | 0.773 | 0.822 | 0.872 | 0.921 | 1.079 |
| tt | tt_temp_100.0_vdd_1.32 | 0.599 | 0.641 | 0.689 | 0.739 | 0.789 | 0.839 | 0.890 | 0.940 | 1.320 |
| sf | sf 27 C 1.2 V | 0.562 | 0.609 | 0.659 | 0.708 | 0.757 | 0.806 | 0.855 | 0.905 | 1.200 |
| fs | fs 27 C 1.2 V | 0.575 | 0.615 | 0.662 | 0.711 | 0.760 | 0.809 | 0.858 | 0.906 | 1.200 |

## Chosen codes

| Process | Code | Worst bow (ohm) | Worst forward bias (V) |
|---|---|---|---|
| tt | 7 | -0.05 | 0.047 |
| ss | 7 | 0.30 | 0.043 |
| ff | 7 | -0.05 | 0.107 |
| sf | 7 | -0.04 | 0.022 |
| fs | 7 | -0.06 | 0.022 |
