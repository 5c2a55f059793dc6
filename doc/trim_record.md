# Well trim record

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
| ff | ff_hot_temp_100.0_vdd_1.32 | -0.03 | -0.03 | -0.03 | -0.03 | -0.04 | -0.04 | -0.04 | -0.04 | -0.05 |
| ss | ss_cold_temp_0.0_vdd_1.08 | 0.23 | 0.23 | 0.24 | 0.25 | 0.26 | 0.28 | 0.29 | 0.30 | 0.34 |
| ss | ss_cold_temp_0.0_vdd_1.32 | -0.07 | -0.07 | -0.07 | -0.07 | -0.07 | -0.07 | -0.07 | -0.07 | -0.06 |
| ss | ss_cold_temp_100.0_vdd_1.08 | 0.07 | 0.07 | 0.07 | 0.07 | 0.06 | 0.06 | 0.06 | 0.06 | 0.06 |
| ss | ss_cold_temp_100.0_vdd_1.32 | -0.05 | -0.06 | -0.06 | -0.06 | -0.06 | -0.06 | -0.07 | -0.07 | -0.07 |
| tt | tt_temp_0.0_vdd_1.08 | 0.01 | 0.01 | 0.00 | 0.00 | 0.00 | -0.00 | -0.00 | -0.00 | -0.00 |
| tt | tt_temp_0.0_vdd_1.32 | -0.04 | -0.04 | -0.04 | -0.05 | -0.05 | -0.05 | -0.05 | -0.05 | -0.06 |
| tt | tt_temp_100.0_vdd_1.08 | 0.04 | 0.04 | 0.04 | 0.03 | 0.03 | 0.03 | 0.02 | 0.02 | 0.01 |
| tt | tt_temp_100.0_vdd_1.32 | -0.02 | -0.03 | -0.03 | -0.03 | -0.03 | -0.04 | -0.04 | -0.04 | -0.05 |
| sf | sf 27 C 1.2 V | -0.02 | -0.03 | -0.03 | -0.03 | -0.03 | -0.03 | -0.03 | -0.04 | -0.05 |
| fs | fs 27 C 1.2 V | -0.04 | -0.05 | -0.05 | -0.05 | -0.05 | -0.05 | -0.06 | -0.06 | -0.06 |

## Well voltage in V

| Process | Run | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | well at vdd |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | ff_hot_temp_0.0_vdd_1.08 | 0.516 | 0.557 | 0.601 | 0.645 | 0.689 | 0.733 | 0.777 | 0.821 | 1.080 |
| ff | ff_hot_temp_0.0_vdd_1.32 | 0.537 | 0.580 | 0.625 | 0.671 | 0.718 | 0.764 | 0.810 | 0.856 | 1.320 |
| ff | ff_hot_temp_100.0_vdd_1.08 | 0.542 | 0.582 | 0.625 | 0.669 | 0.713 | 0.758 | 0.802 | 0.847 | 1.080 |
| ff | ff_hot_temp_100.0_vdd_1.32 | 0.563 | 0.603 | 0.647 | 0.692 | 0.738 | 0.784 | 0.831 | 0.877 | 1.320 |
| ss | ss_cold_temp_0.0_vdd_1.08 | 0.591 | 0.639 | 0.693 | 0.743 | 0.792 | 0.843 | 0.894 | 0.945 | 1.080 |
| ss | ss_cold_temp_0.0_vdd_1.32 | 0.617 | 0.670 | 0.724 | 0.779 | 0.834 | 0.889 | 0.943 | 0.997 | 1.320 |
| ss | ss_cold_temp_100.0_vdd_1.08 | 0.609 | 0.659 | 0.710 | 0.762 | 0.813 | 0.865 | 0.917 | 0.967 | 1.080 |
| ss | ss_cold_temp_100.0_vdd_1.32 | 0.642 | 0.695 | 0.749 | 0.804 | 0.859 | 0.914 | 0.969 | 1.024 | 1.320 |
| tt | tt_temp_0.0_vdd_1.08 | 0.554 | 0.598 | 0.646 | 0.695 | 0.742 | 0.790 | 0.838 | 0.885 | 1.080 |
| tt | tt_temp_0.0_vdd_1.32 | 0.577 | 0.625 | 0.675 | 0.726 | 0.776 | 0.827 | 0.877 | 0.927 | 1.320 |
| tt | tt_temp_100.0_vdd_1.08 | 0.578 | 0.623 | 0.671 | 0.719 | 0.767 | 0.816 | 0.864 | 0.912 | 1.080 |
| tt | tt_temp_100.0_vdd_1.32 | 0.603 | 0.649 | 0.698 | 0.749 | 0.799 | 0.850 | 0.901 | 0.951 | 1.320 |
| sf | sf 27 C 1.2 V | 0.541 | 0.587 | 0.637 | 0.687 | 0.736 | 0.785 | 0.835 | 0.884 | 1.200 |
| fs | fs 27 C 1.2 V | 0.558 | 0.594 | 0.640 | 0.689 | 0.739 | 0.788 | 0.837 | 0.885 | 1.200 |

## Chosen codes

| Process | Code | Worst bow (ohm) | Worst forward bias (V) |
|---|---|---|---|
| tt | 7 | -0.05 | 0.048 |
| ss | 7 | 0.30 | 0.045 |
| ff | 7 | -0.05 | 0.106 |
| sf | 7 | -0.04 | 0.042 |
| fs | 7 | -0.06 | 0.043 |
