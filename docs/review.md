# Design review: each finding and what shows its fix

The findings are those of "Design review of the plan, round 1" (eleven), of its "Review of
the plan changes, turn 2" (four), "Review of the plan changes, turn 3" (five) and "Review of
the plan changes, turn 4" (five), and of the second review of the plan (an issue of this
project, one case so far). For each, the test or run that shows the fix, or "not built yet" with the part of the work that will build it (each
such part stands on signoff/pending). "CI's sign-off run" is `signoff run
signoff/ls18to33.toml`, whole, as `make test` runs it on the extracted netlist (Magic R and
C) at the 135 points of the specification.

## Round 1

| # | finding | shown by | status |
|---|---|---|---|
| 1 | contention corner named by label, not behaviour | `tests/test_kit.py::test_slow_n_fast_p_is_fs`: a DC run of the kit's five sections finds `fs` as the one with the g5v0d10v5 NMOS below tt (642.6 against 684.9 uA) and the PMOS above (337.8 against 313.2 uA); the latch pull-down (4.0 um) is 2.1 times the width at which the latch stops flipping at fs, -40 C, 1.62 V, 3.6 V (note "Sizing of ls18to33_c1p2", section 2, run R2); the sizing step takes its flip check at the slow-N/fast-P point found by `kit.slow_n_fast_p()` and its inner points by behaviour, each row's worst point and sample in a sweep (`tests/test_optimise.py::test_the_inner_set_takes_each_rows_worst_point_in_either_order`; note "Sizing of ls18to33_c1p2", section 8, run S1: flip check at fs, -40 C, 1.62 V / 3.6 V) | fixed |
| 2 | halved pull-down fault not caught, or voided | `tests/test_benches.py::test_missed_edge_is_a_figure_not_an_error`: a latch that cannot flip gives tplh, tphl and skew of 10 ns (the half period) and functional = 0, with the failed measures allowed as the configuration's `may_fail` lists them, and voids the run without them. The halved design (2.0 um) still meets tplh and tphl on the schematic at the nine ss, 1.62 V points (same note, section 5, run R6) | the bench part is fixed; the fault itself is not entered yet (fault: halve_latch_pulldown) and will be a listed miss |
| 3 | electrode-drive Monte Carlo row on counts alone | the locked edrive4 limits put the row `dead_time_mismatch` on `seq.dead_ns`; `tests/test_spec.py::test_edrive4_gives_40_points` reads it | the block is not built yet (edrive4) |
| 4 | interlock releases while the old channel is above 10% | - | not built yet (edrive4); the added dead time after the sense is budgeted in "ingressdrive: architecture", section 3.2 |
| 5 | VDDH before VDDL raises all electrodes | for the central cell: the bench `benches/ls18to33/powerup.sp` and the rows `powerup_out`, `powerup_out_mismatch` and `powerup_ivddh` in CI's sign-off run: OUT at most 0.90% of VDDH (fs, 85 C) at 60 points and 1.04% over 240 mismatch samples after extraction, where the cell without the VDDL-absent detector reached 100.6% at 8 points and in 79 samples (note "Power-up of ls18to33", runs P1 and P2); `tests/test_powerup.py` holds the bench's measurements and numerics. The electrode drive's case is written in the note "edrive4: the rules its build must keep" | fixed for the central cell; the electrode drive's hold-low is not built yet (edrive4), nor the datasheet that states the cell's power-up and dropout behaviour (views: datasheet) |
| 6 | optimiser's supply settings overridden by the bench | `tests/test_benches.py::test_power_average_follows_vddh`: the project's run builder writes the point's `.param` lines after the bench, and `power.iavg_ua` grows more than 1.1 times from VDDH 3.0 to 3.6 V; the optimiser's own decks put the point's `.param` lines after the bench the same way (`tests/test_optimise.py::test_the_optimisers_deck_puts_the_points_params_after_the_bench`) | fixed |
| 7 | determinism never checked | `make` replays the committed search (inner set, seed, batch, trial count) into build/sizes/ls18to33.json and CI's sign-off run compares it byte for byte with designs/ls18to33_c1p2/sizes.json (`[[rebuilt]]`); `tests/test_optimise.py::test_same_bytes_with_one_worker_and_two`; the replay on 2 workers matched the 8-worker result of `make size` (note "Sizing of ls18to33_c1p2", section 8, runs S1 and S3) | fixed |
| 8 | electrode drive missing from the CI budget | - | not built yet (edrive4); CI's duration with the central cell alone is printed by `.ci/run` stage by stage |
| 9 | benches too slow for CI | one run of each bench on the extracted netlist, ngspice alone on one core, timed with /usr/bin/time on the decks of a sign-off run (`signoff run` and `signoff sim`, 2026-12-20): delay 0.7 s and power 0.6 s at tt, 27 C, 1.8 V / 3.3 V; fast 0.92 s at ss, 85 C, 1.62 V / 3.0 V with a 30 pF load. Not timed at every point | met: each under 1 s |
| 10 | raw files fill the disk | every bench saves only the vectors it measures (delay: v(in), v(out); power: i(vh); fast: v(out)) and writes no raw file; a delay run's folder of a sign-off run held 92 kB, of which 62 kB is the extracted netlist that signoff writes there | met |
| 11 | split-gate option read literally is a crowbar | the output stage is a plain tapered chain of three inverters hung on X (`src/ingressdrive/circuit.py`, `tests/test_circuit.py::test_ports_groups_and_chain_parity`); no latch node drives the last stage's gates. CI's sign-off run: idle VDDH current at most 5.5 nA (held high) and 2.6 nA (held low) at 135 points after extraction | fixed by the choice of topology |

## Turn 2 (power-up rows, load cells, sizing loop, budgets)

| # | finding | shown by | status |
|---|---|---|---|
| T2-1 | the power-up bench judged the solver, not the cell | `benches/ls18to33/powerup.sp`: trtol=1, each ramp written as 50 steps whose corners are breakpoints (a step of at most 200 ns, 1/50 of a ramp), the hold current averaged over its last 100 us. `tests/test_powerup.py::test_a_quarter_of_the_step_agrees_within_1_percent` (a 50 ns maximum step everywhere); `::test_figures_agree_with_a_reading_of_the_waveform` (peak and trapezoidal average read from the written waveform); `::test_ivddh_off_is_an_average_over_the_last_100_us_of_the_hold`. On the cell without the detector, all 300 power-up runs gave the same verdict as a deck with a 200 ns step throughout (note "Power-up of ls18to33", section 6) | fixed |
| T2-2 | VDDL dropout with IN high keeps OUT at VDDH | `benches/ls18to33/dropout.sp`, run with `signoff sim signoff/ls18to33.toml dropout`: OUT stays at VDDH through the 1 ms dropout, with and without the detector (note "Power-up of ls18to33", section 5); not a row. The electrode drive's need is written in the note "edrive4: the rules its build must keep" | measured and stated; the datasheet that states it is not built yet (views: datasheet) |
| T2-3 | the optimiser erodes the power-up margin | seen in practice: a first `make size` chose a reset MDR of 0.46 um against the latch PMOS's 0.86 um, and its full sweep failed powerup_out_mismatch at fs, 85 C, sample 29 (30.8 %), which joined the inner set as the loop asks; the estimate now rejects a reset below 1.5 times the latch PMOS's pull at the contention point (`tests/test_optimise.py::test_the_estimate_rejects_a_reset_just_past_its_margin`), the power-up rows stay in the inner set with their worst mismatch seed, and the sized cell met all 240 samples (note "Sizing of ls18to33_c1p2", section 8, runs S0 and S1) | fixed |
| T2-4 | budgets | the power-up bench takes 4.2 s a run on the extracted netlist on one core, 2.5 s of it in its two transients (5.7 s with a 200 ns step throughout; note "Power-up of ls18to33", section 6); CI replays the search without a sweep (264 s of trial loop on 2 workers, note "Sizing of ls18to33_c1p2", section 8) and `.ci/run` prints each stage's duration and the core-seconds of its processes (ngspice with Magic, Netgen, KLayout and Python; not ngspice alone) | fixed, with ngspice's share not separated |

## Turn 3 (floorplan, margin-first sizing, loads, budgets, views)

| # | finding | shown by | status |
|---|---|---|---|
| T3-1 | the CI budget allowed twice the specification's 60 min | `.ci/run` on a clean clone of commit aa56a1d with an empty HOME under `taskset -c 0,1`: 47 min 5 s and 4,988 core-seconds (make 498 s with 436 s of sizing replay, pytest 99 s, sign-off 2,227 s of which spec 1,908 s and faults 317 s, note "Floorplan of ls18to33_c1p2", section 8) | within the 50 min bar for the central cell, with 3 min to spare. The load cells are not built yet (sizing: load), and they will not fit as the runs stand |
| T3-2 | a load from the command line had no specification | A load with a locked limits file (0.5, 1.2 and 5 pF) is sized and swept against it. Any other load from 0.1 to 10 pF is sized against limits derived by the locked files' rule, written under build/limits/ and printed as not signed off (`ingressdrive.loads`). `tests/test_loads.py` shows that the rule gives the locked 0.5 and 5 pF files' binding rows and corners, that 0, -1.2, 10.5, abc and an empty load are refused with nothing written, and that sizes whose load disagrees with their limits are refused (`::test_sizes_whose_load_disagrees_with_their_limits_are_refused`) | fixed |
| T3-3 | the halved-pull-down fault sits on an edge | the sizing records the halved cell's tplh from its flip check (`halved_tplh_ns` in designs/ls18to33_c1p2/sizes.json: 1.517 ns on the schematic at the contention point, and `tests/test_optimise.py::test_a_pass_or_fail_row_and_the_flip_check_must_hold` shows it taken from the flip run's figures). The margin-first sizes keep it under 5 ns (2.221 ns after extraction in CI's sign-off run, note "Sizing of ls18to33_c1p2", section 8, run S9), so the row `ls18to33:faults:halve_latch_pulldown` stays on signoff/pending with that figure in the same landing. The design was not weakened | open on signoff/pending, with its record built |
| T3-4 | the Verilog model promised a level the cell does not keep | the model views/ls18to33_c1p2/ls18to33_c1p2.v (`make verilog`, from the sign-off run's values) drives OUT low with VDDL absent only for VDDH ramps of up to 1 ms (its parameter VDDH_RAMP_US), x for a slower ramp, and holds OUT high through a VDDL dropout for the 1 ms that was measured, x after. `tests/test_verilog.py::test_the_model_follows_the_cell` runs it in Icarus on the stimulus of three ngspice runs of the extracted cell at tt, 27 C (IN edges at three spacings, power-up in each order, a dropout), every edge within 5 % + 10 ps; `::test_the_detector_stays_unarmed_on_a_10_ms_vddh_ramp_at_85_c` shows the case behind the x, and `::test_the_model_just_inside_and_past_what_was_shown` holds the limits (a 1,000 and a 1,001 us ramp, a 999 and a 1,001 us dropout). The planted model faults (delays swapped, OUT x after VDDL rises) fail the comparison | fixed |
| T3-5 | rings that change were first checked long after | the guard-ring check lands with the compact floorplan that changes the rings: `make rings` (`ingressdrive.checks.guard_ring`) passes on the cell in `make test`, and `tests/test_guard_ring.py` fails a ring cut by one 5 nm gap, a ring with a side removed, a ring of the wrong tap type, a device outside every ring, a bad ring beside a good one in both orders, a ring on another supply, a ring without contacts along one side, a GDS without the layers, a missing file and a file of garbage. The three layout faults land with it and are caught in CI's sign-off run: `open_buffer_output` by LVS, `cut_hv_well_spacing` by DRC (nwell.8), `delete_guard_ring` by the guard-ring check as the fault's command | fixed |

## Turn 4 (electrode drive, budgets, order of work)

| # | finding | shown by | status |
|---|---|---|---|
| T4-1 | the electrode drive cannot fit its budget: the sequence stand-in took 115 s a run as extracted | - | not built yet (edrive4): its first issue times a stand-in with its own drawn supply network. The central cell's supply network now reaches Magic's resistance extraction as two small pieces a net (note "Cost of sign-off", section 3), which is the pattern that stand-in will start from |
| T4-2 | the budget's "fewer runs" lever removes no run, and the table added up to more than its total | note "Cost of sign-off": every row keeps its points and samples (1,065 runs, section 1), and the cuts come from the cost of each run: the supply network as drawn (section 3), shorter decks and their numerics (section 4). Runs K0 and K1 give the central cell's spec check before and after on two cores, and section 6 gives the plan's budget table with a measured column | fixed for the central cell |
| T4-3 | the SEL sweep fails `missed_slots` on a correct block | - | not built yet (edrive4: the sequence writer marks the sweep's steps as hand-overs) |
| T4-4 | a detector armed by VDDL would break the central cell's idle rows | - | not built yet (edrive4: its own detector, at most 600 nA). The central cell keeps its coupled detector |
| T4-5 | the uncaught halved-pull-down fault blocks every release | the pending row `ls18to33:faults:halve_latch_pulldown` keeps the analysis and the three attempts with their figures: 4.467 ns on the compact floorplan, 4.506 ns with its source rails (note "Cost of sign-off", run C2) and 2.221 ns with the margin-first sizes (note "Sizing of ls18to33_c1p2", section 8, run S9), against 6.71 ns on the first floorplan | open, after three recorded attempts, the row printed as unmet with its figures |

## Second review (an issue of this project)

| # | case | shown by | status |
|---|---|---|---|
| 1 | the interlock senses only outputs, so a channel that is granted but has not yet risen is missed: SEL moving from 1 to 0 two ns after channel 1 was granted launches channel 0 while E1 is still to rise, and both sit above 10% of VDDH during E1's fall | holds for the plan as written (section 3.2 senses outputs and resolves only simultaneous requests): by reasoning, not simulated, since the block is not built | not built yet: the rule "one grant at a time, the next only after the previous grant is withdrawn, its slowest channel delay has passed and its output is sensed low" and a bench that sweeps closely spaced SEL changes stand in the note "edrive4: the rules its build must keep" and on signoff/pending as `unbuilt:edrive4:one_grant_at_a_time` |
