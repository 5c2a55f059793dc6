# Well trim record

Written by scripts/trim.py (`make trim`, then `make trim-floor`) together with benches/trim_codes.sp.

The SFDR of the channel at 111.3 MHz is set by the image of the input about half the clock rate, which comes from
the bootstrap's gate drive alternating with the plate level that the SAR leaves behind, and then by the third
harmonic of the tracking error (doc/sfdr_breakdown.md). The well acts on the harmonics through the PMOS switch's
share of the pair's conductance and through its junctions, and does not reach the image. The trim criterion is
therefore the largest harmonic of the held samples of the awake sampler at each code, with the image left out.

The sampler_spur bench (benches/sampler_spur.sp) runs the channel's analog part with the stand-in SAR and the
sequencer's clock load, with a full-scale 109.375 MHz input (7 cycles in 16 samples, close to the 111.3 MHz of
the specification, where 128 samples would be needed). The trim word steps through the eight codes and then
holds the well at vdd, 16 samples a code after 16 cycles of settling (bluewell/spur_figures.py). In 16 samples
HD2 to HD6 fall in bins 2, 5, 4, 3 and 6, the image in bin 1 and an alternating offset in bin 8. The harmonic is
the largest of bins 2 to 6 against the fundamental. SFDR takes every bin.

The trim code of each process is the highest code whose worst harmonic over the runs of that process is within
the resolution of the best code's, among the codes whose worst forward bias stays within 0.25 V. A higher code
sets a higher well and leaves more margin against forward bias, so ties go to it. The resolution is at least
3.0 dB, because the codes of one run spread by several dB without a trend. The floor run below moves a code's harmonic by up to 8.7 dB, so differences below 8.7 dB are not read as a preference at any process.
Over the eight codes the harmonic of one run spreads by at most 16.6 dB.

The well moves by at most 6.20 mV within a record. The forward bias is the largest voltage of the inputs and
sample plates over the well while the code is held, mostly the plate driven to 0.8 V by the stand-in SAR and
kicked at the bottom phase's rise. Over every code and run it reaches 0.529 V (code 0, ff_hot_temp_0.0_vdd_1.32)
against the specification's 0.3 V, and the lowest well is 0.507 V (code 0, ff_hot_temp_0.0_vdd_1.08) against its
0.5 V floor.

Every figure comes from the schematic. The tt, ss and ff runs are `signoff sim` of sampler_spur at the
corners tt, ss_cold and ff_hot, moved to 0 and 100 C and to 1.08 and 1.32 V, and the run folder names give
corner, temperature and supply. The sf and fs runs are plain ngspice at the same temperatures and supplies
with typical resistors and capacitors. The last
column holds well_enable low, so that the well is pulled to vdd.

## Chosen codes

| Process | Code | Worst harmonic (dBc) | Worst harmonic, well at vdd (dBc) | Worst SFDR (dB) | Worst forward bias (V) |
|---|---|---|---|---|---|
| tt | 7 | -76.0 | -79.1 | 69.3 | 0.153 |
| ss | 7 | -71.1 | -70.4 | 71.1 | 0.083 |
| ff | 7 | -80.5 | -81.8 | 73.5 | 0.218 |
| sf | 7 | -77.7 | -76.9 | 72.7 | 0.169 |
| fs | 7 | -74.0 | -77.3 | 74.0 | 0.132 |

## Largest harmonic in dBc

| Process | Run | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | well at vdd |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | ff_hot_temp_0.0_vdd_1.08 | -84.1 | -78.5 | -79.0 | -75.7 | -75.9 | -80.4 | -92.3 | -86.2 | -88.3 |
| ff | ff_hot_temp_0.0_vdd_1.32 | -82.7 | -83.9 | -86.0 | -91.5 | -86.8 | -81.8 | -86.1 | -88.8 | -81.8 |
| ff | ff_hot_temp_100.0_vdd_1.08 | -83.0 | -88.3 | -89.3 | -83.0 | -82.5 | -88.0 | -82.0 | -81.2 | -89.0 |
| ff | ff_hot_temp_100.0_vdd_1.32 | -86.8 | -84.5 | -86.0 | -88.9 | -89.7 | -92.8 | -88.0 | -80.5 | -85.0 |
| ss | ss_cold_temp_0.0_vdd_1.08 | -71.1 | -74.5 | -69.8 | -69.7 | -70.8 | -69.2 | -70.1 | -71.6 | -72.6 |
| ss | ss_cold_temp_0.0_vdd_1.32 | -83.3 | -83.1 | -83.8 | -84.0 | -88.7 | -86.1 | -85.8 | -80.4 | -89.1 |
| ss | ss_cold_temp_100.0_vdd_1.08 | -69.9 | -69.5 | -71.0 | -73.4 | -75.4 | -76.0 | -74.5 | -71.1 | -70.4 |
| ss | ss_cold_temp_100.0_vdd_1.32 | -88.7 | -87.6 | -89.8 | -83.5 | -86.0 | -84.4 | -87.8 | -82.3 | -85.4 |
| tt | tt_temp_0.0_vdd_1.08 | -73.5 | -86.4 | -82.7 | -86.8 | -81.8 | -83.4 | -79.0 | -79.2 | -83.4 |
| tt | tt_temp_0.0_vdd_1.32 | -79.1 | -81.4 | -85.0 | -85.1 | -87.8 | -86.6 | -89.7 | -84.6 | -85.7 |
| tt | tt_temp_100.0_vdd_1.08 | -82.0 | -83.9 | -81.6 | -78.6 | -77.5 | -74.2 | -74.9 | -76.0 | -79.1 |
| tt | tt_temp_100.0_vdd_1.32 | -91.2 | -87.9 | -84.8 | -81.9 | -83.4 | -87.1 | -82.3 | -82.4 | -80.1 |
| sf | sf_temp_0_vdd_1.08 | -81.1 | -78.7 | -83.6 | -86.1 | -76.4 | -76.2 | -81.6 | -77.7 | -86.0 |
| sf | sf_temp_0_vdd_1.32 | -82.7 | -86.9 | -80.6 | -78.6 | -87.9 | -79.1 | -86.7 | -81.2 | -85.0 |
| sf | sf_temp_100_vdd_1.08 | -85.0 | -83.8 | -76.0 | -78.6 | -79.9 | -78.7 | -80.4 | -78.0 | -76.9 |
| sf | sf_temp_100_vdd_1.32 | -79.8 | -76.5 | -78.2 | -81.5 | -80.9 | -80.0 | -77.8 | -78.6 | -81.2 |
| fs | fs_temp_0_vdd_1.08 | -85.2 | -92.1 | -91.2 | -89.3 | -77.7 | -79.5 | -79.0 | -77.9 | -81.6 |
| fs | fs_temp_0_vdd_1.32 | -78.8 | -88.3 | -84.6 | -81.1 | -80.1 | -85.4 | -77.8 | -75.5 | -80.3 |
| fs | fs_temp_100_vdd_1.08 | -87.3 | -81.4 | -83.1 | -79.6 | -79.0 | -75.4 | -75.5 | -74.0 | -77.3 |
| fs | fs_temp_100_vdd_1.32 | -81.6 | -81.6 | -87.9 | -93.7 | -81.0 | -84.9 | -86.8 | -84.1 | -83.2 |

## SFDR in dB

| Process | Run | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | well at vdd |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | ff_hot_temp_0.0_vdd_1.08 | 79.5 | 72.0 | 71.1 | 70.5 | 71.4 | 71.5 | 76.3 | 77.2 | 75.8 |
| ff | ff_hot_temp_0.0_vdd_1.32 | 82.7 | 83.9 | 85.0 | 89.1 | 83.8 | 81.8 | 84.3 | 84.1 | 81.8 |
| ff | ff_hot_temp_100.0_vdd_1.08 | 77.4 | 77.2 | 77.8 | 77.2 | 77.0 | 77.0 | 78.2 | 73.5 | 77.6 |
| ff | ff_hot_temp_100.0_vdd_1.32 | 84.7 | 82.8 | 86.0 | 84.9 | 85.3 | 89.4 | 88.0 | 80.5 | 85.0 |
| ss | ss_cold_temp_0.0_vdd_1.08 | 68.6 | 67.9 | 69.8 | 69.7 | 70.8 | 69.2 | 70.1 | 71.3 | 70.1 |
| ss | ss_cold_temp_0.0_vdd_1.32 | 78.3 | 80.2 | 78.8 | 80.4 | 78.9 | 81.9 | 81.1 | 77.2 | 82.1 |
| ss | ss_cold_temp_100.0_vdd_1.08 | 69.9 | 69.5 | 71.0 | 73.4 | 70.0 | 76.0 | 74.5 | 71.1 | 70.4 |
| ss | ss_cold_temp_100.0_vdd_1.32 | 81.0 | 80.8 | 79.9 | 83.5 | 81.3 | 82.2 | 80.5 | 80.0 | 82.9 |
| tt | tt_temp_0.0_vdd_1.08 | 73.5 | 72.9 | 75.2 | 74.6 | 74.5 | 69.9 | 69.4 | 69.3 | 73.3 |
| tt | tt_temp_0.0_vdd_1.32 | 79.1 | 81.4 | 80.7 | 79.7 | 80.3 | 79.9 | 77.6 | 80.5 | 79.0 |
| tt | tt_temp_100.0_vdd_1.08 | 82.0 | 80.0 | 73.1 | 78.6 | 77.5 | 74.2 | 69.5 | 71.7 | 74.7 |
| tt | tt_temp_100.0_vdd_1.32 | 81.5 | 81.9 | 77.6 | 75.5 | 78.5 | 77.2 | 75.9 | 79.5 | 76.4 |
| sf | sf_temp_0_vdd_1.08 | 78.6 | 73.3 | 78.5 | 72.9 | 76.4 | 75.9 | 78.0 | 72.7 | 75.2 |
| sf | sf_temp_0_vdd_1.32 | 77.1 | 82.2 | 80.6 | 74.6 | 79.4 | 76.8 | 82.4 | 76.7 | 84.3 |
| sf | sf_temp_100_vdd_1.08 | 82.8 | 76.4 | 76.0 | 74.7 | 71.9 | 73.4 | 80.2 | 78.0 | 76.9 |
| sf | sf_temp_100_vdd_1.32 | 79.8 | 76.5 | 78.2 | 81.5 | 79.6 | 77.9 | 77.8 | 78.2 | 80.5 |
| fs | fs_temp_0_vdd_1.08 | 75.8 | 73.4 | 72.2 | 73.2 | 74.1 | 74.0 | 71.5 | 74.8 | 81.6 |
| fs | fs_temp_0_vdd_1.32 | 78.8 | 85.7 | 84.6 | 81.1 | 80.1 | 85.2 | 77.8 | 75.5 | 79.9 |
| fs | fs_temp_100_vdd_1.08 | 75.6 | 78.3 | 76.0 | 73.4 | 74.5 | 75.4 | 74.3 | 74.0 | 74.8 |
| fs | fs_temp_100_vdd_1.32 | 81.6 | 81.6 | 85.1 | 84.0 | 80.5 | 84.9 | 86.8 | 84.1 | 82.2 |

## Image in dBc

| Process | Run | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | well at vdd |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | ff_hot_temp_0.0_vdd_1.08 | -79.5 | -72.0 | -71.1 | -70.5 | -71.4 | -71.5 | -76.3 | -77.2 | -75.8 |
| ff | ff_hot_temp_0.0_vdd_1.32 | -90.9 | -99.9 | -85.0 | -89.1 | -83.8 | -84.4 | -84.3 | -84.1 | -87.8 |
| ff | ff_hot_temp_100.0_vdd_1.08 | -77.4 | -77.2 | -77.8 | -77.2 | -77.0 | -77.0 | -78.2 | -73.5 | -77.6 |
| ff | ff_hot_temp_100.0_vdd_1.32 | -84.7 | -82.8 | -87.6 | -84.9 | -85.3 | -89.4 | -97.8 | -90.8 | -100.3 |
| ss | ss_cold_temp_0.0_vdd_1.08 | -68.6 | -67.9 | -70.4 | -77.6 | -75.0 | -75.0 | -76.1 | -80.9 | -70.1 |
| ss | ss_cold_temp_0.0_vdd_1.32 | -78.3 | -80.2 | -78.8 | -80.4 | -78.9 | -81.9 | -81.1 | -77.2 | -82.1 |
| ss | ss_cold_temp_100.0_vdd_1.08 | -78.3 | -73.8 | -78.2 | -77.2 | -70.0 | -76.3 | -77.0 | -74.9 | -79.9 |
| ss | ss_cold_temp_100.0_vdd_1.32 | -81.0 | -80.8 | -79.9 | -85.2 | -81.3 | -82.2 | -80.5 | -80.0 | -82.9 |
| tt | tt_temp_0.0_vdd_1.08 | -89.9 | -72.9 | -75.2 | -74.6 | -74.5 | -69.9 | -69.4 | -69.3 | -73.3 |
| tt | tt_temp_0.0_vdd_1.32 | -91.7 | -85.0 | -80.7 | -79.7 | -80.3 | -79.9 | -77.6 | -80.5 | -79.0 |
| tt | tt_temp_100.0_vdd_1.08 | -90.6 | -80.0 | -73.1 | -81.1 | -81.5 | -81.5 | -69.5 | -71.7 | -74.7 |
| tt | tt_temp_100.0_vdd_1.32 | -81.5 | -81.9 | -77.6 | -75.5 | -78.5 | -77.2 | -75.9 | -79.5 | -76.4 |
| sf | sf_temp_0_vdd_1.08 | -78.6 | -73.3 | -78.5 | -72.9 | -83.6 | -75.9 | -78.0 | -72.7 | -75.2 |
| sf | sf_temp_0_vdd_1.32 | -77.1 | -82.2 | -85.1 | -74.6 | -79.4 | -76.8 | -82.4 | -76.7 | -84.3 |
| sf | sf_temp_100_vdd_1.08 | -82.8 | -76.4 | -77.6 | -74.7 | -71.9 | -73.4 | -80.2 | -80.8 | -90.0 |
| sf | sf_temp_100_vdd_1.32 | -80.1 | -78.2 | -79.0 | -81.5 | -79.6 | -77.9 | -80.1 | -78.2 | -80.5 |
| fs | fs_temp_0_vdd_1.08 | -75.8 | -73.4 | -72.2 | -73.2 | -74.1 | -74.0 | -71.5 | -74.8 | -81.8 |
| fs | fs_temp_0_vdd_1.32 | -80.9 | -85.7 | -95.7 | -96.2 | -92.7 | -85.2 | -89.4 | -83.0 | -79.9 |
| fs | fs_temp_100_vdd_1.08 | -75.6 | -78.3 | -76.0 | -73.4 | -74.5 | -79.0 | -74.3 | -90.4 | -74.8 |
| fs | fs_temp_100_vdd_1.32 | -82.0 | -98.9 | -85.1 | -84.0 | -80.5 | -88.0 | -98.8 | -85.3 | -82.2 |

## Well voltage in V

| Process | Run | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | well at vdd |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | ff_hot_temp_0.0_vdd_1.08 | 0.507 | 0.548 | 0.593 | 0.638 | 0.682 | 0.726 | 0.770 | 0.815 | 1.080 |
| ff | ff_hot_temp_0.0_vdd_1.32 | 0.515 | 0.557 | 0.603 | 0.648 | 0.694 | 0.740 | 0.785 | 0.830 | 1.320 |
| ff | ff_hot_temp_100.0_vdd_1.08 | 0.533 | 0.577 | 0.622 | 0.667 | 0.712 | 0.758 | 0.803 | 0.849 | 1.080 |
| ff | ff_hot_temp_100.0_vdd_1.32 | 0.542 | 0.586 | 0.632 | 0.678 | 0.724 | 0.771 | 0.817 | 0.863 | 1.320 |
| ss | ss_cold_temp_0.0_vdd_1.08 | 0.598 | 0.656 | 0.697 | 0.741 | 0.790 | 0.841 | 0.893 | 0.945 | 1.080 |
| ss | ss_cold_temp_0.0_vdd_1.32 | 0.597 | 0.647 | 0.702 | 0.756 | 0.810 | 0.863 | 0.916 | 0.969 | 1.320 |
| ss | ss_cold_temp_100.0_vdd_1.08 | 0.609 | 0.663 | 0.715 | 0.766 | 0.819 | 0.872 | 0.925 | 0.973 | 1.080 |
| ss | ss_cold_temp_100.0_vdd_1.32 | 0.624 | 0.679 | 0.734 | 0.788 | 0.843 | 0.898 | 0.952 | 1.007 | 1.320 |
| tt | tt_temp_0.0_vdd_1.08 | 0.549 | 0.594 | 0.644 | 0.691 | 0.738 | 0.785 | 0.833 | 0.882 | 1.080 |
| tt | tt_temp_0.0_vdd_1.32 | 0.556 | 0.603 | 0.652 | 0.702 | 0.752 | 0.802 | 0.851 | 0.901 | 1.320 |
| tt | tt_temp_100.0_vdd_1.08 | 0.572 | 0.622 | 0.671 | 0.720 | 0.769 | 0.819 | 0.868 | 0.917 | 1.080 |
| tt | tt_temp_100.0_vdd_1.32 | 0.583 | 0.633 | 0.683 | 0.734 | 0.784 | 0.835 | 0.885 | 0.936 | 1.320 |
| sf | sf_temp_0_vdd_1.08 | 0.544 | 0.593 | 0.642 | 0.689 | 0.736 | 0.784 | 0.832 | 0.881 | 1.080 |
| sf | sf_temp_0_vdd_1.32 | 0.551 | 0.601 | 0.651 | 0.701 | 0.751 | 0.801 | 0.850 | 0.900 | 1.320 |
| sf | sf_temp_100_vdd_1.08 | 0.570 | 0.620 | 0.669 | 0.718 | 0.768 | 0.817 | 0.867 | 0.917 | 1.080 |
| sf | sf_temp_100_vdd_1.32 | 0.580 | 0.631 | 0.681 | 0.732 | 0.783 | 0.834 | 0.884 | 0.935 | 1.320 |
| fs | fs_temp_0_vdd_1.08 | 0.556 | 0.596 | 0.645 | 0.693 | 0.739 | 0.786 | 0.834 | 0.882 | 1.080 |
| fs | fs_temp_0_vdd_1.32 | 0.564 | 0.606 | 0.654 | 0.704 | 0.754 | 0.803 | 0.853 | 0.902 | 1.320 |
| fs | fs_temp_100_vdd_1.08 | 0.576 | 0.623 | 0.672 | 0.721 | 0.770 | 0.820 | 0.869 | 0.918 | 1.080 |
| fs | fs_temp_100_vdd_1.32 | 0.587 | 0.635 | 0.685 | 0.736 | 0.786 | 0.836 | 0.887 | 0.937 | 1.320 |

## Forward bias in V

| Process | Run | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | well at vdd |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | ff_hot_temp_0.0_vdd_1.08 | 0.528 | 0.486 | 0.441 | 0.396 | 0.352 | 0.307 | 0.263 | 0.218 | -0.046 |
| ff | ff_hot_temp_0.0_vdd_1.32 | 0.529 | 0.485 | 0.440 | 0.394 | 0.348 | 0.302 | 0.257 | 0.211 | -0.278 |
| ff | ff_hot_temp_100.0_vdd_1.08 | 0.475 | 0.431 | 0.387 | 0.341 | 0.296 | 0.251 | 0.205 | 0.160 | -0.071 |
| ff | ff_hot_temp_100.0_vdd_1.32 | 0.478 | 0.433 | 0.388 | 0.342 | 0.296 | 0.250 | 0.203 | 0.157 | -0.299 |
| ss | ss_cold_temp_0.0_vdd_1.08 | 0.431 | 0.375 | 0.331 | 0.287 | 0.238 | 0.186 | 0.134 | 0.083 | -0.052 |
| ss | ss_cold_temp_0.0_vdd_1.32 | 0.422 | 0.373 | 0.318 | 0.263 | 0.209 | 0.156 | 0.103 | 0.049 | -0.301 |
| ss | ss_cold_temp_100.0_vdd_1.08 | 0.404 | 0.350 | 0.298 | 0.246 | 0.194 | 0.140 | 0.087 | 0.040 | -0.067 |
| ss | ss_cold_temp_100.0_vdd_1.32 | 0.395 | 0.340 | 0.286 | 0.231 | 0.175 | 0.120 | 0.065 | 0.011 | -0.302 |
| tt | tt_temp_0.0_vdd_1.08 | 0.488 | 0.441 | 0.391 | 0.344 | 0.297 | 0.250 | 0.201 | 0.153 | -0.045 |
| tt | tt_temp_0.0_vdd_1.32 | 0.485 | 0.438 | 0.388 | 0.338 | 0.288 | 0.238 | 0.188 | 0.139 | -0.280 |
| tt | tt_temp_100.0_vdd_1.08 | 0.442 | 0.393 | 0.344 | 0.295 | 0.245 | 0.196 | 0.146 | 0.097 | -0.066 |
| tt | tt_temp_100.0_vdd_1.32 | 0.441 | 0.392 | 0.341 | 0.290 | 0.240 | 0.189 | 0.138 | 0.087 | -0.295 |
| sf | sf_temp_0_vdd_1.08 | 0.506 | 0.457 | 0.408 | 0.361 | 0.314 | 0.265 | 0.217 | 0.169 | -0.030 |
| sf | sf_temp_0_vdd_1.32 | 0.503 | 0.453 | 0.403 | 0.353 | 0.303 | 0.253 | 0.203 | 0.153 | -0.265 |
| sf | sf_temp_100_vdd_1.08 | 0.458 | 0.408 | 0.359 | 0.309 | 0.260 | 0.210 | 0.160 | 0.110 | -0.053 |
| sf | sf_temp_100_vdd_1.32 | 0.456 | 0.406 | 0.355 | 0.304 | 0.253 | 0.202 | 0.152 | 0.101 | -0.284 |
| fs | fs_temp_0_vdd_1.08 | 0.461 | 0.420 | 0.371 | 0.322 | 0.276 | 0.229 | 0.181 | 0.132 | -0.065 |
| fs | fs_temp_0_vdd_1.32 | 0.464 | 0.422 | 0.373 | 0.323 | 0.273 | 0.223 | 0.174 | 0.124 | -0.293 |
| fs | fs_temp_100_vdd_1.08 | 0.423 | 0.376 | 0.327 | 0.278 | 0.229 | 0.179 | 0.130 | 0.080 | -0.081 |
| fs | fs_temp_100_vdd_1.32 | 0.427 | 0.379 | 0.329 | 0.279 | 0.228 | 0.177 | 0.127 | 0.076 | -0.306 |

## Numerical floor

The run ss_cold_temp_0.0_vdd_1.08 was repeated with reltol 5e-5 in place of 1e-4 and a maximum step of 12.5 ps in place of
25 ps (28 CPU minutes). The harmonic of a code moves by up to 8.7 dB.

| Code | Harmonic (dBc) | Harmonic, halved (dBc) | SFDR (dB) | SFDR, halved (dB) |
|---|---|---|---|---|
| 0 | -71.1 | -78.1 | 68.6 | 78.1 |
| 1 | -74.5 | -78.0 | 67.9 | 78.0 |
| 2 | -69.8 | -77.3 | 69.8 | 77.3 |
| 3 | -69.7 | -77.6 | 69.7 | 76.7 |
| 4 | -70.8 | -76.7 | 70.8 | 76.7 |
| 5 | -69.2 | -77.9 | 69.2 | 76.6 |
| 6 | -70.1 | -76.5 | 70.1 | 76.1 |
| 7 | -71.6 | -78.2 | 71.3 | 76.5 |
| well at vdd | -72.6 | -74.4 | 70.1 | 74.4 |

## Run time

Each run is one ngspice process on one thread. Times are wall times from the deck to its last file, with at most
one run a core.

| Run | Minutes |
|---|---|
| ff_hot_temp_0.0_vdd_1.08 | 23 |
| ff_hot_temp_0.0_vdd_1.32 | 25 |
| ff_hot_temp_100.0_vdd_1.08 | 22 |
| ff_hot_temp_100.0_vdd_1.32 | 23 |
| ss_cold_temp_0.0_vdd_1.08 | 24 |
| ss_cold_temp_0.0_vdd_1.32 | 27 |
| ss_cold_temp_100.0_vdd_1.08 | 20 |
| ss_cold_temp_100.0_vdd_1.32 | 24 |
| tt_temp_0.0_vdd_1.08 | 24 |
| tt_temp_0.0_vdd_1.32 | 28 |
| tt_temp_100.0_vdd_1.08 | 23 |
| tt_temp_100.0_vdd_1.32 | 25 |
| sf_temp_0_vdd_1.08 | 24 |
| sf_temp_0_vdd_1.32 | 26 |
| sf_temp_100_vdd_1.08 | 23 |
| sf_temp_100_vdd_1.32 | 25 |
| fs_temp_0_vdd_1.08 | 24 |
| fs_temp_0_vdd_1.32 | 26 |
| fs_temp_100_vdd_1.08 | 23 |
| fs_temp_100_vdd_1.32 | 25 |
