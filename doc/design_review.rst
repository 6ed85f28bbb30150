Design review findings
======================

We keep here every finding of the reviews of the plan, with the fix that the design carries and the test or run that covers it. Findings R1 to R8 come from the first review, S1 and S2 from the second, H1 to H3 from a transient of the extracted pixel kept outside the project, H4 from a probe of the event PMOS outside the project, and H5 from mismatch runs of the extracted pixel outside the project. B1 to B3 are bench cases that the same probe of the event PMOS found. C1 to C8 come from a reading of the SRAM readers and the layout checks, D1 to D5 from a second reading of the readers, and E1 to E5 from the pixel's benches at the corner crossings and the two-row bench. Where the part that covers a finding is not built yet, the last column names the open item in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R1
     - After power-off VP stalls at one body-biased PMOS threshold, M17 stays partly on and the pixel draws nA at FF 85 C.
     - high
     - M18 pulls VP to VSS once PC is high.
     - ``make test`` (schematic against the device table, M18 VP PC VSS VSS). LVS of the layout in ``signoff run signoff/tfs_pixel.toml``. The schematic study "Standby prototype" (Latch set at SS -40 C) holds VP at 8 nV 1 us after ROWACK falls. Project row ``power_off_state`` (bench power_off) holds VP below 0.1 V 1 us after ROWACK falls on the R/C extraction at every corner, and the fault ``vp_pulldown_off`` (M18 gate on VSS) fails it. The standby bench checks VP below 0.1 V after 1.1 ms of dark and again in its operating point, and two means of the held state's current, 0.5 ms to 1.5 ms and 9 ms to 10 ms after the operating point, agree within 0.21 % at every corner (``signoff run signoff/tfs_pixel.toml``, tfs_pixel design note, Standby bench). The fault ``short_power_gate`` (VP joined to VDD across M1) fails ``standby_ratio`` there with ratio 0.
   * - R2
     - The PC latch falls back when the column buffer restores COLREQB, and the pixel requests again.
     - high
     - M1 with M18 and M16 with M17 form a static latch.
     - The same schematic study holds PC at 1.79999 V 1 us after ROWACK falls at SS -40 C, with ROWREQB still high. Project row ``power_off_state`` checks PC, VP and ROWREQB 1 us after ROWACK falls at every corner, and the fault ``vp_pulldown_off`` fails it, with the latch fallen back at TT and SS -40 C. The handshake bench checks the same 1 us after ROWACK falls at 1 pA and at 10 nA, and prints t_off_ns as 1000 when a check fails. In ``signoff run signoff/tfs_pixel.toml`` PC is at 1.79999 V and VP under 0.6 uV at every corner and both currents, and row ``ack_to_gate_off`` reads 3.76 ns at TT, 4.69 ns at SS -40 C and 3.03 ns at FF 85 C.
   * - R3
     - The self-reset reference can stick with N near 0.1 V and 25 uA flowing, and the ratio still passes.
     - high
     - The reference's latch disables the feedback and pulls X low. The standby bench checks the state of both pixels.
     - tfs_pixel_gen1 has M4B in the feedback path and M12 on X, both gated by its latch (``make test`` against its device table, LVS in ``signoff run signoff/tfs_pixel.toml``). The standby bench checks S, N and X of the reference at the end of the transient and in the operating point, and prints ratio 0 when either pixel is out of its state. state_ok is 1 at every corner and in all 40 mismatch samples of the same run.
   * - R4
     - An event PMOS shrunk to a tenth cannot fail spike_spread or spike_monotonic.
     - high
     - Replaced by the fix of H4. spike_time rows bound the spike time at each corner to 5 % of the nominal of the signed-off layout.
     - See H4. spike_spread reads 0.727 % over 40 samples, within a factor of 1.124 of the Pelgrom estimate of 0.646 % (``make matching``).
   * - R5
     - An implant spacing error drawn through the generator heals when Magic writes GDS.
     - high
     - ``[library].layout`` of ``signoff/tfs_pixel.toml`` points at the built GDS, so that a fault can damage it.
     - The fault ``cut_implant_spacing`` runs ``tests/faults/cut_implant_spacing.py`` as its build step, which adds an NSDM shape 0.30 um from another in the built GDS of tfs_pixel. In ``signoff run signoff/tfs_pixel.toml`` drc passes on the clean copy and fails on the damaged one with one error of nsdm.1 (NSDM spacing 0.38 um), so the fault is caught (tfs_pixel design note, Layout faults).
   * - R6
     - A missing handshake voids the run instead of failing the row.
     - medium
     - Raw crossings go in may_fail, and the decks print a failing value.
     - The power-off bench lists its crossings in may_fail and keeps failing values when they are missing, which its state check reads as a failure (``make test``, the state check tests). The handshake and standby benches preset every raw crossing and list it in may_fail. The fault ``open_rowreq_handshake`` (ROWREQB cut between M11 and the pin) makes the handshake bench print t_off_ns = 1000, and ``ack_to_gate_off`` fails in ``signoff run signoff/tfs_pixel.toml``. The spike and sweep benches print the window as the spike time of a point that fails a check, and monotonic is then 0 (``make test``, the spike check tests). spike_monotonic is 1 at every corner in the same run.
   * - R7
     - The transfer cross-check without dark current misses by 30 times at FF 85 C and 1 pA.
     - medium
     - Compare against C*dV/(I + I_dark).
     - The sweep bench takes I_dark from a run without light, 65.0 pA at FF 85 C, and the project row transfer_model holds the largest error at 0.2. It reads 0.046, 0.050 and 0.040 at the three corners in ``signoff run signoff/tfs_pixel.toml``. Left out at FF 85 C, the dark current would give 0.985 at 1 pA (``make test``, the spike check tests).
   * - R8
     - At SS -40 C both pixels leak the same through PMOS GIDL, and the ratio is 1.
     - high
     - Stacked power gate, M15 and M17, and an n-well at VP for M2 and M6.
     - ``make test`` (stacks and bodies against the device table). LVS of the layout, where M2 and M6 extract with their body on VP. The schematic study "Standby prototype" (Results) gives ratios of 6.18 at TT, 12.3 at SS -40 C and 15.9 at FF 85 C with the sizes of S2. The standby bench on both R/C extractions gives 6.42 at TT, 11.4 at SS -40 C and 22.4 at FF 85 C, and 5.76 in the worst of 40 mismatch samples at TT (``signoff run signoff/tfs_pixel.toml``). At SS -40 C GIDL carries 96 % of tfs_pixel's current in M1A, and 91 % of the reference's in M6 with 8.7 % in M21A (study "Standby contributors").

Second review
-------------

Each case was run as the shortest schematic simulation that could show it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - S1
     - A pixel that fires as ROWACK falls leaves its column low, and an unfired pixel of the next acknowledged row in that column powers off. Held: in the study "Two-row handshake" the unfired pixel powered off whenever the late pixel's X rose 2.4 ns to 4 ns before ROWACK fell (2 ns AER release), and 2.9 ns to 5 ns before (5 ns release).
     - high
     - The row AER rule of the tfs_pixel design note: the next ROWACK rises only after the last has fallen below 0.1 VDD and every COLREQB is above 0.9 VDD. With it the unfired pixel stayed on in every run of the same study. The late pixel may still send its event twice, which the periphery drops.
     - Project row ``unfired_pixel_kept`` in ``signoff/tfs_pixel.toml`` (two-row bench, tfs_pixel design note). It is met at TT, SS -40 C and FF 85 C in ``signoff run signoff/tfs_pixel.toml`` in the fresh-clone ``.ci/run`` of commit b9a2d30, over nine steps of the late pixel from -20 ns to +20 ns around the fall of ROWACK at a 2 ns release delay and six at 5 ns, with the unfired pixel's PC at most 36.6 mV. The late pixel's event arrived twice in two 5 ns steps at SS -40 C (duplicate_events). ``make test``: the two-row tests, with a step just past each limit of PC, VP and the aim, a failure in the first and in the last step, a duplicate in either, and missing or garbled readings and waveforms, which fail.
   * - S2
     - A short event PMOS in the reference leaks 0.3 nA at TT and flatters the standby ratio. Held: with M6 at 1/1 in both pixels and the plan's 0.84/0.5 power gate, the study "Standby prototype" gives a ratio of 1.75 at TT and 1.41 at SS -40 C.
     - high
     - M6 at 1/1 and M7 at 0.42/1 in both pixels, power gate at 0.6/3.5, M15 and M17 stacks at 0.42/3. The same study then gives 6.18, 12.3 and 15.9, and 5.54 to 6.75 over 40 mismatch samples at TT. tfs_pixel is laid out with these sizes.
     - Project row ``reference_standby`` in ``signoff/tfs_pixel.toml`` (the reference's standby current at most 100 pA) reads 0.452 pA at TT, 0.184 pA at SS -40 C and 64.2 pA at FF 85 C in ``signoff run signoff/tfs_pixel.toml``. tfs_pixel_gen1 keeps the sizes of tfs_pixel for every shared device (``make test``).

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - H1
     - The power-off edge stops a transient of the extracted pixel. Held: in the study "Power-off transient", trapezoidal integration with 10 ns steps and abstol 1e-18 stopped at TT 5 ns after ROWACK rose ("Timestep too small", node F), and every trapezoidal run left VP microvolts to millivolts off. The first R/C extraction had 5.3 and 7.7 milliohm resistors at the PC and X labels, which made its standby current 59 fA too high. The stops on the C-only netlist at TT and on the R/C netlist at FF 85 C with default options were not reproduced.
     - high
     - ``parasitics = "rc"``. Probe labels at the left end of their tracks. Every transient bench uses gear, gmin and abstol 1e-16, steps of at most 1 ns and 1 ns input edges through 200 ohm (tfs_pixel design note, Simulation set-up).
     - Project row ``power_off_state`` on the R/C extraction at every corner in ``signoff run signoff/tfs_pixel.toml``, where a stopped run fails the row. Project row ``wire_resistance`` (smallest wire resistor at least 0.25 ohm) in the same run, and the fault ``probe_labels_centred`` fails it. The study "Power-off transient" ran the same transient at abstol 1e-17 to the end at every corner.
   * - H2
     - A row request during global reset. Held: the power-off bench, started from standby with N at 0 V, pulls ROWREQB below VDD/2 82 ns to 102 ns after RST rises, for 13 ns to 17 ns, at all three corners.
     - medium
     - The row AER keeps every ROWACK low while RST is high and drops requests made before RST falls (tfs_pixel design note, Row AER rule). When RST falls the pixel is in its reset state at every corner.
     - Project row ``reset_state`` (PC low, VP and N above 0.9 VDD, both buses released as RST falls) in ``signoff run signoff/tfs_pixel.toml``. The spike bench checks the same state as RST falls and prints its window as the spike time when it fails (``make test``, the spike check tests).
   * - H3
     - Two standby samples a decade apart cannot agree at SS -40 C in a correct pixel.
     - medium
     - The standby figure is a DC operating point in the state that the handshake transient reached, with the state checked in both (tfs_pixel design note, Standby figure).
     - The standby bench takes its figures from an operating point in the state that its transient reached, checked in both, and prints the transient's late current beside them. At SS -40 C that late current is 3.5 times the operating point for tfs_pixel (``signoff run signoff/tfs_pixel.toml``). Project row ``standby_tolerance`` holds the shift at ten times lower gmin and abstol under 5 %, and it reads 1.4 % or less at every corner. In one of 40 mismatch samples that check run leaves the standby state (tfs_pixel design note, Standby results).
   * - H4
     - The tenfold weaker event PMOS stays inside the 10 % spike-time band. Held: the fault patch with M6 at 0.42/4.2 moves the spike time at 100 pA on the R/C extraction by +7.77 % at TT, +4.84 % at SS -40 C and +10.43 % at FF 85 C, and M6 at the kit's minimum of 0.42/0.15 by -9.39 %, -8.66 % and -12.07 % (study "Event PMOS sizes" on commit d5c0d7c, M3 at 0.42/1). With M3 at 0.42/0.15 the probe read +7.76 %, +4.83 % and +10.73 %. M7 sets most of the threshold, which falls by 57 mV only, and the longer gate adds 2.7 % to the capacitance at N.
     - high
     - The spike_time rows bound each corner's nominal within 5 %, about six times the per-pixel sigma of the spike time (0.80 % over the 300 samples of ``make mc``). The patch has fault entries at TT and at FF 85 C, and the minimum-size M6 is a third fault at TT (tfs_pixel design note, Undersized event PMOS).
     - Faults ``undersized_event_pmos_tt``, ``undersized_event_pmos_ff_hot`` and ``undersized_event_pmos_minimum`` in ``signoff run signoff/tfs_pixel.toml`` in the fresh-clone ``.ci/run`` of commit 50c0412, where each is caught. Rows spike_time_tt, _ss_cold and _ff_hot hold the nominals 1219.77, 1336.66 and 667.58 us to 5 % in the same run.
   * - H5
     - The spike spread at FF 85 C is four times the limit. Held: spike bench at 100 pA on the R/C extraction over 40 mismatch samples, sigma/mean 12.92 % at FF 85 C against 0.50 % at SS -40 C and 0.64 % at TT (``signoff run signoff/tfs_pixel.toml`` in the fresh-clone ``.ci/run`` of commit 79bf74e).
     - high
     - The specification's rows spike_spread_extremes and standby_ratio_mismatch_extremes judge 40 samples at SS -40 C and FF 85 C as well. The study "Dark current at N" traced the paths into N at FF 85 C and found M3, with a threshold sigma of 55 mV at 0.42/0.15, behind 6.07 % of a linear spread of 6.11 %. M3 is 0.42/1 in tfs_pixel and tfs_pixel_gen1, and M4 stays at 0.42/0.15 (tfs_pixel design note, Sizes). On this layout the sweep bench's rerun at abstol 1e-17 stopped at SS -40 C on the branch current of its VSS source, so VSS now ties to ground through 1 milliohm (tfs_pixel design note, Sweep bench).
     - Both rows in ``signoff run signoff/tfs_pixel.toml`` in the fresh-clone ``.ci/run`` of commit 5e1b959. spike_spread_extremes reads 0.654 % at SS -40 C and 1.125 % at FF 85 C, and standby_ratio_mismatch_extremes 10.71 in the worst of 80 samples. ``make dark-current``, which CI runs, holds the measured spread within a factor of 1.5 of the study's prediction at both corners (0.97 and 1.18). With M3 at 0.42/0.15 the study's prediction was 9.95 % against the measured 12.92 %.

Bench cases
-----------

Each case is a run of the study "Event PMOS sizes" on a copy of the project with M6 patched.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - B1
     - With M6 at 0.42/1 the sweep bench's 1 pA rerun at gmin and abstol 1e-17 stops at TT. Held: on the layout of commit def3825 with that commit's sweep bench the rerun stopped at 8.207 us with "Timestep too small", trouble at node vss#branch, and spike_monotonic, transfer_model and sweep_tolerance were not measured (``make before``).
     - medium
     - The cause is the one found under H5. The branch current of the ideal VSS source sums every return current of the R/C netlist and jitters by far more than its convergence test allows at abstol 1e-17. VSS ties to ground through 1 milliohm since commit 5e1b959.
     - The same copy with the present sweep bench meets all three rows. On commit d5c0d7c with M6 at 0.42/1 every row of the spike, sweep, standby, power-off and handshake benches other than the spike_time rows is met at the three corners, and all 40 standby samples at TT run (``make all mismatch``).
   * - B2
     - With M6 at 0.42/4.2 the standby bench stops at the power-off edge. Held: 6 of 40 mismatch samples at TT stop between 2.495 us and 2.700 us with "Timestep too small", and the nominal standby and power-off runs at SS -40 C stop at 2.621 us (``make all mismatch`` on commit d5c0d7c). The probe saw the samples stall for over 9 minutes on the layout with M3 at 0.42/0.15, which we did not rerun.
     - medium
     - Not mended. The larger gate of M6 drives N to -0.101 V at the edge, against -0.031 V with M6 at 1/1, and the sample runs with gmin or abstol at 1e-12 but not with both at 1e-16 or 1e-15. No solver option ran all six samples, and a transient stopped and resumed with other tolerances stopped as well (study "Event PMOS sizes", Undersized M6 at the power-off edge).
     - Open, with the six stopped samples as its figure. The spike bench, which the three M6 faults run, is not affected. M6 at 1/1, 0.42/1 and 0.42/0.15 runs every sample and corner.
   * - B3
     - ``make mc`` cannot read a draw of another seed. Held: ``signoff sim --seed 90417`` names the samples tt_sample_904170001 onwards, and the report stopped with "tt_sample_1 missing among 40 samples".
     - low
     - ``MC_SEED`` passes ``--seed`` to each draw of ``make mc`` and ``make sram-mc`` and to the report, which reads the samples from S x 10000 + 1. A report without the seed names where the samples it found start.
     - ``make test``: ``test_samples_of_another_seed_are_read_with_that_seed``, ``test_samples_of_another_seed_fail_without_it``, ``test_samples_of_the_default_or_another_seed_fail_under_a_seed`` and ``test_gap_in_a_seeded_draw_fails`` in the matching tests, and ``test_report_reads_a_draw_of_another_seed_with_that_seed``, ``test_report_of_a_draw_of_another_seed_fails_without_it`` ``test_make_mc_passes_its_seed_to_each_draw_and_to_the_report`` and ``test_make_sram_mc_passes_its_seed_to_each_draw_and_to_the_report`` in the Monte Carlo report tests.

Reader and check findings
-------------------------

Each case is a test that failed on the code before the fix, run against a copy of the old file.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - C1
     - The N-curve reader printed SVNM, SINM, WTV and WTI as 0 when it found fewer than three zero crossings, as with the current's sign flipped in the deck or a sweep short of the high stable point, and signoff passed. Four or five crossings gave wrong margins that were not zero.
     - high
     - The reader prints ``ncurve_crossings`` and fails the run unless the current crosses zero three times, rising, falling and rising. Five crossings, a read loop with a third stable state, fail with their own message. The bitcell's sign test builds its deck from the lines of the ncurve bench.
     - ``make test``: ``test_n_curve_without_rise_fall_rise_prints_its_crossings_and_no_margin`` (none, one, high state past VDD, sign flipped, four, five) in the margin tests, and ``test_bench_current_of_the_wrong_sign_fails_the_n_curve`` in the bitcell tests, which runs a copy of the bench with the sign flipped in ngspice.
   * - C2
     - The guard ring check measured only from each diode's hole to the tap polygon's outer hull. Two diodes in one tap polygon, with a 0.41 um frame and a 0.10 um bar between them, both passed at 0.410 um.
     - high
     - The check measures the narrowest width anywhere in the tap polygon around each diode, bars shared with a neighbour included.
     - ``make test``: ``test_a_thin_bar_between_two_diodes_fails_both``, ``test_a_shared_bar_fails_just_under_a_row_of_contacts`` (0.285 um fails, 0.29 um passes), and the narrow frame on either side in either order. ``make check-guard`` on both pixels in ``.ci/run``.
   * - C3
     - The pattern decoder checked the word selects and the sense enable in every cycle, but not the write enable and the data. A stale include with write enable high in a read cycle rewrites the expected data and hides a read fault.
     - medium
     - The deck writes out the write enable and each column's data. The decoder fails unless write enable is high through a write's word-line pulse and low in a read, and the data is the scheduled word while a write's word line is open.
     - ``make test``: ``test_write_enable_high_in_a_read_cycle_fails`` and ``test_write_data_off_the_schedule_fails`` in the pattern tests. The three pattern runs in ``signoff run signoff/ts_sram.toml`` pass these checks.
   * - C4
     - The ncurve bench's may_fail listed q_below_v and q_above_v, fixed-time measures of a sound run. A failed one left write_check to an unset variable instead of voiding the run.
     - low
     - may_fail of the ncurve bench holds only bl_trip, the search for the trip.
     - ``make test``: ``test_sram_benches_may_fail_only_their_crossing_searches`` in the bitcell tests.
   * - C5
     - The report of ``make sram-mc`` refused a figure whose mean is 0 or below, so a figure correctly 0 in every sample failed the report.
     - low
     - The report prints that figure's sigma/mean and interval as not defined. The Pelgrom cross-check of the spike spread still fails on a mean of 0 or below.
     - ``make test``: ``test_bitcell_figure_of_no_positive_mean_has_its_spread_not_defined`` in the Monte Carlo report tests.
   * - C6
     - The pattern timing accepted a sense enable whose falling edge ran past the end of its cycle.
     - medium
     - The check adds the edge time, as the write enable's check does.
     - ``make test``: ``test_overlapping_phases_fail`` (0.01 ns past) and ``test_sense_enable_falling_at_the_cycle_end_passes`` in the pattern tests.
   * - C7
     - The sense latch test checked only the sizes of its halves.
     - low
     - The test also checks that each half's gates tie to the other half's drains, for the pull-downs and the pull-ups.
     - ``make test``: ``test_sense_latch_halves_match`` and ``test_sense_latch_check_fails_on_halves_not_cross_coupled`` (three patched copies of the netlist) in the array tests.
   * - C8
     - read_margin_mv was the bit-line split at a sense enable so late that the low bit line had fully discharged, 1740 mV to 1800 mV on a 1.8 V supply, and could not show how near a read comes to failing.
     - low
     - The figure is named bitline_split_mv in the decoder, the ts_sram design note and the tests. Read timing is left to a later SRAM bench.
     - ``make test``, the pattern tests.

Second reading of the readers
-----------------------------

A reading of the code that came with the mismatch rows at the extremes, the longer M3 and the 5 % spike-time bands found these. Each case is a test. The Monte Carlo report tests of D1 and the pattern tests of D3 were run against a copy of the code of commit 2fdba8d, and each fails there. The tests of D2, D4 and D5 call functions that the fix adds, so they cannot run on that code. On it, ``python -m aralia.matching`` exited 0 on a folder of two spike samples, where it now exits 2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - D1
     - The Monte Carlo report of ``make mc`` and ``make sram-mc`` printed "not defined" and exited 0 for any figure whose mean is 0 or below, and it read samples whose own check had failed. Three ncurve samples with write_check 0 and write_trip_mv 0 passed ``--figures sram``, and so did five standby samples that each failed their state check. Both targets ignore the status of ``signoff sim``, so the report is their only verdict.
     - high
     - Only the figures that are differences by nature (snm_method_difference_mv) may have a mean of 0 or below, and they are named in one list. Every reader of mismatch samples fails on a sample whose own check failed and names it: standby state_ok not 1, ncurve write_check not 1, a spike or sweep point printed as its window. The same holds for the sweep run of the Pelgrom estimate and for ``make matching`` and ``make dark-current``. This narrows the fix of C5.
     - ``make test``: ``test_bitcell_samples_that_failed_their_write_check_fail``, ``test_standby_samples_that_failed_their_state_check_fail``, ``test_one_failed_sample_among_good_ones_fails_and_is_named`` (sample 1, 17 or 40 of 40), ``test_unfired_spike_sample_fails_and_is_named``, ``test_sweep_point_printed_as_its_window_fails_the_estimate`` and ``test_figure_that_is_no_difference_must_have_a_positive_mean`` in the Monte Carlo report tests, with ``test_bitcell_figure_of_no_positive_mean_has_its_spread_not_defined`` for the difference at a mean of exactly 0, which passes. In the matching tests ``test_unfired_sample_fails_and_is_named``, ``test_sample_whose_flag_failed_is_not_read``, ``test_sweep_point_printed_as_its_window_fails`` and their neighbours.
   * - D2
     - ``python -m aralia.matching`` and ``make dark-current`` accepted any count of samples from two upward. In the reading's case, a spike folder with only tt_sample_1 and tt_sample_2 gave a ratio of 0.996 and exited 0, while its own 95 % interval ran from 0.18 % to 13 %.
     - medium
     - Both read the count from the configuration's sigma/mean row of spike.t_spike_us at the corner they judge (spike_spread at TT, spike_spread_extremes at SS -40 C and FF 85 C, 40 each) and fail on any other count, as ``aralia.mc --samples`` does.
     - ``make test``: ``test_command_takes_the_count_of_the_project_configuration`` (39, 40 and 41 samples), ``test_two_samples_of_a_wide_interval_fail_the_command``, ``test_project_configuration_asks_forty_samples_at_each_corner`` and the configuration cases (two counts in either order, no row, a missing or garbled file, a missing include) in the matching tests, and ``test_measured_spread_takes_the_count_of_the_configuration`` (39, 40 and 41) in the dark-current tests.
   * - D3
     - The pattern decoder checked write enable, the write data and the sense enable at two or three instants of each cycle. Write enable high from 1.35 ns to 2.75 ns inside the word-line pulse of the first checkerboard read decoded with errors 0, and so did bit 1 of a write flipped over the same stretch.
     - medium
     - The decoder checks every point of the 0.05 ns grid. The word selects hold the scheduled word alone through the word-line window and no word outside it, in every cycle. Write enable is low through the whole of a read cycle, and low up to its rise and high through the word-line pulse of a write. The write data is the scheduled word at every point of a write's word-line pulse. The sense enable is low up to the split sample and high from then to the latch sample in a read, and low up to the latch sample in a write. Points on the word line's edges are left out.
     - ``make test``: ``test_write_enable_pulse_inside_a_read_fails``, ``test_write_data_flipped_inside_the_word_line_fails``, ``test_write_enable_low_inside_a_write_fails``, ``test_sense_enable_pulse_before_the_split_sample_fails``, ``test_sense_enable_pulse_in_a_write_fails``, ``test_second_word_selected_inside_the_window_fails``, ``test_word_line_low_inside_its_window_fails`` and ``test_word_selected_in_the_precharge_fails`` in the pattern tests. The read-back of the schematic pattern run at TT (``signoff sim signoff/ts_sram.toml pattern --corner tt --schematic``) passes every point, and so do the three pattern runs of ``signoff run signoff/ts_sram.toml`` in the fresh-clone ``.ci/run`` of commit 2d16ee1.
   * - D4
     - The spike bench's event delay was the difference of two times near 1.2 ms, each printed to seven digits, so it came in steps of 1 ns, and the spike run's steps across the event left it wrong by tens of nanoseconds. The pixel note gave 12, 32 and 15.8 ns, and its own rerun at SS -40 C with steps of at most 20 ns read 63 ns.
     - high
     - The deck takes the delay with one ``meas ... trig ... targ`` and prints the widest step across it. The spike run's truncation error factor is 1 instead of 7, which keeps the steps short while N snaps through the threshold. When the delay still spans fewer than four steps, the run is repeated with a corner every 0.5 ns across the event (tfs_pixel design note, Event delay). The reader fails the delay unless it is positive, equals ROWREQB falling less the threshold crossing to the digits of the measures, and spans at least four steps. Project row event_delay_resolved holds that at each corner.
     - ``make test``: ``test_event_delay_must_equal_the_difference_of_its_crossings`` (0.99 ns and 1.01 ns off either way), ``test_event_delay_that_is_not_positive_fails``, ``test_event_delay_must_span_four_steps`` and ``test_spike_time_runs_from_rst_falling_to_rowreqb_falling`` in the spike tests. Row event_delay_resolved, met at each corner in ``signoff run signoff/tfs_pixel.toml`` in the fresh-clone ``.ci/run`` of commit 2d16ee1, where every one of the 123 spike runs counted its delay. The study "Event delay" reruns the spike run at each corner with its steps held to a tenth of the bench's widest step and holds the two delays within 10 %. This row's figures are in the tfs_pixel design note, Event delay.
   * - D5
     - A capacitance level printed twice in the log of the study "Dark current at N", in place of another level, passed the reader's count of 23 points and left a hole in the capacitance curve. The reading reported that this ended the report in a ZeroDivisionError. We did not reproduce that error: with every replacement of one level by another, the old reader returned 23 points and its interpolation ran without one from 0.7 V to 1.8 V in 1 mV steps.
     - low
     - The reader fails with a study error that names the level.
     - ``make test``: ``test_repeated_capacitance_level_fails`` (the first and the last level) in the dark-current tests.

Corner crossings and the two-row bench
--------------------------------------

A run of the pixel's benches outside the project found the pixel working at every corner crossing, but the sweep bench lost a point at two crossings and the standby bench missed standby_tolerance at one. We ran the same benches at the same crossings (study "Corner crossings") and found E1 and E2. E3 and E4 came with the two-row bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - E1
     - The sweep bench opened the AER 3 % of the crossing time after N crossed the threshold. At SS 1.62 V -40 C and 10 nA that is 402 ns, and ROWREQB fell 432 ns after the crossing, so the point printed its window and monotonic read 0 (``signoff sim`` of the sweep at the crossings on commit 69796ba with the ``crossings.toml`` of the study "Corner crossings"). We found it at this one crossing. The outside run lost a point at two.
     - medium
     - The AER opens 3 % after the crossing and no sooner than 2 us after it, more than twice the longest delay of any crossing. The bench is at fault, not the pixel.
     - Row spike_monotonic reads 1 at every crossing in ``make -C studies/crossings REVISION=b9a2d30``, where ROWREQB at 10 nA and SS 1.62 V -40 C falls 432 ns after the crossing, and at the three corners in ``signoff run signoff/tfs_pixel.toml`` in the fresh-clone ``.ci/run`` of commit b9a2d30.
   * - E2
     - The standby bench's tolerance_shift read 0.114 at SS 1.62 V -40 C, where tfs_pixel draws about 4 fA and the operating point's gmin and abstol of 1e-16 are only about 40 times below it. Its 0.32 ohm VDD wire also passes current in steps of 0.6 fA, a sixth of it.
     - low
     - Not fixed. An operating point at 1e-17 converges at this crossing, but in the project's run of commit 5e1b959 the rerun at 1e-17 did not converge in samples 28 and 32 at SS -40 C, so the bench keeps 1e-16. The attempts are in the study "Corner crossings" (Standby tolerance). standby_tolerance is judged at the three corners of the specification, where it holds.
     - Open at this crossing. ``make -C studies/crossings REVISION=b9a2d30`` (Standby tolerance) records the bench's 0.114 and four reruns with other tolerances, the best 0.0038 with abstol alone ten times lower. Row standby_tolerance holds at the three corners in the fresh-clone ``.ci/run`` of commit b9a2d30, with 0.0078, 0.020 and 0.00002.
   * - E3
     - The sweep bench printed no event delay, and its second run crossed the event in steps of 1/3000 of the crossing time, 31 us at 1 pA at TT, against a delay of about 33 ns.
     - medium
     - Each current prints event_delay_<current>_ns. A delay counts on the spike bench's terms, and when it spans fewer than four steps the run is repeated with pacing corners across the event (tfs_pixel design note, Opening and event delay). In a trial of the sweep, the spike bench's truncation error factor of 1 stopped its handshakes from 1 pA to 20 pA, so the sweep keeps 7.
     - ``make test``: ``test_sweep_prints_the_event_delay_of_each_point``, ``test_sweep_event_delay_must_span_four_steps_and_leaves_the_time_standing`` (1 pA and 10 nA, just either side of four steps), ``test_sweep_point_that_never_fired_prints_the_window_as_its_delay``, ``test_sweep_event_whose_crossings_print_as_one_time_counts`` and ``test_sweep_log_of_the_tt_run`` in the spike tests. Every delay counts at the three corners in the fresh-clone ``.ci/run`` of commit b9a2d30 (tfs_pixel design note, Opening and event delay) and at every crossing in ``make -C studies/crossings REVISION=b9a2d30``.
   * - E4
     - With the AER release delay of 2 ns, the second review's first case, a bench cannot tell the rule from a naive AER. On the R/C extraction a late pixel that fired before the AER decided was served with its row, and one that fired after sagged its column only to 1.26 V or more before the next ROWACK rose, so the unfired pixel stayed on with either AER at every step.
     - medium
     - The two-row bench runs both release delays of the second review, 2 ns and 5 ns. At 5 ns the naive AER powers the unfired pixel off.
     - Project row ``unfired_pixel_kept`` over both release delays in the fresh-clone ``.ci/run`` of commit b9a2d30. The study "Two-row rule" (``make -C studies/two_row_rule REVISION=6cb897a``) reads unfired_on 0 at each corner with the naive AER, from the 5 ns steps alone, and the lowest COLREQB_B as ROWACK2 rose in its 2 ns steps is 1.26 V, 1.42 V and 1.46 V at TT, SS -40 C and FF 85 C.
   * - E5
     - A fired pixel kept its fired state through RST in mismatch samples at 85 C above 1.8 V.
     - high
     - Keeper switch M20, gate RST, opens M16 during RST.
     - Row ``crossing_reset_state``, fault ``keeper_switch_missing``.
