Design review
=============

The plan was reviewed before design work by reviewers who were given only the
specification and the plan. Each fault below was shown with a failing case. The
plan was fixed in every case and no limit was eased. The last column says whether
the test or run that covers the fix exists in this repository today.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 20 5

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - D1
     - With pd high at ff_hot and the clock running, the sequencer's flip-flops keep
       toggling their clock inverters, about 51 uA against the 5 uA limit.
     - blocks
     - One static gate, clk AND NOT pd, at the clock pin feeds both the sequencer and
       clock_gen. No clock-gating cell, because its latch still toggles.
     - channel bench, idd_pd_ua at ff_hot, and the planted fault sequencer_raw_clock,
       which fails the powerdown bench's current row.
     - yes
   * - D2
     - A plate left floating near 0.8 V while asleep is lifted to about 1.06 V when vcm
       comes up, while the well falls to 0.55 V, which forward-biases the switch PMOS
       by 0.5 V for the whole wake-up.
     - blocks
     - Wake in steps: bias and Cboot with the well at vdd, then track phases with bottom
       held high so the plates follow the input, then the well, then ready.
     - channel bench from a supply ramp, input at -0.4 V asleep and +0.4 V at wake-up,
       forward_bias_v over the whole run.
     - yes
   * - D3
     - Enable rises while clk is low and bottom falls at once with track low, freezing
       the old charge of the plates (0.8 V error after a full-scale change across sleep).
     - blocks
     - bottom_release and ready rise at a rising clk edge, inside a track phase.
     - channel bench, first_sample_error_mv.
     - yes
   * - D4
     - Both PMOS gates fall together at each track start and move their depletion
       charge into the shared well. With about 80 fF on the well it dips 0.1 to 0.45 V.
     - blocks
     - At least 1 pF of well decoupling, sized for a dip of at most 25 mV, and the FVF's
       phase margin shown with it.
     - sfdr and channel benches (forward_bias_v, 10 ps steps), stability bench.
     - yes
   * - D5
     - The well moves the PMOS threshold by 56 to 78 mV and its slope by under 3 %, and
       in a differential sample the odd part of R(v) cancels. Cancelling slopes picks no
       code.
     - blocks the stretch row and the trim table
     - The code and W_p are chosen by the smallest bow of the pair's R(v) at the real
       bootstrap gate level.
     - core R(v) bench through ``make trim``, its record in doc/trim_record.md, then the
       well_gain bench.
     - yes
   * - D6
     - A 1.953125 MHz reference is a quarter cycle in 32 samples, and a differential
       tone averages both ends of the range.
     - blocks
     - Reference at 7.8125 MHz. Each end is measured on one side alone. The row takes the
       lowest. The other side carries the same tones in antiphase at the other end of the
       range rather than DC, because a tone on one side alone also measures vcm's impedance,
       which a differential signal never sees (205 MHz against 765 MHz at ss_cold).
     - tests/test_bandwidth.py plants -3 dB on one side and one end.
     - yes
   * - D7
     - Charge freezes at the bottom fall, up to 200 ps before track ends. At
       tau = 231 ps only 6.5 tau remain.
     - margin
     - The window from gate-on to the bottom fall is budgeted at 7 tau or more, with
       tau at most 200 ps at ss_hot.
     - channel bench, step_residue_mv (a figure with no row).
     - yes
   * - D8
     - A DC R(v) model predicts HD3 near -100 dB, while the transistors' SFDR is set by
       transient effects.
     - binding row at risk
     - The model takes R(v) from a core transient with the real bootstrap, and the sfdr
       bench's numerical floor is recorded.
     - model_check at tt.
     - no, the model is not built yet
   * - D9
     - The run list adds up to about 30 sfdr runs, 54 to 60 minutes on 8 cores.
     - margin
     - The function figure moved into the channel bench, the four-channel model runs at
       tt only, faults aim at short benches, and each bench's CPU time is listed.
     - a whole CI run, timed (README).
     - yes
   * - D10
     - Kind models runs no DRC or LVS, and each process runs at one supply only.
     - check incomplete
     - The core gets a configuration of kind analog once drawn. well_floor runs at both
       supply ends. ``make crossings`` covers the other crossings.
     - well_bias bench at both supply ends, the analog configuration
       signoff/bluewell_core.toml (DRC, LVS, extraction) and the crossings record
       doc/crossings.md.
     - yes

Cases from a second reading of the plan
---------------------------------------

These cases were found by reading the plan and the specification. Each was then run
through the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 20 5

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - S1
     - In a plain PMOS-input flipped voltage follower the input device's drain drives the
       output PMOS's gate and sits at VDD - Vsg2, and the well must stay above it. At
       1.32 V the well sticks near 0.9 V at every low code and follows the supply.
     - blocks the technique
     - The follower is folded through a common-gate NMOS between the input device's drain
       and the output PMOS's gate. A project row limits the well's change at the lowest
       code from 1.08 to 1.32 V to 25 mV.
     - well_bias bench, row well_supply_shift.
     - yes
   * - S2
     - The SAR converts by switching the sample plates to its references during hold. A
       plate at 1.2 V against a 0.6 V well forward-biases the sampling PMOS by 0.6 V.
     - blocks
     - The port table limits the plates to 0.4 to 0.8 V during hold. The channel benches
       drive both plates alike to 0.4 V and 0.8 V, alternating, in every hold phase
       through kit transmission gates.
     - channel and sfdr benches, forward_bias_v.
     - yes
   * - S3
     - With pd low while the supply rises, the sequencer's flip-flops start in any state,
       for example with ready already high.
     - blocks
     - The port table and the datasheet require pd high while the supply ramps and until
       vdd is in range. No power-on reset is built.
     - channel bench ramps the supply with pd high.
     - yes
   * - S4
     - The forward-bias figure left out the bootstrap's own n-well. When hold pulls Cboot's
       bottom plate to vss its top plate falls by VDD, and a switch gate still above it
       forward-biases the series PMOS's drain.
     - check incomplete
     - The figure includes every bootstrap's gate node against its series PMOS's n-well at
       Cboot's top plate, and Cboot's bottom plate and the gate against the substrate.
     - channel and sfdr benches, forward_bias_bootstrap_v.
     - yes

Review of the changed plan
--------------------------

The changes above (folded follower, plate range, power-up rule, bootstrap junctions) were
reviewed again by a reviewer given only the specification and the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 20 5

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1
     - A plate held at 0.8 V and then driven to 0.4 V takes its common node to about
       -0.1 V at ff_hot, where the off bottom switch leaks about 1.7 mV/ns referred to the
       array. A real SAR converts in that interval.
     - blocks a real SAR, not a figure here
     - The port table states that the SAR's first step drives both plates to 0.6 V, which
       keeps the common nodes above about 0.1 V. The stand-in keeps the harder 0.4 V and
       0.8 V drive for the forward-bias figures. No figure reads a sample after the drive.
     - channel bench, forward_bias_substrate_v. A SAR conversion bench is not built.
     - partly
   * - R2
     - The instant at which a held sample is read was not defined. Read after the
       stand-in's drive it changes by about 4.8 % of the plate step.
     - check incomplete
     - Samples are read 0.4 ns after the bottom fall, after the gate has fallen and before
       the stand-in acts. Both plates are driven alike.
     - bluewell/sampling.py and the stand-in's timing in the channel fixture.
     - yes
   * - R3
     - With its n-well on vdd, the follower's input PMOS alone moves the well by 32 mV
       from 1.08 to 1.32 V.
     - blocks the new row
     - The input PMOS's n-well is tied to its source, the well.
     - well_bias bench, row well_supply_shift.
     - yes
   * - R4
     - The folded follower pulls the well down only with its sink current, and no channel
       figure sees a well that has not settled at ready.
     - check incomplete
     - The channel bench prints well_settle_mv, the well at ready against its value 64
       cycles later.
     - channel bench.
     - yes
   * - R5
     - With the plate at 0.8 V, the lowest code near 0.55 V and a 25 mV dip, the forward
       bias budget gives 0.275 V against its 0.25 V target, and 0.30 V at ff, 1.08 V,
       100 C.
     - margin
     - The lowest code sits at 0.57 V at tt. The ff 1.08 V 100 C case goes to the
       crossings run (doc/crossings.md). The trim search found the low codes past 0.3 V
       (row T4).
     - channel and sfdr benches at ff_hot, the crossings record and the trim search.
     - partly
   * - R6
     - A stand-in run from the IP's supply would add its drivers' current to the
       power-down figure, and one released late would drive the input.
     - check incomplete
     - The stand-in's gates are driven by bench sources, its PMOS bulk has a supply of its
       own, and it releases 0.3 ns before the clock's rising edge.
     - channel fixture.
     - yes
   * - R7
     - The plan's CPU estimates are about half the measured cost.
     - margin
     - Each bench's CPU time is measured and listed in the README, and the well_gain
       bench runs its two channels as two processes.
     - README, bench CPU times.
     - yes
   * - R8
     - The supply row cannot by itself make one code per process hold, because a fixed
       code moves by about 60 mV over temperature.
     - check incomplete
     - The row is stated as the follower's supply rejection. The trim record gives the
       bow at both temperature ends.
     - well_bias bench, doc/trim_record.md.
     - yes

Review of the first landing
---------------------------

The first landing was read in netlists, waveforms and a clean-clone CI run, and the change of
the bench plan that follows was reviewed by a reviewer given only the specification and the
changed plan (C5 to C7).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 20 5

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - C1
     - The trim chose its code from the DC bow of the pair's R(v), which moved by at most
       0.11 ohm over the codes, so it took code 7 at every process and well_gain read
       -1.3 dB. SFDR at tt was 103.7 dB at 3 cycles in 128 against 76.6 dB at 57 cycles,
       so the distortion is dynamic and the bow cannot choose a code.
     - technique inert
     - Named short runs at tt and ss_cold found that SFDR at 111.3 MHz is set by the image
       about half the clock rate, from the bootstrap's gate drive alternating with the
       plate level that the SAR leaves, and that the well moves SFDR by less than 2 dB. The
       trim now ranks codes on the largest harmonic of the awake sampler's held samples,
       with the image left out (T1 to T8 below). Two attempts with a wider PMOS (16 and
       32 um) gained 1.6 and 2.1 dB at tt and lost 3.2 and 7.7 dB of SFDR, so the pair
       stays and the stretch row is printed as not met. The image itself needs a bootstrap
       whose charge loss at track start does not depend on the plate's previous level,
       which is not built.
     - doc/sfdr_breakdown.md, doc/trim_record.md (``make trim``, ``make trim-floor``),
       doc/well_trim_attempts.md, well_gain bench.
     - yes
   * - C2
     - 570 of the channel's 772 MOS are the sequencer's standard cells, and CI took 46 to
       54 minutes on 8 cores.
     - margin
     - The sfdr, bandwidth and well_gain benches drive the sequencer's four outputs from the
       bench, in its order and in the clock cycles in which it raises them, and say so in
       their title lines. The offset bench holds them at their ready state. The power row
       reads the channel bench, which keeps the real sequencer.
     - the timed CI run in the README (Run time).
     - yes
   * - C3
     - Nothing ran at ss with 1.32 V, ff with 1.08 V, sf, fs, or with passives against
       transistors.
     - check incomplete
     - ``make crossings`` runs each block's shortest bench there. The well follower's fold
       cascode moved to tap5 (now tap3, at the same level), which brought the supply shift with ff MOS and wcs passives
       from 44 to 21 mV. The bottom lead leaves its window at the crossings and stays open.
     - doc/crossings.md, project row clock_bottom_lead_supply (pending).
     - yes
   * - C4
     - The noise bench drove the core's gates from an ideal source in place of the
       bootstrap.
     - rule broken
     - The bench holds the real bootstrap cells in their track state. A 1 GH inductor from
       a source at the input plus the track boost sets each floating gate's DC level and is
       open over the noise band. The figure at ff_hot is 68.56 dB against 68.48 dB before
       (extracted core, schematic elsewhere).
     - noise bench, row ktc_snr.
     - yes
   * - C5
     - In a kind-analog configuration that lists only the core, a deck that includes the
       other leaf netlists gets their devices at top level.
     - run void
     - signoff/bluewell_core.toml lists every leaf cell, the core with its layout and the
       others with their schematics and no layout.
     - the analog configuration's bandwidth run.
     - yes
   * - C6
     - A bench that drops the sequencer also drops its twelve flip-flops' clock pins from
       clk_gated, which lengthens the track phase against the channel.
     - figures off
     - Driven benches and the clock_gen bench carry a stand-in of the twelve clock pins, each
       the flop's first clock inverter with its own load. ``make clock-load`` runs the
       channel bench and its driven twin at reltol 1e-4. With one inverter alone the track
       phase was 14 ps (tt) and 19 ps (ss_hot) short. With the flop's load the largest
       difference is 9.8 ps (track length at ss_hot), and clock to bottom fall agrees within
       0.5 ps.
     - ``make clock-load`` (scripts/clock_load_check.py), recorded in the README.
     - yes
   * - C7
     - Even after C2, the channel bench at every corner and the command benches started last
       hold CI near 35 minutes.
     - margin
     - The channel bench alone runs at reltol 1e-3 on a timeline shortened by 29 cycles, and
       both sign-off configurations run at once.
     - the timed CI run in the README (Run time).
     - yes

Review of the changed trim plan
-------------------------------

The plan that replaced the bow criterion (C1) was reviewed by a reviewer given only the
specification and the changed plan, who worked its cases by hand and reported the faults
below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 20 5

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - T1
     - In 16 samples the image falls in bin 1 and is the largest spur, so a criterion on
       SFDR ranks codes on a spur that the well does not reach, and every code ties.
     - figure weaker than claimed
     - Codes are ranked on the largest of bins 2 to 6 (HD2 to HD6), leaving out the image
       and the alternating offset in bin 8. The record states how far the codes of one run
       spread.
     - tests/test_spur_figures.py, tests/test_trim_choice.py, doc/trim_record.md.
     - yes
   * - T2
     - The spurs compared are tens of microvolts, near what reltol 1e-4 allows, and halving
       the tolerances moved the 128-sample SFDR by 2.1 dB at ss_cold.
     - figure wrong
     - ``make trim-floor`` repeats the ss_cold run at 0 C and 1.08 V with reltol and the
       maximum step halved. The harmonic of a code moved by up to 8.7 dB, so the search
       widens its resolution to that move and takes the highest code within it. A record of
       64 samples a code at tighter tolerances was not run, because it costs about four
       times the 50 minutes of the present search.
     - doc/trim_record.md (Numerical floor).
     - yes
   * - T3
     - sf and fs ran only at 27 C and 1.2 V, so one code per process was not shown to hold
       at the supply and temperature ends.
     - figure weaker than claimed
     - sf and fs run at 0 and 100 C and at 1.08 and 1.32 V, as tt, ss and ff do.
     - doc/trim_record.md.
     - yes
   * - T4
     - Code 0 lies about 20 mV above the 0.5 V floor, and a lower well with a 0.8 V plate
       would forward-bias the PMOS junctions by more than 0.3 V.
     - requirement at risk
     - The well_floor row holds code 0 to 0.5 V at every corner and both supply ends. With
       50 mV steps codes 0 to 4 passed 0.3 V, up to 0.529 V at code 0 (ff, 0 C, 1.32 V). The
       steps are now 25 mV with tap7 unchanged, which lifts the well at code 0 to 0.729 V at
       tt. The row well_supply_shift reads 23.5 mV at ss_hot with this string and stops the
       taps there, because the string's current grows with the supply. In the trim search's
       runs with this string code 0 reaches 0.375 V (ff, 0 C, 1.08 V) and codes 0 to 3 pass
       0.3 V there, while the chosen code 7 stays at 0.218 V. The case stands in the pending
       list (trim_low_codes).
     - well_bias bench (rows well_floor and well_supply_shift), sampler_spur runs of
       ``make trim``, doc/design_failures.md, pending row trim_low_codes.
     - partly
   * - T5
     - The stand-in SAR starts 0.10 ns after the held read at ss_cold and ends 0.06 ns
       before the bottom phase rises at ff_hot, and nothing measures either gap.
     - figure at risk
     - The sfdr bench prints both gaps (read_to_drive_ps, drive_to_bottom_rise_ps) and the
       project rows stand_in_read_margin and stand_in_release_margin hold each to at least
       50 ps at every corner.
     - sfdr bench, both project rows.
     - yes
   * - T6
     - The alternation of 2.74 mV was not stated as peak to peak or amplitude, which makes
       the image estimate 6 dB apart.
     - record
     - It is the amplitude: the mean of (gate - input) times (-1)^k, as the breakdown
       states under Alternating gate drive. A rerun with the plates returned to a fixed
       level (sar_fixed) removes the image at tt (-97.1 dBc).
     - doc/sfdr_breakdown.md.
     - yes
   * - T7
     - The best gain of the attempts came from a pair that does not land, at 71.0 dB.
     - record
     - The stretch row prints the landed pair's figure from the extracted core (well_gain),
       and the attempts are listed apart with their SFDR.
     - well_gain bench, doc/well_trim_attempts.md.
     - yes
   * - T8
     - The plan gave no CPU time for the trim runs and no bound on the well's drift.
     - record
     - The record lists each run's time and the largest drift within a record.
     - doc/trim_record.md (Run time).
     - yes

Review of the second and third landings
---------------------------------------

The netlists, benches, configurations and pending list of commit 9ef101b were read, with the
records of a clean-clone CI run, and the sfdr and well_gain benches were run with the stand-in
SAR held idle. The rows below are the findings that this work closes; the others (trim
resolution, the sampling instant) stay with the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 20 5

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - V1
     - MPrelease's p+ source at vdd sat in the boot_top n-well. Asleep and in the supply
       ramp the charge pump stops with the clock and boot_top sags, so that junction was
       forward-biased by 0.60 to 0.83 V in the channel bench's ramp (0.75 V at tt), while
       the hand-kept junction list left it out and forward_bias_wakeup read 0.07 to 0.12 V.
     - blocks
     - The forward-bias figure reads every drain, source and n-well of the analog cells
       from ngspice's expanded listing of the deck it runs (bluewell/junctions.py).
       MPrelease's well moves to vdd. Reading every junction also found well_bias's replica
       input floating 0.4 V above its well after pd (well_bias now takes pd) and bias_gen's
       self-cascode midpoints kicked 0.2 V below vss at pd entry (75 fF on each).
     - channel and sfdr benches (rows forward_bias_wakeup and forward_bias_signal over the
       ramp, sleep and awake run), the sleep bench's operating points with the clock held low
       and high (rows forward_bias_asleep and forward_bias_asleep_fast_cold), the test of a
       planted netlist in tests/test_junctions.py, and the planted fault
       cm_buffer_pmos_body_on_vss on the sleep bench.
     - yes
   * - V2
     - The stand-in SAR drives both plates alike to 0.4 V and 0.8 V in turn, a common-mode
       alternation that no differential SAR makes, and it set the bin-7 image at tt
       (-73.9 dBc) through the gate drive's memory of the plate level (3.6 mV at tt).
     - binding row at risk
     - The stress stand-in stays for the locked sfdr row. A converting stand-in (0.6 V, then
       successive-approximation steps in opposite directions on the two sides, ending at the
       converted sample) loads the well_gain bench, with its own row at every corner, the
       trim search and the model's second case. The bootstrap capacitor grows to 3.5 pF,
       which cuts the gate drive's memory of the plate level to 0.7 mV at tt.
     - well_gain bench (row sfdr_converting at every corner, the model's converting error
       at tt and ss_cold), sfdr bench (locked row sfdr).
     - yes
   * - V5
     - The well follower's phase margin and the supply-shift row read code 0 only, while
       the product runs code 7.
     - binding row at risk
     - The stability bench takes the lower margin of code 0 and the process's code, and the
       well_bias bench prints the chosen code's supply shift with its own row. At ss_hot the
       chosen code moves 30.3 mV against 25 mV, because the follower's output PMOS is in
       triode at code 7, and the row stands in the pending list.
     - stability bench (row well_buffer_stability), well_bias bench (row
       well_supply_shift_chosen).
     - partly

Review of the bootstrap and sleep changes
-----------------------------------------

The changed bootstrap (3.5 pF capacitor, MPrelease's well on vdd, local hold buffer), the sleep
bench and the netlist-read junction list were worked through against the specification alone,
with concrete cases at the corners. The power-down row then missed in a clean-clone CI run,
which row B6 records. The recharge in hold, the pump levels, the gate's rise (364 ps
against 358 ps) and fall, the input kick, the sleep operating point (OSDI devices take no gmin)
and the area of the capacitors (about 5100 um²) were found sound.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 20 5

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - B1
     - In the gap between the track fall and the hold rise the switch gate is already
       discharged, while boot_bottom still sits at the input and boot_top at the input plus
       the capacitor voltage. MPseries then holds 1.69 V from drain to source at tt (1.62 V
       at ss_cold), against the 1.5 V that the 1.2 V devices are held to, and MNcascode
       nears 1.5 V at the start of the discharge with ff devices, 1.32 V and 0 C.
     - blocks
     - Open. The classic bootstrap pulls the capacitor's bottom plate down on the phase that
       discharges the gate. A version that adds an NMOS from boot_bottom to vss on track_b
       keeps the bootstrap under 1.5 V (schematic runs at ff_hot and at ff, 1.32 V, 0 C), and its
       effect on the gate drive's memory of the plate level is still being measured, so it has
       not landed. Those runs also found clock_gen's pin gate at 1.51 V (ff_hot) and 1.56 V
       (ff, 1.32 V, 0 C), drain to source, where an internal node of its PMOS stack rises about
       0.23 V above vdd. Both stand in the pending list (device_stress).
     - device_stress_v and device_stress_CELL_v of the channel, sfdr and sleep benches, over
       every MOS of the analog cells (gate-source, gate-drain and drain-source), printed at
       every corner with no row until the fix lands.
     - no
   * - B2
     - The switch gates and the pump nodes rise to 2.06 V and 2.56 V above the substrate.
     - record
     - None needed. Each device is held to 1.5 V across its own terminals, and the n+
       regions at those nodes are reverse-biased against the substrate, far below the
       junction's breakdown.
     - device_stress_v and the forward-bias rows.
     - yes
   * - B3
     - The local hold buffer adds about 0.6 uA of leakage asleep at ff_hot.
     - margin
     - None needed. The channel draws 3.02 uA asleep at ff_hot against 5 uA.
     - powerdown bench (row powerdown_current_asleep).
     - yes
   * - B4
     - The awake power was not budgeted again after the bootstraps grew (about 0.10 to
       0.25 mW for the pair).
     - record
     - The channel reads 0.729 mW at tt against 2 mW, and the power row stands at every
       CI run.
     - channel bench (row power).
     - yes
   * - B5
     - The wake table had the bootstrap capacitors charge in the Bias step. Their pumps
       run on the track and hold phases, so they charge in the Plates step.
     - record
     - The wake tables of the README and the datasheet say so.
     - channel bench (row bootstrap_startup at ready).
     - yes
   * - B6
     - The powerdown bench read the supply current 56 ns after the supply ramp, inside the
       1/t tail of the 3.5 pF capacitor's charge through MNcharge in weak inversion, and
       read 6.88 uA at ff_hot.
     - binding row missed
     - The bench starts from the operating point with pd high, which holds every floating
       node at its long-sleep level, and runs the clock for 20 cycles (3.02 uA).
     - powerdown bench and the planted fault sequencer_raw_clock (58.8 uA).
     - yes
   * - B7
     - The README's and datasheet's figures predated these changes.
     - record
     - Retaken from the CI run of commit 51487c2; the power split, not rerun, says so.
     - README, datasheet.
     - yes
