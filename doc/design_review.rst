======================
Design review findings
======================

The findings below are those of "Design review of the plan, round 1", of "Review of the plan
changes, turn 2", "turn 3", "turn 4" and "turn 5", and of the second review of the plan, an
issue of this project, all on "ingressdrive: architecture", and those filed as issues. The tables give each finding with its
failing case, its fix and the test or run that shows the fix holds. Where the part that
mends a finding is not built yet, the row names that part and its row on signoff/pending.

CI's sign-off runs are ``signoff run signoff/ls18to33.toml`` and ``signoff run
signoff/edrive4.toml``, each run whole by ``make test``. The first judges the extracted
central cell (Magic R and C) at the 135 points of the specification and ends in SIGNOFF OPEN,
with the planted fault ``halve_latch_pulldown`` as its only open item. The second judges the
electrode drive on its schematic, since its layout is not drawn yet, and ends in SIGNOFF OPEN
with the layout and the detector's rows open.

A finding is of high severity when, unmended, a signed-off figure, verdict or stated
behaviour could be wrong or a fault could pass unseen. It is of medium severity when a run,
the sizing or the CI budget would fail or be wasted, but no wrong figure would be signed off.

Round 1
=======

.. list-table:: Design review of the plan, round 1
   :header-rows: 1
   :widths: 14 22 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - **1** Contention corner named by label, not by behaviour
     - In the kit's combined library the slow-N/fast-P section is ``fs``, not ``sf``. At a
       1.4 um pull-down the latch does not flip at ``fs``, and an optimiser tuned on ``sf``
       shrinks it against the easy case.
     - high
     - The contention point (``fs``, -40 C, 1.62 V / 3.6 V) is found by measured current and
       the sizing's flip check runs there. The estimate rejects a latch below twice its flip
       bound, and the inner points are each row's worst point in a sweep.
     - ``tests/test_kit.py::test_slow_n_fast_p_is_fs`` finds ``fs`` by current (NMOS 642.6
       against 684.9 uA at tt, PMOS 337.8 against 313.2 uA).
       ``tests/test_optimise.py::test_the_estimate_rejects_a_latch_just_past_its_flip_margin``
       and ``tests/test_optimise.py::test_the_inner_set_takes_each_rows_worst_point_in_either_order``
       hold the other two rules. The sized latch (4.0 um against a 0.84 um PMOS) keeps a flip
       margin of 2.51 by the estimate (note "Sizing of ls18to33_c1p2", section 8, run S10).
   * - **2** Halved pull-down fault not caught, or voided
     - Halved from 4 to 2 um, the pull-down still meets the 5 ns delay rows, so the fault
       passes. At 1.7 um halved one edge does not complete, and a parser that stops there
       voids the run.
     - high
     - A missed crossing reads as the half period (10 ns) with ``functional`` = 0, and the
       configuration lists the failed measures under ``may_fail``, so the row fails as a miss.
       The fault is entered as ``halve_latch_pulldown`` and the design is not weakened to
       catch it (T3-3, T4-5).
     - ``tests/test_benches.py::test_missed_edge_is_a_figure_not_an_error`` (a latch that
       cannot flip reads 10 ns and 0, and the run fails without ``may_fail``) and
       ``tests/test_bench_measures.py::test_delay_bench_stuck_output_is_a_miss``. In CI's
       sign-off run the halved cell meets tplh (2.221 ns at worst, note "Sizing of
       ls18to33_c1p2", section 8, run S9), and the fault stands uncaught on signoff/pending
       as ``ls18to33:faults:halve_latch_pulldown``.
   * - **3** Electrode-drive Monte Carlo row on counts alone
     - Every sample prints 0 overlaps, and signoff refuses a mismatch row in which nothing
       varies.
     - medium
     - The locked row ``dead_time_mismatch`` is on ``seq.dead_ns``, the least
       break-before-make time (at least 0 ns). The bench also prints ``seq.arrive_ns``.
     - ``tests/test_spec.py::test_edrive4_gives_40_points`` reads the locked rows (20
       samples at 4 points, ``seq.dead_ns`` bound by ``dead_time`` and
       ``dead_time_mismatch``). CI's sign-off run of signoff/edrive4.toml measures
       ``dead_ns`` in all 80 samples on the schematic, from 15.16 to 16.64 ns (note
       "Electrode drive edrive4", section 5, run E1).
   * - **4** Interlock releases while the old channel is above 10 %
     - A VDDL sense inverter switches at 0.46 to 1.03 V, while an overlap counts from 0.30
       to 0.36 V. At ``fs``, 85 C, 1.98 / 3.0 V the margin is 0.05 ns before mismatch.
     - high
     - A dead time after the sense, budgeted over corners and mismatch ("ingressdrive:
       architecture", section 3.2), with the locked rows ``dead_time`` and
       ``dead_time_mismatch`` and a fixed priority for requests that arrive together.
     - The grant bench finds the sense inverter flipping while the old electrode is still
       above 10 % at 6 of 40 points (E at up to 0.455 V at ``fs``, 85 C, 1.98 / 3.0 V). The
       release therefore also waits for a hold of at least 7.19 ns after the grant falls,
       which outlasts the old channel's fall by at least 5.93 ns (note "Electrode drive
       edrive4", sections 2 and 3, run G1). The least ``dead_ns`` is 6.616 ns over 40 points
       and 15.16 ns over 80 samples (run E1), and a hand budget gives 6.580 ns at the worst
       point. ``tests/test_circuit.py`` checks the grant's priority terms.
   * - **5** VDDH before VDDL raises all electrodes
     - With VDDL at 0 V while VDDH ramps, OUT ended at VDDH at five corners. All four
       channels would be high together, and the VDDL interlock cannot act.
     - high
     - The central cell has a VDDL-absent detector that holds Y low, and a power-up bench runs
       both supply orders. The electrode drive must hold every channel low from the VDDH side
       (locked row ``powerup_overlap``), and the datasheet states the measured power-up
       state.
     - CI's sign-off run holds OUT at most 0.98 % of VDDH at 60 points and 1.01 % over 240
       mismatch samples, with 3.85 nA drawn after the hold (note "Sizing of ls18to33_c1p2",
       section 9). Without the detector OUT reached 100.6 % (note "Power-up of ls18to33",
       run P1). ``tests/test_powerup.py::test_the_cell_holds_out_low_in_either_order_and_wakes``
       checks one point. The datasheet ``views/ls18to33_c1p2/datasheet.md`` states both orders
       in its section "Power-up" (``make datasheet``). The stage ``datasheet`` of ``make test``
       regenerates it from CI's own sign-off run and fails when a figure moves by more than
       1 %, and ``tests/test_datasheet.py`` holds the generator. The electrode drive's
       powerup bench holds every electrode at 0.67 % of VDDH or less, in both orders, at its
       40 points on the schematic (note "Electrode drive edrive4", section 9, run E3).
   * - **6** Optimiser's supply settings overridden by the bench
     - An ngspice deck keeps the last ``.param``, so settings placed before a bench that holds
       defaults are replaced, and the re-check runs at one supply.
     - medium
     - The optimiser writes the point's ``.param`` lines after the bench, as signoff does.
     - ``tests/test_optimise.py::test_the_optimisers_deck_puts_the_points_params_after_the_bench``.
       ``tests/test_benches.py::test_power_average_follows_vddh`` requires
       ``power.iavg_ua`` to grow more than 1.1 times from VDDH 3.0 to 3.6 V.
   * - **7** Determinism never checked, and the sizing budget too small
     - CI built the views from the committed sizes.json alone, so a changed bench or Optuna
       could change the optimiser's result while CI stayed green. A 135-point sweep in the
       loop already passed 5 min on 2 cores.
     - medium
     - Figures are rounded and sizes kept on a grid before ranking, and the inner loop runs
       at a few points chosen by behaviour. ``make`` replays the committed search, and the
       sign-off run requires the replayed sizes.json byte for byte.
     - CI's sign-off run compares build/sizes/ls18to33.json with
       designs/ls18to33_c1p2/sizes.json (``[[rebuilt]]``), and
       ``tests/test_optimise.py::test_same_bytes_with_one_worker_and_two`` runs at 1.2 and
       5 pF. Runs S8 and S10 wrote the same sizes.json, as did the two 5 pF sizings L5a and
       L5b (note "Sizing of ls18to33_c1p2", sections 8 and 9). The replay's trial loop took 84 s
       in run C3 (note "Cost of sign-off", section 6).
   * - **8** Electrode drive missing from the CI budget
     - 215 replays at 10 to 36 s each come to 31 to 64 min on 2 cores for the block alone.
     - medium
     - The locked rows run at the 40 extreme points, and the replay is the shortest covering
       sequence, saving only SEL and E with an explicit maximum step. The block is budgeted
       at 1,800 core-s, and a stand-in is timed before it is built.
     - The replay visits each hand-over once (16 slots, 14 SEL changes) and saves E alone. On
       the schematic the replay and the sweep take 9.2 s and 7.5 s a run, and on a stand-in of
       four extracted channels 51.2 s and 32.4 s (note "Electrode drive edrive4", section 8,
       runs T1 and Y1). ``.ci/run`` prints each stage's wall time and core-seconds, and its
       sign-off stage now runs the electrode drive on its schematic.
   * - **9** Next release does not fit in CI
     - Central cell, electrode drive and fault come to 35 min on 2 cores, and two variants
       bring CI to about 75 min.
     - medium
     - Every short bench takes at most 1 s a run, and each configuration has a budget in
       core-seconds ("ingressdrive: architecture", section 8).
     - Run on one core, the delay, power and fast benches take 0.55, 0.43 and 0.86 s of CPU
       a run on the extracted cell (note "Cost of sign-off", section 2, run P1, before
       margin-first sizing). The power-up bench, not one of the short benches, takes 1.24 s.
       The margin-first cell was not timed bench by bench. Not built yet: the variants
       (signoff/pending rows ``unbuilt:ls18to50`` and ``unbuilt:ls12to18``).
   * - **10** Raw files fill the disk
     - Saving all its vectors, the delay bench wrote 15.6 MB a run, about 10 GB for 630 runs,
       where machines with 287 MB free have been seen.
     - medium
     - Each bench saves only the nodes it measures. The delay bench writes v(in) and v(out)
       to delay.raw, which the project's parser reads again for the row ``parser_agree``.
     - In the sign-off run that the datasheet of ls18to33_c1p2 names (commit 415aef0), the
       files a run writes came to at most 29 kB for the delay bench (delay.raw at most
       10.4 kB), 17 kB for the power and fast benches and 95 kB for the power-up bench, whose
       two raw files for the datasheet take up to 61 kB. Each run folder also holds
       signoff's 69 kB copy of the extracted netlist, which is not counted. The sizes were
       read from the run's folders.
   * - **11** Split-gate option read literally is a crowbar
     - Driving the last stage's PMOS and NMOS straight from the two latch nodes turns both
       on in one state (mA of crowbar) and leaves OUT floating in the other.
     - medium
     - No split gate. The output stage is a tapered chain of inverters (four, hung on Y), so
       no latch node drives the last stage's gates.
     - ``tests/test_optimise.py::test_the_chain_hangs_on_the_node_that_keeps_out_in_phase``
       and ``tests/test_circuit.py::test_a_chain_out_of_phase_is_refused`` hold the chain's
       wiring. CI's sign-off run reads at most 8.31 nA of idle VDDH current with OUT high and
       4.40 nA with OUT low (note "Sizing of ls18to33_c1p2", section 9).

Turn 2
======

.. list-table:: Review of the plan changes, turn 2 (power-up rows, load cells, sizing loop, budgets)
   :header-rows: 1
   :widths: 14 22 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - **T2-1** The power-up bench judged the solver, not the cell
     - With a 1 us maximum step a variant's OUT reached 3.60 V, where trtol=1 or a 200 ns
       step gave 0.5 %. A single current sample read -0.03 nA on a settled latch, and a
       negative figure fails a lone maximum.
     - high
     - trtol=1, each ramp written as 50 steps whose corners are breakpoints (at most
       tramp/50), and a hold step of at most 5 us. The hold current is the charge over the
       last 100 us of the hold.
     - ``tests/test_powerup.py::test_a_quarter_of_the_step_agrees_within_1_percent``,
       ``tests/test_powerup.py::test_figures_agree_with_a_reading_of_the_waveform``,
       ``tests/test_powerup.py::test_ivddh_off_is_an_average_over_the_last_100_us_of_the_hold``
       and ``tests/test_powerup.py::test_the_hold_window_follows_the_ramp_and_the_hold``.
       The 5 us hold step keeps ``ivddh_off_na`` within 0.6 % of a 50 ns step on the
       margin-first cell (note "Cost of sign-off", section 4, run N4).
   * - **T2-2** VDDL dropout with IN high keeps OUT at VDDH
     - OUT stays at VDDH for the whole 1 ms dropout, where the plan promised OUT low while
       VDDL is absent, and the rows test power-up with IN low only.
     - high
     - The promise is narrowed to power-up with OUT low. The central cell's dropout is
       measured and stated, not a row, and the electrode drive must release all channels
       after a dropout (its locked rows ``dropout_release``, ``dropout_overlap`` and
       ``dropout_ivddh``).
     - Run P8 (``signoff sim signoff/ls18to33.toml dropout``) kept OUT at VDDH at all 30
       points on the hand-sized cell (note "Power-up of ls18to33", section 5), and
       ``tests/test_powerup.py::test_dropout_bench_reads_the_lowest_out_the_end_and_the_return``
       holds the bench's figures. The datasheet ``views/ls18to33_c1p2/datasheet.md`` states
       the dropout in its section "Power-up" (``make datasheet``), regenerated from CI's own
       runs by the stage ``datasheet`` of ``make test``. The electrode drive's dropout bench
       releases channel 0 within 7.64 us of the start of VDDL's fall at all 40 points and
       holds every electrode at 9.1e-7 % of VDDH or less through the absence, on the
       schematic (note "Electrode drive edrive4", section 9, run E3); its rows stand on
       signoff/pending only until the layout is judged after extraction.
   * - **T2-3** The optimiser erodes the power-up margin
     - The search shrinks the latch imbalance to the least that passes without mismatch. A
       failing sample's point passes nominally, and the next round returns the same sizes,
       without end.
     - medium
     - Power-up points enter the inner loop with fixed mismatch seeds, a failing sample joins
       the inner set with its seed, and the rounds are capped and end in a clear error. The
       estimate rejects a reset MDR below 1.5 times the latch PMOS's pull, and the mismatch
       row samples tt, sf and fs.
     - Run S0 met the case (MDR 0.46 um against MP2 0.86 um failed
       ``powerup_out_mismatch`` at 30.8 %, sample 29), and the sized cell met all 240
       samples at 1.01 % at most (note "Sizing of ls18to33_c1p2", section 8, runs S0 and
       S10). ``tests/test_optimise.py::test_a_failing_point_joins_the_inner_set_with_its_seed``,
       ``tests/test_optimise.py::test_rounds_add_failing_points_and_end_in_an_error_naming_the_rows``
       and ``tests/test_optimise.py::test_the_estimate_rejects_a_reset_just_past_its_margin``
       hold the rules.
   * - **T2-4** Budgets
     - The spec check took about 1,250 core-s for 765 runs against 800 budgeted, power-up
       added about 720 core-s, and a full sweep inside CI's sizing would repeat the sign-off run.
     - medium
     - CI replays the trial loop from the committed inner set, seed and trial count and runs
       no sweep. The full sweep runs only in ``make size``, and ``.ci/run`` prints each
       stage's wall time and core-seconds.
     - On two cores ``.ci/run`` took 15.2 min and 1,574 core-s for the margin-first cell,
       with 84 s of trial loop and 645 s of spec check for its 1,065 runs (note "Cost of
       sign-off", section 6, run C3). The core-seconds count all processes of a stage, and
       the share of ngspice is not separated.

Turn 3
======

.. list-table:: Review of the plan changes, turn 3 (floorplan, margin-first sizing, loads, budgets, views)
   :header-rows: 1
   :widths: 14 22 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - **T3-1** The CI budget allowed twice the specification's 60 min
     - 14,000 core-s is 117 min on a 2-core machine, and the plan's per-cell targets added up
       to 9,800 core-s.
     - medium
     - No block lands while ``.ci/run`` under ``taskset -c 0,1`` takes more than 50 min
       (about 5,400 core-s), and a cell's sign-off gets at most 1,300 core-s.
     - On two cores ``.ci/run`` took 47 min 5 s on the compact floorplan (note "Floorplan of
       ls18to33_c1p2", section 8, run C2) and 15.2 min, 1,574 core-s, for the margin-first
       cell (note "Cost of sign-off", section 6, run C3). With the datasheet stage it took
       24.4 min and 2,479 core-s (same note and section, run C4). That note scales the spec check after
       the cut (run K1) to about 2,300 core-s on the CI machine, about 2.4 times slower, over
       the 1,300 budgeted. The budget is therefore shown only on the machine of those runs.
       The 0.5 and 5 pF cells stay out of CI (6,383 core-s together, note "Sizing of
       ls18to33_c1p2", section 9).
   * - **T3-2** A load from the command line had no specification
     - ``size ls18to33 --cload 2.2`` read the 1.2 pF limits, whose corner lines set cload
       after the bench, so the sweep ran at 1.2 pF and judged iavg against 20 uA.
     - high
     - A locked load (0.5, 1.2 or 5 pF) is sized and swept against its locked limits file, and
       sizes whose load disagrees with their limits are refused. Any other load from 0.1 to
       10 pF gets limits derived by the locked files' rule under build/limits/, marked not
       signed off.
     - ``tests/test_loads.py::test_the_rule_gives_the_locked_files_binding_rows_and_corners``,
       ``tests/test_loads.py::test_a_load_without_a_locked_file_gets_derived_limits_marked_not_signed_off``,
       ``tests/test_loads.py::test_sizes_whose_load_disagrees_with_their_limits_are_refused``
       and ``tests/test_loads.py::test_the_command_refuses_a_bad_load_and_writes_nothing``.
       The 0.5 and 5 pF cells end in SIGNOFF PASS against their locked files, outside CI
       (note "Sizing of ls18to33_c1p2", section 9, runs L0s and L5s).
   * - **T3-3** The halved-pull-down fault sits on an edge
     - Halved at the contention point, a 4.0 um pull-down gives tplh 6.27 ns (caught) and a
       4.4 um one 2.69 ns (not caught). Margin-first sizing favours a stronger latch, so the
       faults check would fail the landing.
     - medium
     - The sizing records the halved cell's tplh from its flip check. Under 5 ns the fault
       goes back on signoff/pending with its figure in the same landing, and the design is
       not weakened to catch it.
     - designs/ls18to33_c1p2/sizes.json records ``halved_tplh_ns`` = 1.517 ns on the
       schematic, taken from the flip run as
       ``tests/test_optimise.py::test_a_pass_or_fail_row_and_the_flip_check_must_hold``
       shows. CI's sign-off run finds 2.221 ns after extraction (note "Sizing of
       ls18to33_c1p2", section 8, run S9), and ``ls18to33:faults:halve_latch_pulldown``
       stands on signoff/pending with that figure.
   * - **T3-4** The Verilog model promised a level the cell does not keep
     - With a 10 ms VDDH ramp at 85 C the detector does not arm (a listed miss), yet the
       model drove 0. A dropout was modelled as held forever, though measured for 1 ms.
     - high
     - The model drives OUT only where the cell was shown to hold it, low after a VDDH ramp
       of up to 1 ms with VDDL absent (parameter ``VDDH_RAMP_US``) and high through a dropout
       of up to 1 ms. Elsewhere it gives x.
     - ``tests/test_verilog.py::test_the_model_follows_the_cell`` runs
       views/ls18to33_c1p2/ls18to33_c1p2.v in Icarus against ngspice runs of the extracted cell at tt (IN edges, power-up in
       each order, a dropout and a 10 ms ramp at 85 C), each edge within 5 % + 10 ps.
       ``tests/test_verilog.py::test_the_detector_stays_unarmed_on_a_10_ms_vddh_ramp_at_85_c``,
       ``tests/test_verilog.py::test_the_model_just_inside_and_past_what_was_shown`` (ramps
       of 1,000 and 1,001 us, dropouts of 999 and 1,001 us) and
       ``tests/test_verilog.py::test_a_planted_fault_fails_the_comparison`` hold the limits
       and the two planted model faults. The datasheet ``views/ls18to33_c1p2/datasheet.md``
       states the ramp limit shown by its own runs of the detector bench in its section
       "Power-up", regenerated in CI by the stage ``datasheet`` of ``make test``.
   * - **T3-5** Rings that change were first checked long after
     - The rings change at step 5 of the order of work but were first checked at step 9. An
       open ring is invisible to DRC, LVS and extraction and would pass through three cells.
     - high
     - The guard-ring check and the three layout faults land with the floorplan that changes
       the rings.
     - ``make rings`` (``ingressdrive.checks.guard_ring``) passes on the cell in
       ``make test`` (``tests/test_guard_ring.py::test_the_central_cell_passes``).
       ``tests/test_guard_ring.py`` fails a ring cut by a 5 nm gap, a side removed, the wrong
       tap type, a device outside all rings, a ring on another net, a side without contacts
       and a missing or garbled GDS. CI's sign-off run catches ``open_buffer_output`` by LVS, ``cut_hv_well_spacing``
       by DRC and ``delete_guard_ring`` by the ring check (note "Floorplan of
       ls18to33_c1p2", section 6, run F1).

Turn 4
======

.. list-table:: Review of the plan changes, turn 4 (electrode drive, budgets, order of work)
   :header-rows: 1
   :widths: 14 22 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - **T4-1** The electrode drive cannot fit its budget
     - A sequence stand-in of four extracted central cells took 115 s a run (13.5 s on the
       schematic), so the 120 sequence runs of the locked rows need 13,800 core-s.
     - medium
     - The sequence bench must come to about 11 s a run through a supply network that
       extracts sparse, and the block's first issue times a stand-in with its own drawn
       supply network. The electrode drive is budgeted at 1,800 core-s.
     - The replay and the sweep on a stand-in of four channels on shared rails, extracted by
       signoff, take 51.2 s and 32.4 s a run on one core at tt, 85 C, on a day when the
       central cell's spec check took 852 s on two cores (note "Electrode drive edrive4",
       section 8, runs T1 and Y1). With each supply net one node they take 17.5 s and 11.4 s.
       The 10 s target is missed, and the share is to be set from these figures before the
       layout. VSS extracts as 1,442 resistors against 4 x 156 for four channels apart.
   * - **T4-2** The budget's "fewer runs" lever removes no run
     - The budget table added up to 5,900 core-s. The sign-off run runs each locked figure's
       bench at its rows' points (1,065 runs for the central cell), so no run can be saved by
       measuring in another deck.
     - medium
     - The table adds up to 5,400 core-s with a line for setup. The cuts come from the cost
       of each run (the supply network, shorter runs within a bench, numerics).
     - Note "Cost of sign-off" keeps all points and samples (section 1), cuts the supply
       network (section 3) and the decks (section 4), and gives the plan's table with
       measured columns (section 6). On two cores the spec check fell from 1,556 to 950
       core-s (runs K0 and K1) and ``.ci/run`` from 2,220 to 1,331 core-s (runs C0 and C1).
   * - **T4-3** The SEL sweep fails ``missed_slots`` on a correct block
     - With SEL moving 1 to 2 and s ns later 2 to 3, channel 2 either never rises or is
       lifted to 69 to 89 % of VDDH. Neither is an overlap, but both count as missed slots.
     - medium
     - The sequence writer marks the sweep's steps as hand-overs. Overlaps and ``dead_ns``
       count over everything, missed slots and ``arrive_ns`` only on the replay's slots and
       the sweep's last request.
     - The sweep is a bench of its own (``benches/edrive4/sweep.sp``), judged by overlaps and by
       the arrival of each step's last request, and its steps are never slots
       (``tests/test_edrive4_measures.py``). In run E1 of the note "Electrode drive edrive4"
       it has no overlap at any of the 40 points, and the last requests arrive within
       20.90 ns.
   * - **T4-4** A detector armed by VDDL would break the central cell's idle rows
     - Sized to the block's 4 uA idle row, such a detector draws 1.59 uA at tt, 27 C, against
       the central cell's 1,000 nA rows.
     - medium
     - The electrode drive's detector draws at most 600 nA at the worst corner and stays in
       the electrode drive. The central cell keeps its coupled detector and states its ramp
       limit.
     - CI's sign-off run reads the central cell's idle current at most 8.31 nA with OUT high
       and 4.40 nA with OUT low (note "Sizing of ls18to33_c1p2", section 9). The electrode
       drive's detector draws 187 to 546 nA from VDDH at the 40 points of its detector bench
       (run D1 of the note "Electrode drive edrive4", section 9), 553 nA by hand at the worst
       one (``tests/test_edrive4_power.py``), and the block's ``idle_vddh`` is at most
       546.4 nA in run E3, on the schematic.
   * - **T4-5** The uncaught halved-pull-down fault blocks every release
     - The release bar of signoff allows nothing open, and ``out_of_reach`` exists only on
       spec rows.
     - medium
     - The row's reason records the analysis and the three attempts. No release is cut while
       it stands, and the design is not weakened.
     - ``ls18to33:faults:halve_latch_pulldown`` on signoff/pending gives 4.467 ns on the
       compact floorplan (note "Floorplan of ls18to33_c1p2", section 6), 4.506 ns with its
       source rails (note "Cost of sign-off", section 5, run C2) and 2.221 ns with the
       margin-first sizes (note "Sizing of ls18to33_c1p2", section 8, run S9), against
       6.71 ns on the first floorplan. CI's sign-off run prints it as its only open item.

Second review of the plan
=========================

.. list-table:: Second review of the plan (an issue of this project)
   :header-rows: 1
   :widths: 14 22 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - **Case 1** A granted channel that has not yet risen is missed by the interlock
     - SEL moving from 1 to 0 two ns after channel 1 was granted launches channel 0 while E1
       is still to rise, and both sit above 10 % of VDDH during E1's fall. An interlock that
       senses outputs alone cannot see it, and a replay from settled states still passes.
     - high
     - One grant at a time. The next channel is granted only after the previous grant is
       withdrawn, the slowest channel delay has passed and its output is sensed low, and the
       sequence bench sweeps closely spaced SEL changes ("ingressdrive: architecture",
       section 3.2).
     - The grant logic of ``edrive4`` holds every other grant for a hold time after a grant
       falls, at least 7.19 ns (note "Electrode drive edrive4", sections 1 and 2, run G1).
       ``tests/test_edrive4.py`` plants a grant on the sensed outputs alone
       (``tests/faults/grant_on_sense_alone.patch``) and sees the sweep overlap at ff, -40 C,
       1.98 V / 3.6 V, where the block does not. CI's sign-off run holds ``overlap_sweep`` on
       the schematic at all 40 points. The committed sweep shows the planted case at one of 8
       points tried, a finer scratch sweep at 7 of 8 (run P1).

Turn 5
======

.. list-table:: Review of the plan changes, turn 5 (electrode drive, variants, budgets)
   :header-rows: 1
   :widths: 14 22 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - **T5-1** The sweep's last request judged as a slot
     - Where the release lets a channel be granted 0.5 to 0.75 ns before SEL moves on, its E
       reaches 38 to 66 % of VDDH inside the next request's window. That is no overlap, but
       it counted as a missed slot.
     - medium
     - The sweep is judged by overlaps and by ``arrive_ns`` from each step's last SEL change,
       missed slots only on the replay's slots.
     - The post script's sweep figures are overlaps and arrival alone
       (``tests/test_edrive4_measures.py``, the sweep cases). At the fastest point the
       sweep's 8 ns step has its channel granted about 0.5 ns before SEL moves on, and run E1
       of the note "Electrode drive edrive4" finds no overlap there or anywhere.
   * - **T5-2** VDDH first at sf, -40 C raises all four electrodes
     - With each channel's coupled detector replaced by a reset from a pull-up of hundreds
       of nA, all four E reached 48 to 57 % of VDDH together on a 10 us VDDH ramp.
     - high
     - Each channel keeps the central cell's coupled detector and gains a thick NMOS from Y to
       VSS gated by RST, and the detector armed by VDDL drives RST.
     - The channel is built so, and the detector drives RST (``tests/test_circuit.py``, the
       electrode drive's cases). The powerup bench runs the 10 us ramps at the four sf, -40 C
       points of ``powerup_overlap``: with VDDH first the highest electrode is 0.44 to
       0.52 % of VDDH, and no two are up together (run E3 of the note "Electrode drive
       edrive4", section 9, on the schematic). The row stands on signoff/pending only until
       the layout is judged after extraction.
   * - **T5-3** The variants could never stand as open
     - The locked pending list had no ``ls18to50:*`` or ``ls12to18:*`` row, and a thin-oxide
       variant has no HV well to cut and no thick ring to delete.
     - medium
     - The lock gained both rows. A variant carries only the faults that apply to it, and the
       ring check reads thick-oxide groups from the layout.
     - Not built yet: the variants (signoff/pending rows ``unbuilt:ls18to50`` and
       ``unbuilt:ls12to18``), which their own issue builds after the cost cuts of the plan's
       section 8. The lock's copy, with both rows, passes ``signoff lock``.
   * - **T5-4** The sequence bench cannot reach 10 s a run
     - The supply rails cut the central cell's runs by about a fifth, so a stand-in of four
       channels would take 17 to 31 s a run.
     - medium
     - The block's first issue times the replay and the sweep on four extracted channels with
       tolerances chosen for ns figures and shown at a quarter step, each hand-over visited
       once, and the share is set from that figure.
     - Note "Electrode drive edrive4", sections 6 and 8: 51.2 s and 32.4 s as extracted,
       17.5 s and 11.4 s with each supply net one node (runs T1 and Y1). Each bench's figures
       agree within 1 % with a run at a quarter of its step, maximum step and tolerance
       (``tests/test_edrive4.py``). The replay visits each of its 14 hand-overs once
       (``tests/test_sequence.py``).
   * - **T5-5** A landing timed on a fast day could take twice as long on a slow one
     - The budget's lines added to 4,450 core-s, not 5,450, and the same work took up to 2.4
       times longer on some days.
     - medium
     - Every cost figure comes with the day's yardstick, the central cell's spec check of the
       same run, and no release is cut while the time scaled to the slowest day passes
       60 min.
     - Not built yet as a gate: ``.ci/run`` prints each stage's core-seconds and signoff's
       report gives the spec check's seconds, and each landing's closing note states its
       2-core time with that yardstick. The release itself waits for the variants' issue.

Issues
======

.. list-table:: Findings filed as issues of this project
   :header-rows: 1
   :widths: 14 22 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - **I34** Models dropped pulses
     - A 1 ns IN pulse reached OUT in each cell, never in its model.
     - high
     - Inertial delay cut to each cell's shortest passing pulse.
     - ``tests/test_verilog.py``: the 1 ns and just-past pulse cases, and the width sweep.
