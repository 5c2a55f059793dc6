# Crossings of the sign-off corners

The four sign-off corners move process, supply, temperature and passives together: ss with 1.08 V
and wcs resistors and capacitors, ff with 1.32 V and bcs. A block can still fail where these part,
so we run each block's shortest bench once at the crossings that the specification's ranges allow
(1.08 to 1.32 V, 0 to 100 C). This is `make crossings` (scripts/crossings.py), which is not part of
CI. Every figure here is from the schematic.

## Design point

| Crossing | Passives | What it moves |
|---|---|---|
| ss at 1.32 V, 0 and 100 C | wcs | gates faster than at sign-off against the slowest RC and the highest resistor string |
| ff at 1.08 V, 0 and 100 C | bcs | slower gates against the fastest RC, and the lowest well with the least headroom |
| sf and fs at 1.08 and 1.32 V, 0 and 100 C | typical | NMOS against PMOS in the clock edges, the switch pair and the folded follower |
| ff at 1.32 V, 0 and 100 C | wcs | the fastest gates against the slowest RC, and the highest string |
| ss at 1.08 V, 0 and 100 C | bcs | the slowest gates against the fastest RC, and the smallest sampling capacitor |

For the mixed passives we keep the supply of the MOS corner's own sign-off corner (1.32 V for ff,
1.08 V for ss), where gate delay and RC delay part furthest. Both temperature ends are run, because
the bottom lead is worst cold for one pairing and hot for the other, and the well's supply shift is
worst hot. The sf and fs runs apply the trim codes of process_id 3 and 4 from benches/trim_codes.sp
(code 7 for both).

## Benches

| Block | Bench | CPU per run (min) |
|---|---|---|
| clock_gen | clock_gen | 1.1 to 1.7 |
| well_bias and bias_gen | well_bias | 1.9 to 2.4 |
| cm_buffer and the well follower | stability | under 0.1 |
| bootstrap and core | core_rv at the trim code | 0.4 to 0.7 |
| channel asleep with its sequencer | powerdown | 2.2 to 3.1 |
| noise estimate | noise | under 0.1 |

core_rv sweeps nine well settings. The script writes a copy to build/crossings/setup whose loop
holds only the trim code of the run's process, taken from the trim table through a `.csparam`, so a
run is one ninth of core_rv. The script stops if core_rv no longer holds the lines that it edits.
The CPU times include signoff's own set-up and were taken with two runs at a time on a machine
shared with other work.

## How the runs are made

- Where a sign-off corner can be moved to the crossing (ss and ff with their own passives),
  `signoff sim` runs the bench with `--corner` and `--at`, and its verdict on each row is recorded.
  `--corner` replaces each row's corners, so rows kept to other corners (powerdown_current_asleep,
  clock_bottom_lead_supply) are judged at the crossing too.
- sf, fs and mixed passives have no sign-off corner, so the script builds the same deck for plain
  ngspice. It is the bench with its includes inlined, the kit's corner libraries (cornerMOSlv and
  cornerMOShv at the process, cornerRES, cornerCAP and cornerHBT at the passives, cornerDIO at ss
  or ff and at tt for sf and fs, which the kit lacks), the options of the configuration's [spice]
  table, temperature, vdd and process_id, then the leaf netlists, the sequencer and the standard
  cells. benches/stability.py runs unchanged with SIGNOFF_HEADER and SIGNOFF_NETLIST pointing at
  that header and those cells. Plain figures stand beside the limits, and signoff does not judge them.
- The run plain_ss_1v32_0c is a plain deck at the condition of the signoff run ss_1v32_0c. All
  figures of the six benches agree to the printed digit, so the plain decks are the decks that
  signoff runs.
- A run that prints an ngspice error or a failed measure, loses a figure, crashes or takes over
  30 minutes is recorded as not run, and the script exits non-zero. Operating-point warnings are
  kept. Nine of the core_rv runs reach their operating point only through a transient operating
  point after gmin and source stepping fail, among them the signoff runs at ss 1.32 V 0 C and
  ff 1.08 V 0 C. The bench ramps its bootstrap supplies from zero, so this sets only its start.

In the final run the two clock_gen runs with ss MOS and bcs passives were ended by a signal from
outside the run after 0.9 CPU-minutes and recorded as not run. Both crossings were run again at
the same commit (`python3 scripts/crossings.py --only ss_bcs_1v08_0c ss_bcs_1v08_100c`), and the
record was rewritten from the logs (`--from-logs`).

## Results

Every figure meets its limit except the bottom lead of clock_gen, which stays open, and the well's
supply shift, which missed before the fix below.

| Figure | Limit | Missed at | Judged by |
|---|---|---|---|
| clock_gen.bottom_lead_ps | 80 to 150 ps | 159 ps at ss 1.32 V 0 C, 70 ps at ff 1.08 V 100 C | signoff (clock_bottom_lead, clock_bottom_lead_supply) |
| clock_gen.bottom_lead_ps | 80 to 150 ps | 73 ps at fs 1.08 V 100 C, 184 and 175 ps with ff MOS and wcs passives, 42 and 17 ps with ss MOS and bcs passives | plain ngspice |
| well_bias.well_supply_shift_mv | at most 25 mV | 26 mV (0 C) and 44 mV (100 C) with ff MOS and wcs passives, before the fix | plain ngspice |

The closest margins elsewhere are these:
- the well floor at ff 1.08 V 0 C, 0.507 V against 0.5 V (0.515 V before the fix),
- the forward bias with ss MOS and bcs passives at 0 C, 0.21 V against 0.3 V, because bcs resistors
  put the code-7 well at 0.80 V,
- the switch pair at 64.8 ohm in the same run, against the 65 ohm budget of the bandwidth row,
- the power-down current with ff MOS and wcs passives at 100 C, 4.1 uA against 5 uA.

## Bottom lead

The lead is an RC delay in the track path (rppd and cap_cmim) less the extra gate delay of the
bottom path, which has about eight more stages than the track path. At the sign-off corners the
gates and the RC move together and cancel. At the crossings they part: fast gates against wcs
passives lengthen the lead and slow gates against bcs passives shorten it, and the lead also falls
by 9 to 32 ps from 0 to 100 C.

We tried fewer bottom buffers with a shorter rppd, moving the taken-out buffers into the late-clock
chain so that the bottom fall stayed within 1 ps of its place, and a strong driver on the RC. These
variants were run in plain ngspice on the clock_gen bench's circuit over 13 conditions (the four
sign-off corners and nine crossings, 17 ns each), by a script that is not kept.

| Bottom buffers | RC | Lead (ps) | Spread |
|---|---|---|---|
| 4 | 25 um rppd, 3 um cmim (as drawn) | 17 to 184 | 10.7 |
| 3 | 17 um rppd, 3 um cmim | 36 to 133 | 3.7 |
| 2 | 17 um rppd, 3 um cmim | 110 to 212 | 1.93 |
| 2 | 13 um rppd, 3 um cmim | 77 to 163 | 2.1 |
| 2 | buf_4 driver, 10 um rppd, 4 um cmim, inv_1 sensing | 141 to 304 | 2.15 |
| 3 | buf_4 driver, 16 um rppd, 4 um cmim, inv_1 sensing | 169 to 338 | 2.0 |

The window allows a spread of 1.88. The RC alone moves by 1.5 times from bcs to wcs, and its sensing
inverter adds a MOS and temperature dependence, so no buffer count brings the spread under 1.88.
The lead needs a generator whose passive and MOS parts cancel, which is more than a small change.
The two signoff cases stand as the project row clock_bottom_lead_supply (ss_cold and ff_hot at
both supply ends) with its pending row, and the plain cases as the pending row clock_lead_crossings.

## Well supply shift

At ff MOS with wcs resistors the well at code 0 moved by 26 mV (0 C) and 44 mV (100 C) from 1.08 to
1.32 V. The folding cascode of the well follower took its gate from tap7, which sits highest with
wcs resistors while its Vgs is lowest at ff and hot, so the fold node rose to 0.55 to 0.62 V. The
follower's input device, with its source on the well at 0.63 V, kept 50 to 80 mV across it and
worked in triode, so the well followed the supply. The cascode gate was moved to tap5, which puts the
fold node near the 0.4 V that the cell was drawn for (xschem/well_bias.sch, commit e93e8e8). With the
25 mV trim steps of commit aa2aa12 that level is tap3. The figures below come from the old string.

| Figure | Run | Before | After |
|---|---|---|---|
| well_supply_shift_mv | tt | 10.66 | 8.52 |
| | ss_cold | 1.89 | -0.85 |
| | ss_hot | 21.66 | 14.85 |
| | ff_hot | 12.90 | 9.06 |
| | ff_wcs_1v32_0c | 26.36 | 13.60 |
| | ff_wcs_1v32_100c | 43.53 | 20.55 |
| well_min_v, both supplies | tt | 0.5621 | 0.5539 |
| | ss_cold | 0.6038 | 0.5974 |
| | ss_hot | 0.6150 | 0.6088 |
| | ff_hot | 0.5486 | 0.5327 |
| | ff_1v08_0c | 0.5152 | 0.5065 |
| well_buffer_pm_deg | tt | 70.19 | 70.29 |
| | ss_cold | 75.31 | 71.44 |
| | ss_hot | 75.08 | 70.69 |
| | ff_hot | 68.06 | 67.88 |
| | ff_wcs_1v32_100c | 73.00 | 70.34 |
| well_buffer_dc_gain_db | ss_cold | 25.7 | 44.6 |
| | ss_hot | 24.0 | 38.6 |
| well_wake_undershoot_mv, both supplies | ss_cold | 14.39 | 8.39 |
| | ff_hot | 11.02 | 11.55 |
| | ff_wcs_1v32_100c | 14.58 | 6.74 |

The sign-off corners come from `signoff sim signoff/bluewell_sampler.toml well_bias stability
--corner tt,ss_cold,ss_hot,ff_hot -j 2`, with `--out build/crossings/fix/well_before` on the
schematics of commit 51bb115 (as in 4da024e) and `--out build/crossings/fix/well_after` on those of
e93e8e8. The crossings come from `make crossings` on both. Every row stays met, the lowest well
falls by up to 16 mV, and the code-7 well by 2 to 4 mV. The channel, sfdr, bandwidth, offset and
well_gain benches and the trim search were not run again after the change, so the well voltages
in the trim record are those of the earlier follower.

<!-- crossings: scripts/crossings.py -->
Generated by scripts/crossings.py (`make crossings`) from the runs of commit 29bb119. Every figure is from the schematic.

| Run | MOS | R and C | vdd (V) | temp (C) | Simulated by |
|---|---|---|---|---|---|
| ss_1v32_0c | ss | wcs | 1.32 | 0 | signoff sim, corner ss_cold moved by --at |
| ss_1v32_100c | ss | wcs | 1.32 | 100 | signoff sim, corner ss_hot moved by --at |
| ff_1v08_0c | ff | bcs | 1.08 | 0 | signoff sim, corner ff_hot moved by --at |
| ff_1v08_100c | ff | bcs | 1.08 | 100 | signoff sim, corner ff_hot moved by --at |
| sf_1v08_0c | sf | typ | 1.08 | 0 | plain ngspice |
| sf_1v08_100c | sf | typ | 1.08 | 100 | plain ngspice |
| sf_1v32_0c | sf | typ | 1.32 | 0 | plain ngspice |
| sf_1v32_100c | sf | typ | 1.32 | 100 | plain ngspice |
| fs_1v08_0c | fs | typ | 1.08 | 0 | plain ngspice |
| fs_1v08_100c | fs | typ | 1.08 | 100 | plain ngspice |
| fs_1v32_0c | fs | typ | 1.32 | 0 | plain ngspice |
| fs_1v32_100c | fs | typ | 1.32 | 100 | plain ngspice |
| ff_wcs_1v32_0c | ff | wcs | 1.32 | 0 | plain ngspice |
| ff_wcs_1v32_100c | ff | wcs | 1.32 | 100 | plain ngspice |
| ss_bcs_1v08_0c | ss | bcs | 1.08 | 0 | plain ngspice |
| ss_bcs_1v08_100c | ss | bcs | 1.08 | 100 | plain ngspice |
| plain_ss_1v32_0c | ss | wcs | 1.32 | 0 | plain ngspice, to compare with ss_1v32_0c |

Each run was made by one of these commands, with RUN and BENCH as named in the tables below:

- sign-off corners: `signoff sim CONFIG BENCH --corner CORNER --at vdd=VDD --at temp=TEMP -j 1 --out build/crossings/runs/RUN/BENCH`, where CONFIG is signoff/bluewell_sampler.toml, or build/crossings/setup/core_rv.toml for core_rv
- plain decks: `ngspice -b run.sp` in build/crossings/runs/RUN/BENCH, where run.sp is the bench with the run's corner libraries, parameters and cells in place of those that signoff supplies
- plain stability: `python3 benches/stability.py` with SIGNOFF_HEADER and SIGNOFF_NETLIST pointing at the same header and cells in build/crossings/runs/RUN/stability

### powerdown (channel asleep with its sequencer)

| Run | idd_pd_ua | well_drop_mv | Rows judged by signoff | CPU (min) |
|---|---|---|---|---|
| limit | ≤ 5 (powerdown_current_asleep) | ≤ 5 (well_in_powerdown row) | | |
| ss_1v32_0c | 2.309 | 0.006578 | powerdown_current_asleep met | 2.32 |
| ss_1v32_100c | 2.731 | 0.01221 | powerdown_current_asleep met | 2.23 |
| ff_1v08_0c | 2.097 | 0.00683 | powerdown_current_asleep met | 2.17 |
| ff_1v08_100c | 3.381 | 0.02236 | powerdown_current_asleep met | 2.23 |
| sf_1v08_0c | 2.046 | 0.004358 | none, plain ngspice | 2.15 |
| sf_1v08_100c | 2.715 | 0.01242 | none, plain ngspice | 2.22 |
| sf_1v32_0c | 2.356 | 0.005971 | none, plain ngspice | 2.65 |
| sf_1v32_100c | 3.105 | 0.01235 | none, plain ngspice | 2.70 |
| fs_1v08_0c | 2.075 | 0.006471 | none, plain ngspice | 2.82 |
| fs_1v08_100c | 2.626 | 0.01848 | none, plain ngspice | 2.89 |
| fs_1v32_0c | 2.388 | 0.007515 | none, plain ngspice | 2.50 |
| fs_1v32_100c | 3.013 | 0.01741 | none, plain ngspice | 2.47 |
| ff_wcs_1v32_0c | 2.612 | 0.006182 | none, plain ngspice | 3.08 |
| ff_wcs_1v32_100c | 4.14 | 0.01932 | none, plain ngspice | 3.14 |
| ss_bcs_1v08_0c | 1.907 | 0.003995 | none, plain ngspice | 2.17 |
| ss_bcs_1v08_100c | 2.267 | 0.01205 | none, plain ngspice | 2.23 |
| plain_ss_1v32_0c | 2.309 | 0.006578 | none, plain ngspice | 2.81 |

### clock_gen (clock_gen)

| Run | nonoverlap_ps | bottom_lead_ps | track_ns | track_b_skew_ps | gated_delay_ps | power_uw | idd_pd_ua | Rows judged by signoff | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| limit | ≥ 100 (clock_nonoverlap) | ≥ 80 and ≤ 150 (clock_bottom_lead) | ≥ 1.75 (clock_track) |  |  |  | ≤ 5 (power-down current, whole channel) | | |
| ss_1v32_0c | 186.3 | 159.1 | 2.127 | 38.31 | 352.2 | 264.1 | 1.42 | clock_bottom_lead **missed**, clock_bottom_lead_supply **missed**, clock_nonoverlap met, clock_track met | 1.44 |
| ss_1v32_100c | 196.7 | 139.4 | 2.114 | 40.34 | 374.5 | 267 | 1.466 | clock_bottom_lead met, clock_bottom_lead_supply met, clock_nonoverlap met, clock_track met | 1.38 |
| ff_1v08_0c | 184.2 | 80.21 | 2.042 | 43.69 | 316.6 | 179.4 | 1.251 | clock_bottom_lead met, clock_bottom_lead_supply met, clock_nonoverlap met, clock_track met | 1.38 |
| ff_1v08_100c | 183.1 | 69.7 | 2.041 | 43.41 | 317.8 | 183.5 | 1.519 | clock_bottom_lead **missed**, clock_bottom_lead_supply **missed**, clock_nonoverlap met, clock_track met | 1.38 |
| sf_1v08_0c | 227.3 | 112.5 | 2.05 | 47.74 | 374.8 | 175.9 | 1.21 | none, plain ngspice | 1.71 |
| sf_1v08_100c | 223.9 | 95.63 | 2.051 | 46.81 | 375.5 | 177.8 | 1.317 | none, plain ngspice | 1.58 |
| sf_1v32_0c | 148.3 | 143 | 2.145 | 30.43 | 260.5 | 269.7 | 1.492 | none, plain ngspice | 1.50 |
| sf_1v32_100c | 155.6 | 131.4 | 2.138 | 31.66 | 274 | 275.4 | 1.634 | none, plain ngspice | 1.58 |
| fs_1v08_0c | 247.5 | 93.17 | 1.979 | 58.8 | 466.4 | 175.7 | 1.188 | none, plain ngspice | 1.59 |
| fs_1v08_100c | 244.9 | 72.62 | 1.981 | 58.52 | 468.5 | 177.5 | 1.26 | none, plain ngspice | 1.59 |
| fs_1v32_0c | 159.4 | 121.8 | 2.092 | 36.82 | 311.2 | 269.7 | 1.465 | none, plain ngspice | 1.43 |
| fs_1v32_100c | 168.2 | 108.1 | 2.081 | 38.94 | 330.1 | 275.3 | 1.571 | none, plain ngspice | 1.22 |
| ff_wcs_1v32_0c | 127.4 | 183.5 | 2.176 | 27.78 | 236.3 | 288.6 | 1.571 | none, plain ngspice | 1.51 |
| ff_wcs_1v32_100c | 134.1 | 174.7 | 2.17 | 29.09 | 248 | 298.7 | 1.912 | none, plain ngspice | 1.49 |
| ss_bcs_1v08_0c | 297.7 | 41.81 | 1.885 | 67.31 | 519.4 | 168.2 | 1.166 | none, plain ngspice | 1.14 |
| ss_bcs_1v08_100c | 293.2 | 17.08 | 1.893 | 66.39 | 520 | 168.4 | 1.191 | none, plain ngspice | 1.13 |
| plain_ss_1v32_0c | 186.3 | 159.1 | 2.127 | 38.31 | 352.2 | 264.1 | 1.42 | none, plain ngspice | 1.45 |

### core_rv (bootstrap and core at the trim code)

| Run | trim_code | r_switch_ohm | bow_ohm | r_bottom_ohm | well_v | forward_v | boot_level_v | gate_fall_ps | gate_off_delay_ps | boot_charge_pct_3 | boot_power_uw | Rows judged by signoff | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit |  | ≤ 65 (budget of the bandwidth row) |  | ≤ 35 (budget of the bandwidth row) | ≥ 0.5 (well floor, specification) | ≤ 0.3 (forward bias, specification) |  |  |  |  |  | | |
| ss_1v32_0c | 7 | 28.34 | -0.06858 | 12.12 | 0.9692 | 0.1034 | 1.117 | 65.46 | 61.66 | 100 | 52.83 | none | 0.58 |
| ss_1v32_100c | 7 | 31.91 | -0.06621 | 13.76 | 1.007 | 0.09966 | 1.116 | 74.86 | 66.3 | 100 | 53.74 | none | 0.62 |
| ff_1v08_0c | 7 | 42.77 | -0.03363 | 19.09 | 0.8145 | 0.1118 | 0.8732 | 72.71 | 65.08 | 100 | 36.14 | none | 0.65 |
| ff_1v08_100c | 7 | 44.38 | -0.01322 | 19.78 | 0.8483 | 0.103 | 0.872 | 80.22 | 67.28 | 100 | 37.18 | none | 0.53 |
| sf_1v08_0c | 7 | 53.16 | 0.01213 | 27.09 | 0.8807 | 0.09987 | 0.8964 | 89.49 | 81.05 | 100 | 35.64 | none, plain ngspice | 0.62 |
| sf_1v08_100c | 7 | 53.34 | 0.03278 | 26.2 | 0.9162 | 0.09682 | 0.8949 | 96.33 | 83.32 | 100 | 36.66 | none, plain ngspice | 0.56 |
| sf_1v32_0c | 7 | 27.96 | -0.04974 | 11.54 | 0.8995 | 0.1088 | 1.099 | 59.8 | 57.18 | 100 | 53.03 | none, plain ngspice | 0.64 |
| sf_1v32_100c | 7 | 31.28 | -0.03696 | 13.13 | 0.9345 | 0.1064 | 1.098 | 68.24 | 61.12 | 100 | 54.25 | none, plain ngspice | 0.61 |
| fs_1v08_0c | 7 | 45.01 | -0.03734 | 21.28 | 0.882 | 0.09775 | 0.892 | 80.27 | 70.77 | 100 | 36 | none, plain ngspice | 0.57 |
| fs_1v08_100c | 7 | 46.36 | -0.01754 | 21.52 | 0.9178 | 0.0951 | 0.8907 | 87.5 | 72.89 | 100 | 36.82 | none, plain ngspice | 0.55 |
| fs_1v32_0c | 7 | 26.06 | -0.06278 | 10.57 | 0.9017 | 0.1077 | 1.093 | 57.57 | 51.19 | 100 | 53.76 | none, plain ngspice | 0.60 |
| fs_1v32_100c | 7 | 29.43 | -0.05298 | 12.18 | 0.9368 | 0.1055 | 1.093 | 66.09 | 54.6 | 100 | 54.7 | none, plain ngspice | 0.53 |
| ff_wcs_1v32_0c | 7 | 24.31 | -0.05848 | 10.2 | 0.9805 | 0.1026 | 1.104 | 56.82 | 49.96 | 100 | 57.55 | none, plain ngspice | 0.62 |
| ff_wcs_1v32_100c | 7 | 27.74 | -0.04921 | 11.85 | 1.018 | 0.1012 | 1.104 | 65.6 | 53.36 | 100 | 58.93 | none, plain ngspice | 0.55 |
| ss_bcs_1v08_0c | 7 | 64.78 | 0.5562 | 30.67 | 0.8043 | 0.2078 | 0.8864 | 94.29 | 84.25 | 99.99 | 33.1 | none, plain ngspice | 0.43 |
| ss_bcs_1v08_100c | 7 | 62.51 | 0.1291 | 29.26 | 0.8376 | 0.1224 | 0.8847 | 101.1 | 86.72 | 100 | 33.82 | none, plain ngspice | 0.49 |
| plain_ss_1v32_0c | 7 | 28.34 | -0.06858 | 12.12 | 0.9692 | 0.1034 | 1.117 | 65.46 | 61.66 | 100 | 52.83 | none, plain ngspice | 0.58 |

### well_bias (well_bias and bias_gen)

| Run | well_min_v | well_supply_shift_mv | well_wake_undershoot_mv | well_wake_error_150ns_mv | vcm_wake_settle_ns | vref_cm_v | Rows judged by signoff | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| limit | ≥ 0.5 (well_floor) | ≤ 25 (well_supply_shift) |  |  |  |  | | |
| ss_1v32_0c | 0.5974 | -0.845 | 0.404 | 0.4966 | 194.5 | 0.3234 | well_floor met, well_supply_shift met | 2.01 |
| ss_1v32_100c | 0.6236 | 14.85 | 4.423 | 0.7753 | 211.8 | 0.3257 | well_floor met, well_supply_shift met | 2.09 |
| ff_1v08_0c | 0.5065 | 8.037 | 2.668 | 0.3727 | 181 | 0.264 | well_floor met, well_supply_shift met | 2.41 |
| ff_1v08_100c | 0.5327 | 9.057 | 9.652 | 0.3665 | 190.9 | 0.266 | well_floor met, well_supply_shift met | 2.20 |
| sf_1v08_0c | 0.5438 | 7.339 | 0.3084 | 0.319 | 188.3 | 0.2892 | none, plain ngspice | 2.27 |
| sf_1v08_100c | 0.5695 | 10.33 | 3.599 | 0.4345 | 197.2 | 0.2923 | none, plain ngspice | 2.33 |
| sf_1v32_0c | 0.5511 | 7.339 | 0.4766 | 0.52 | 198 | 0.2953 | none, plain ngspice | 2.21 |
| sf_1v32_100c | 0.5799 | 10.33 | 6.141 | 0.6705 | 206.1 | 0.2982 | none, plain ngspice | 1.89 |
| fs_1v08_0c | 0.5561 | 7.521 | 0.3029 | 0.3365 | 178.3 | 0.2921 | none, plain ngspice | 2.24 |
| fs_1v08_100c | 0.576 | 10.95 | 7.729 | 0.4112 | 192.4 | 0.2927 | none, plain ngspice | 2.15 |
| fs_1v32_0c | 0.5636 | 7.521 | 1.089 | 0.5088 | 186.1 | 0.2983 | none, plain ngspice | 2.44 |
| fs_1v32_100c | 0.587 | 10.95 | 9.501 | 0.6314 | 200.8 | 0.2987 | none, plain ngspice | 2.30 |
| ff_wcs_1v32_0c | 0.601 | 13.6 | 3.056 | 0.5227 | 208.4 | 0.3234 | none, plain ngspice | 2.11 |
| ff_wcs_1v32_100c | 0.6346 | 20.55 | 6.739 | 0.8662 | 217.1 | 0.3273 | none, plain ngspice | 2.17 |
| ss_bcs_1v08_0c | 0.5353 | 1.579 | 0.3495 | 0.3864 | 151 | 0.2699 | none, plain ngspice | 2.23 |
| ss_bcs_1v08_100c | 0.5381 | 6.219 | 3.608 | 0.3869 | 177.2 | 0.2676 | none, plain ngspice | 2.40 |
| plain_ss_1v32_0c | 0.5974 | -0.845 | 0.404 | 0.4966 | 194.5 | 0.3234 | none, plain ngspice | 1.86 |

### noise (noise estimate)

| Run | snr_db | noise_uv | Rows judged by signoff | CPU (min) |
|---|---|---|---|---|
| limit | ≥ 66 (ktc_snr) |  | | |
| ss_1v32_0c | 70.69 | 82.63 | ktc_snr met | 0.05 |
| ss_1v32_100c | 69.31 | 96.79 | ktc_snr met | 0.05 |
| ff_1v08_0c | 69.82 | 91.3 | ktc_snr met | 0.05 |
| ff_1v08_100c | 68.44 | 107 | ktc_snr met | 0.04 |
| sf_1v08_0c | 70.25 | 86.88 | none, plain ngspice | 0.02 |
| sf_1v08_100c | 68.87 | 101.9 | none, plain ngspice | 0.02 |
| sf_1v32_0c | 70.29 | 86.51 | none, plain ngspice | 0.02 |
| sf_1v32_100c | 68.91 | 101.4 | none, plain ngspice | 0.02 |
| fs_1v08_0c | 70.26 | 86.77 | none, plain ngspice | 0.02 |
| fs_1v08_100c | 68.88 | 101.7 | none, plain ngspice | 0.02 |
| fs_1v32_0c | 70.29 | 86.48 | none, plain ngspice | 0.02 |
| fs_1v32_100c | 68.92 | 101.3 | none, plain ngspice | 0.02 |
| ff_wcs_1v32_0c | 70.68 | 82.66 | none, plain ngspice | 0.02 |
| ff_wcs_1v32_100c | 69.31 | 96.84 | none, plain ngspice | 0.01 |
| ss_bcs_1v08_0c | 69.82 | 91.28 | none, plain ngspice | 0.03 |
| ss_bcs_1v08_100c | 68.44 | 107 | none, plain ngspice | 0.02 |
| plain_ss_1v32_0c | 70.69 | 82.63 | none, plain ngspice | 0.01 |

### stability (cm_buffer and the well follower)

| Run | cm_buffer_pm_deg | cm_buffer_ugf_connected_mhz | well_buffer_pm_deg | well_buffer_ugf_mhz | well_buffer_dc_gain_db | Rows judged by signoff | CPU (min) |
|---|---|---|---|---|---|---|---|
| limit | ≥ 60 (cm_buffer_stability) |  | ≥ 45 (well_buffer_stability) |  |  | | |
| ss_1v32_0c | 84.69 | 15.02 | 71.79 | 6.007 | 45.01 | cm_buffer_stability met, well_buffer_stability met | 0.09 |
| ss_1v32_100c | 86.75 | 11.94 | 70.2 | 5.392 | 44.35 | cm_buffer_stability met, well_buffer_stability met | 0.05 |
| ff_1v08_0c | 84.56 | 17.81 | 69.63 | 7.98 | 44.98 | cm_buffer_stability met, well_buffer_stability met | 0.06 |
| ff_1v08_100c | 89.6 | 13.31 | 68.06 | 7.093 | 43.56 | cm_buffer_stability met, well_buffer_stability met | 0.06 |
| sf_1v08_0c | 84.5 | 15.96 | 70.46 | 6.739 | 44.96 | none, plain ngspice | 0.03 |
| sf_1v08_100c | 88.5 | 11.8 | 69.19 | 6.054 | 43.79 | none, plain ngspice | 0.04 |
| sf_1v32_0c | 84.54 | 16.42 | 70.6 | 6.911 | 45.47 | none, plain ngspice | 0.06 |
| sf_1v32_100c | 88.48 | 12.04 | 69.1 | 6.194 | 44.97 | none, plain ngspice | 0.04 |
| fs_1v08_0c | 84.65 | 15.98 | 70.87 | 6.856 | 45.31 | none, plain ngspice | 0.05 |
| fs_1v08_100c | 87.57 | 12.76 | 69.66 | 6.09 | 39.54 | none, plain ngspice | 0.06 |
| fs_1v32_0c | 84.5 | 16.56 | 70.97 | 7 | 45.18 | none, plain ngspice | 0.05 |
| fs_1v32_100c | 87.45 | 13.11 | 69.15 | 6.213 | 44.08 | none, plain ngspice | 0.06 |
| ff_wcs_1v32_0c | 84.43 | 15.6 | 72.1 | 6.13 | 43.85 | none, plain ngspice | 0.06 |
| ff_wcs_1v32_100c | 86.49 | 12.48 | 70.34 | 5.364 | 41.41 | none, plain ngspice | 0.05 |
| ss_bcs_1v08_0c | 84.64 | 17.1 | 69.25 | 7.681 | 47.24 | none, plain ngspice | 0.06 |
| ss_bcs_1v08_100c | 89.31 | 12.85 | 67.9 | 6.869 | 45.33 | none, plain ngspice | 0.04 |
| plain_ss_1v32_0c | 84.69 | 15.02 | 71.79 | 6.007 | 45.01 | none, plain ngspice | 0.04 |

### CPU time

| Bench | Runs | CPU per run (min) | Total (min) |
|---|---|---|---|
| powerdown | 17 | 2.15 to 3.14 | 42.8 |
| clock_gen | 17 | 1.13 to 1.71 | 24.5 |
| core_rv | 17 | 0.43 to 0.65 | 9.7 |
| well_bias | 17 | 1.86 to 2.44 | 37.3 |
| noise | 17 | 0.01 to 0.05 | 0.4 |
| stability | 17 | 0.03 to 0.09 | 0.9 |

The 102 runs took 115.6 CPU-minutes in all. Every run ran.
<!-- end of crossings -->
