# Cost of sign-off

The central cell's sign-off simulates 1,065 runs of four benches on the extracted cell, and
every run now costs a little over half of what it did. Two changes make the cut. The thick-oxide
sources reach the supply on a met2 rail of their own, and the guard rings join that rail
through a single via under the port's label, so that Magic's resistance network of each
supply comes out as two small pieces instead of one dense mesh. The benches run only the
edges and periods that decide their figures, and the power figures are read as charges. No
row lost a point, a sample or a limit. On two cores of this machine the spec check fell from
1,556 to 950 core-seconds (runs K0 and K1), and the whole of `.ci/run` from 21.3 to 13.2
minutes (runs C0 and C1).

The issue that asked for this cut quoted 1,940 s of wall time for the spec check on two cores
of the CI machine, where this machine took 794 s for the same commit (run K0), so this
machine is about 2.4 times faster at this work. Scaled by that ratio, the spec check after the cut would
take about 2,300 core-seconds there, which is over the 1,300 core-seconds of the plan's
budget. The budget is therefore shown as met only on this machine. Three levers were tried:
the supply network (section 3), shorter runs (section 4) and numerics (section 4, the two
changes not kept). The power-up ramps have since lost their breakpoints (section 4). What is
left is the 0.14 s that every run spends reading the kit's models and the meshes that the
rings' bodies still form. The figures below are all from this machine.

## 1. Runs of each bench

signoff runs a bench once at each point and mismatch sample that one of its rows asks for,
and every row of that bench reads the same run.

| bench | rows | points | mismatch samples | runs |
|---|---|---|---|---|
| delay | tplh, tphl, skew, trise, tfall, parser_agree and functional | 135 | 360 (ss, 1.62 V, 9 points x 40) | 495 |
| power | idle_high, idle_low, iavg | 135 | none | 135 |
| powerup | powerup_out, powerup_ivddh and powerup_out_mismatch | 60 | 240 (tt, sf, fs at -40 and 85 C, 40 each) | 300 |
| fast | swing_rise_50mhz, swing_fall_50mhz (stretch rows) | 135 | none | 135 |
| all | | | | 1,065 |

## 2. Where a run's time goes

Each figure is the mean over four points, the best of three runs each, on one core, read from
ngspice's `rusage all` (runs P0 and P1). The points are tt at 27 C with VDDL 1.8 V and VDDH 3.3
V, ss at 85 C with 1.62 and 3.0 V, fs at -40 C with 1.62 and 3.6 V, and ff at -40 C with 1.98
and 3.6 V. Reading the kit's models alone takes 0.14 s of
each run, whatever the cell. The operating points take 0.01 to 0.03 s and are left out.

| bench | CPU a run, before / after | reading netlist and models | transient | of which factoring | time points |
|---|---|---|---|---|---|
| delay | 0.985 / 0.545 s | 0.370 / 0.325 s | 0.632 / 0.241 s | 0.335 / 0.116 s | 870 / 449 |
| power | 0.738 / 0.432 s | 0.367 / 0.325 s | 0.370 / 0.112 s | 0.203 / 0.059 s | 534 / 203 |
| powerup | 2.040 / 1.240 s | 0.363 / 0.319 s | 1.639 / 0.890 s | 0.884 / 0.432 s | 2,831 / 1,851 |
| fast | 1.930 / 0.863 s | 0.374 / 0.313 s | 1.573 / 0.570 s | 0.837 / 0.272 s | 2,116 / 1,069 |
| all 1,065 runs, weighted | 1,460 / 817 core-s | | | | |

Before the change, factoring the matrix took half of every transient: 0.38 ms a time point
of the delay bench, against 0.05 ms with every supply resistor of the extraction shorted (run
A0). The two changes each take a part (runs P2 and P3, the same four points). The new supply
network under the old benches gives 1,140 core-seconds for the 1,065 runs, and the new benches
on the old supply network 1,053.

## 3. The supply network

The thick-oxide devices of a polarity share one guard ring, which collects what they inject
into the substrate or the well. Until this change each source column was strapped on li1 and
met1 into that ring, and the ring, widened by a met1 rail along the row, was the supply. Now
each source column of a thick device ends in a via to a met2 stub over the ring's source side,
and the stubs meet a met2 rail over the met1 rail (`guarded_group(..., source_rail=True)` and
`cells._rails`). The met2 rail carries the supply current and holds the port's label. The
ring and its met1 rail reach it through one via under that label, so the ring carries only
its own small current and is tied to the supply at the pin. The thin-oxide input devices keep
their straps into their own rings, and VDDL, which has no thick device, keeps its met1 rail.
The cell's outline and area are unchanged (272.9 um^2), DRC and LVS are clean, and the
project's guard-ring check passes.

Magic's resistance extraction writes a resistor for every piece of every tile, and signoff
keeps the nodes that a device or a capacitor touches and folds the others away. Where all
the terminals of a net hang on one connected stretch of metal and substrate, the folding
leaves a near-complete mesh among them, so the number of resistors grows as the square of the
net's device terminals (every finger's source and body). With the sources and the rings on
two pieces of metal that meet at one via, each piece folds into a small mesh of its own, and
the via stays as the node between them. Several vias at the join, or a join away from the
label, merged the two pieces again (attempts A6 and A7).

| net | before (E0): resistors, nodes | after (E1): resistors, nodes |
|---|---|---|
| VSS | 838, 67 | 296, 48 |
| VDDH | 762, 65 | 349, 51 |
| VDDL | 21, 7 | 21, 7 |
| all other nets together | 164 | 164 |

At tt, 85 C, 1.98 / 3.3 V the delays moved by less than 0.5 % (tplh 1.299 to 1.305 ns, tphl
1.429 to 1.435 ns, from the benches of commit 8c0cc48, run A0), against a fall of 4 % with every
supply resistor shorted. The output stage's current now runs along the met2 rail to the
label where before it also had the ring beside the rail.

The attempts, each drawn by a scratch change to the layout code (not committed), extracted by
`signoff extract` and timed on the delay bench of commit 8c0cc48 at that point (run A0):

| attempt | VSS resistors, nodes | VDDH resistors, nodes | delay run, one core | kept |
|---|---|---|---|---|
| as drawn before (E0) | 838, 67 | 762, 65 | 0.95 s | |
| A1: ring contacts at a 1.0 um or 0.95 um pitch | 497, 49 or 662, 62 | 718, 58 or 640, 61 | 0.83 or 0.87 s | no: the ring check fails at the corners, and the ring loses contacts for little |
| A2: sources strapped into the ring on met1 alone | 693, 57 | 778, 63 | 0.89 s | no |
| A3: rows of 5.0 and 8.0 um, three fingers in the output stage | 412, 39 | 393, 38 | 0.61 s | no: 373.0 um^2, 37 % more area |
| A4: the ring left open on its gate side (a probe only, no legal drawing) | 319, 47 | 464, 61 | 0.70 s | no |
| A5: source rail joined by one via, label on the met1 rail | 287, 47 | 311, 52 | 0.69 s | no: the supply current crosses the join via |
| A6: as A5, the join 1.2 um wide (three vias) | 617, 56 | 406, 54 | 0.83 s | no |
| A7: as A5, the join 7 um to the right or left of the label | 509, 57 or 418, 54 | 624, 60 or 371, 52 | 0.84 or 0.75 s | no |
| A8: as A5, label on the met2 rail over the join (the drawing) | 296, 48 | 349, 51 | 0.70 s | yes |
| every supply resistor shorted (a probe only) | 0 | 0 | 0.45 s | |

A8 carries the supply current from the label along met2 alone, where A5 sends it through the
single join via. The remaining meshes are the rings' side (every finger's body, through
Magic's substrate model) and the sources' side. The probe with shorted supplies shows what is
left to win, about a third of a delay run.

## 4. Shorter runs and their numerics

Each bench keeps its figures' definitions and limits. Each bench's step is checked by a run at
a quarter of it, kept as a test that asks for agreement within 1 % (delays within 1.5 ps): `tests/test_benches.py::test_delay_bench_at_a_quarter_of_its_step`,
`::test_power_bench_at_a_quarter_of_its_step`, `::test_fast_bench_at_a_quarter_of_its_step`
and `tests/test_powerup.py::test_a_quarter_of_the_step_agrees_within_1_percent`. The sizing's
loop runs the same decks, so `make size` was run again (note "Sizing of ls18to33_c1p2",
section 8, run S6): it kept the sizes, and the replay in CI is byte-equal to the new record.

| bench | before | after | shown by |
|---|---|---|---|
| delay | two rising and two falling IN edges, 42 ns | one of each, 22 ns. Of two edges of a kind the later was the worse by at most 0.8 ps | runs N1: every figure within 0.8 ps at six points |
| power | two periods, the second averaged with ngspice's `avg`, 5 ns step | one period after the operating point, 550 ns, with a 20 ns step. The average is the charge VDDH delivers over the period (ngspice's trapezoidal `integ`) | runs N2: the charge agrees within 0.002 % at a 20, 10, 5 and 1.25 ns step, where `avg` read 0.6 % high at 5 ns and 0.2 % at 1.25 ns |
| powerup | a 1 us step through the 1 ms hold, the hold current averaged over 0.915 to 1.015 ms | a 20 us step in the hold (5 us since the margin-first cell, below), with the ramps still stepped at most tramp/50 by their breakpoints. The window is the last 100 us of the hold, ending 5 us before VDDL rises, whatever tramp and thold are, and both reach the deck as `{tramp}` and `{thold}` (so `--at thold=2m` runs). A source with corners at the window's ends makes them solved points, and the current is read as a charge | runs N3: out_peak_pct and ivddh_off_na within 0.6 % of a 50 ns step at six points, and `tests/test_powerup.py::test_the_hold_window_follows_the_ramp_and_the_hold` (a 1 ms ramp and a 2 ms hold) |
| fast | two settling and four measured periods, 122 ns | one settling and two measured periods, 62 ns | the lowest peak and highest trough are still picked from two periods in either order (`tests/test_bench_measures.py`) |

With a 20 us step in the hold, ngspice's `avg` took the window's ends at the nearest points
inside it, and a 10 us pulse of 1,000 nA read 612 nA where 600 nA was true. The test
`::test_ivddh_off_is_an_average_over_the_last_100_us_of_the_hold` caught it. The bench's
stand-in for that test now shapes its bumps with PWL sources, whose corners the solver lands
on however long its steps.

The margin-first cell (note "Sizing of ls18to33_c1p2", section 8) showed that 20 us in the
hold was too coarse for its hold current, a fraction of a nA at most points. Against a 50 ns
step on its extracted netlist, the 20 us hold step read ivddh_off_na up to 3 % high (run N4),
so the hold now steps at most 5 us. A run takes the same time within its scatter (five runs
each at fs, 85 C, 1.98 / 3.0 V on one core: 1.64 to 2.05 s at 5 us, 1.70 to 2.13 s at 20 us),
since the ramps' breakpoints set most of the steps.

| point (N4, extracted margin-first cell) | ivddh_off_na, 50 ns step | 20 us | 10 us | 5 us |
|---|---|---|---|---|
| fs, 85 C, 1.98 / 3.0 V | 0.2606 nA | +1.87 % | -0.59 % | +0.46 % |
| sf, 85 C, 1.62 / 3.6 V | 3.8524 nA | +0.06 % | +0.03 % | +0.01 % |
| tt, 27 C, 1.8 / 3.3 V | 0.1232 nA | +1.89 % | +0.91 % | +0.40 % |
| ss, -40 C, 1.62 / 3.0 V | 0.0663 nA | +2.99 % | +1.42 % | -0.58 % |
| ff, 85 C, 1.98 / 3.6 V | 1.8264 nA | -0.15 % | -0.07 % | +0.03 % |
| sf, -40 C, 1.98 / 3.0 V | 0.0698 nA | +2.79 % | +1.32 % | -0.55 % |

out_peak_pct was within 0.4 % of the 50 ns step at every hold step.

Two numerical changes were tried on the delay bench and not kept (runs N1). With ngspice's
default reltol of 1e-3 a run took about a fifth less time, but tphl moved by 9 ps at ss, 85 C and tplh
by 6.5 ps at fs, -40 C against a 25 ps-step run. A 200 ps maximum step moved trise by 6 ps at
fs and ff, -40 C.

### The power-up ramps

Each of the four supply ramps of the powerup bench was written as 50 steps whose corners were
breakpoints. After every breakpoint ngspice cuts its step to a tenth of the last, so the ramps
took more than half of a run's time points. Each ramp is now a single PWL segment from 0 V to its
level in tramp, and the solver's truncation-error control sets the steps within it (trtol=1,
reltol=1e-4 and KLU as before). The hold still steps at most 5 us, and VWIN still makes the
ends of the hold window solved points. Without VWIN a run saved 8 of about 1,340 time points,
so it stays. Ramps of two, five and ten segments cost more points and agreed no better with
their own quarter step (run N6).

On one core a run takes 1.23 s of CPU where it took 1.54 s, the mean over the four points of
section 2, each the best of five runs (run N7). Reading the netlist and the models took 0.42 s
of either.

| ramps | CPU a run | transient | of which factoring | time points | iterations |
|---|---|---|---|---|---|
| 50 steps each (before) | 1.54 s | 1.14 s | 0.53 s | 2,064 | 5,831 |
| one segment each (after) | 1.23 s | 0.84 s | 0.39 s | 1,353 | 4,304 |

A quarter of the step is 1.25 us in the hold with each ramp split into four segments, whose
corners cut the solver's step, and the test
`tests/test_powerup.py::test_a_quarter_of_the_step_agrees_within_1_percent` now runs that
deck. Every figure that the bench prints agreed within 1 % with it at the 60 points of
powerup_out and at 80 mismatch samples (fs at 85 C and sf at -40 C, 1.8 / 3.3 V, 40 of each),
in run N6. out_on_hfirst_pct and out_on_lfirst_pct were 100.00 % in every run. The 50-step
deck missed its own quarter (200 steps a ramp, 1.25 us) by up to 1.6 % on ivddh_off_na at 8
of the 60 points and by up to 1.8 % on out_peak_pct at 14 of the 80 samples. ivddh_off_na
lies between 0.07 and 3.9 nA, and the two decks differed from their quarters by at most 2.4 pA,
which is of the order of ngspice's current tolerance (abstol, 1 pA). For the smallest
currents 1 % is therefore below what the solver resolves.

| point (run N6) | out_peak_hfirst_pct | ivddh_off_na | out_peak_lfirst_pct | out_peak_pct |
|---|---|---|---|---|
| tt, 27 C, 1.8 / 3.3 V | 0.6530 %, +0.03 % | 0.1830 nA, +0.22 % | 0.5713 %, 0.00 % | 0.6530 %, +0.03 % |
| ss, 85 C, 1.62 / 3.0 V | 0.6403 %, +0.27 % | 0.3053 nA, +0.15 % | 0.5608 %, -0.12 % | 0.6403 %, +0.27 % |
| fs, -40 C, 1.62 / 3.6 V | 0.8164 %, -0.59 % | 0.0793 nA, -0.67 % | 0.6985 %, -0.01 % | 0.8164 %, -0.59 % |
| ff, -40 C, 1.98 / 3.6 V | 0.6900 %, +0.05 % | 0.1210 nA, -0.90 % | 0.5956 %, +0.09 % | 0.6900 %, +0.05 % |
| fs, 85 C, 1.62 / 3.0 V | 0.8562 %, +0.32 % | 0.2602 nA, -0.19 % | 0.6673 %, 0.00 % | 0.8562 %, +0.32 % |
| fs, -40 C, 1.62 / 3.0 V (worst powerup_out) | 0.9713 %, -0.35 % | 0.0672 nA, +0.92 % | 0.8313 %, +0.24 % | 0.9713 %, -0.35 % |
| sf, -40 C, 1.98 / 3.0 V | 0.7504 %, +0.04 % | 0.3825 nA, +0.07 % | 0.7433 %, -0.33 % | 0.7504 %, +0.04 % |
| all 60 points, largest difference | 0.59 % | 0.92 % | 0.38 % | 0.59 % |
| all 80 samples, largest difference | 0.29 % | 0.38 % | 0.47 % | 0.29 % |

Each entry gives the one-segment deck's figure and its difference from the quarter step.

Note that a quarter of the step does not reach the steps that the solver takes on the way up
to OUT's bump, a pulse of 12 to 29 mV and about 20 ns when VDDH passes 0.75 V. The bump
comes before the quarter deck's first corner, so at several points both decks take the same
steps there. Against runs with a 5 ns maximum step throughout (ten points with the hold
shortened to 100 us, run N8) the one-segment deck read out_peak_pct up to 1.7 % low, the
50-step deck up to 1.3 % low, and the 50-step deck at the former test's 50 ns step up to 1.7 %
low. ivddh_off_na agreed within 0.2 % in each. The largest
of these differences is 0.015 of a percentage point against the row's limit of 10 %.

The sizing's replay runs the powerup bench at three inner points, and with the new deck it
recorded a margin of 0.9125 for powerup_out where it had 0.9119, so the replay no longer
matched designs/ls18to33_c1p2/sizes.json byte for byte. The search was run again as run S10
of the note "Sizing of ls18to33_c1p2" was, from the base sizes of its record with seed 1 and
32 trials (run M1). It chose the same inner set and trial 23 again, and its record differs from
the old one in those two margins alone, so `make` replays it byte for byte. A `make size` from
the present sizes (run M0) also kept the sizes, but its record starts from them (best trial 0,
another inner set), so it was not kept.

### The spec check before and after

The spec check was run four times back to back, alternating the committed deck and the new
one, each with signoff's default of 8 workers (runs K2 to K5). Other work trees were
simulating on the machine at the same time, so the load average at each start is given. The
load at the start of K4 and K5 is mostly the check that had just ended.

| run | ramps | load at start (1, 5, 15 min) | spec check seconds | core-seconds |
|---|---|---|---|---|
| K2 | 50 steps each | 1.37, 3.29, 5.35 | 152.4 | 1,161 |
| K3 | one segment each | 1.46, 3.72, 5.18 | 140.6 | 1,067 |
| K4 | one segment each | 7.31, 5.26, 5.54 | 133.0 | 1,007 |
| K5 | 50 steps each | 7.76, 6.16, 5.84 | 146.8 | 1,118 |

With the new deck the spec check took 8.6 % less time on average (136.8 s against 149.6 s)
and about 100 fewer core-seconds, close to what 300 runs at 0.31 s less each would save (93 s). The worst
figures of the powerup rows moved by less than 1 %: powerup_out 0.9765 % to 0.9713 % (fs,
-40 C, 1.62 / 3.0 V), powerup_out_mismatch 1.007 % to 0.9996 % (fs, 85 C, 1.8 / 3.3 V, sample
20) and powerup_ivddh 3.852 nA to 3.851 nA (sf, 85 C, 1.62 / 3.6 V).

## 5. The sign-off before and after

Every row kept its points, samples and limits, and the verdict is the same: SIGNOFF OPEN, with
`parser_agree` and the fault `halve_latch_pulldown` open on signoff/pending (run C1). No worst
figure moved by more than 0.5 %, so none needs more than this line: the delays and transitions
are up to 7 ps slower, since the output stage's current now reaches the label on met2 alone,
and iavg is 0.4 % lower, since it is now the charge of the period (section 4).

| row | limit | before (K0) | after (K1) |
|---|---|---|---|
| tplh | at most 5 ns | 1.724 ns (ss, 85 C, 1.62 / 3.0 V) | 1.731 ns (ss, 85 C, 1.62 / 3.0 V) |
| tphl | at most 5 ns | 1.861 ns (ss, 85 C, 1.62 / 3.0 V) | 1.868 ns (ss, 85 C, 1.62 / 3.0 V) |
| skew | at most 1 ns | 0.212 ns (fs, 85 C, 1.98 / 3.0 V) | 0.213 ns (fs, 85 C, 1.98 / 3.0 V) |
| trise | at most 2 ns | 1.740 ns (ss, 85 C, 1.8 / 3.0 V) | 1.747 ns (ss, 85 C, 1.98 / 3.0 V) |
| tfall | at most 2 ns | 1.099 ns (ss, 85 C, 1.98 / 3.0 V) | 1.104 ns (ss, 85 C, 1.8 / 3.0 V) |
| idle_high | at most 1000 nA | 7.75 nA (sf, 85 C, 1.98 / 3.6 V) | 7.75 nA (sf, 85 C, 1.98 / 3.6 V) |
| idle_low | at most 1000 nA | 3.24 nA (sf, 85 C, 1.8 / 3.6 V) | 3.24 nA (sf, 85 C, 1.62 / 3.6 V) |
| iavg | at most 20 uA | 10.51 uA (ff, 85 C, 1.62 / 3.6 V) | 10.47 uA (ff, 85 C, 1.62 / 3.6 V) |
| functional, 360 samples | 1 | 1 in every sample | 1 in every sample |
| powerup_out | at most 10 % | 0.772 % (fs, 85 C, 1.62 / 3.0 V) | 0.775 % (fs, 85 C, 1.62 / 3.0 V) |
| powerup_out_mismatch, 240 samples | at most 10 % | 0.858 % (fs, 85 C, 1.8 / 3.3 V, sample 1) | 0.860 % (fs, 85 C, 1.8 / 3.3 V, sample 1) |
| powerup_ivddh | at most 1000 nA | 2.69 nA (sf, 85 C, 1.62 / 3.6 V) | 2.69 nA (sf, 85 C, 1.62 / 3.6 V) |
| swing at 50 MHz, rise and fall (stretch) | at least 90 % | 100 % at every point | 100 % at every point |
| area (stretch) | at most 600 um^2 | 272.9 um^2 | 272.9 um^2 |

The fault `halve_latch_pulldown` stays uncaught: halved, the cell meets tplh at every point,
4.506 ns at the contention point (fs, -40 C, 1.62 / 3.6 V, 4.467 ns before) and 2.146 to 3.128
ns at the nine ss, 1.62 V points (run C2). Its row on signoff/pending gives these figures.

## 6. The budget

The plan's budget for two cores, with the measured core-seconds of `.ci/run` on two cores of
this machine before (run C0, commit 8c0cc48) and after (run C1, this landing). `.ci/run`
prints each stage's core-seconds. The spec check and the faults are parts of `make test` and
were read from runs K0 and K1 and from signoff's log.

| item | budget | before | after |
|---|---|---|---|
| tools, venv, layouts and views, with the central cell's replay (two workers) | 100 and 600 | 319 (make in C0, with 182 s of trial loop) | 253 (make in C1, with 134 s of trial loop) |
| pytest | 200 | 41 s of wall time on one core (C0) | 49 s (C1) |
| `ls18to33_c1p2`: drc, lvs, pex, spec | 1,300 | spec 1,556 (K0) | spec 950 (K1) |
| its planted faults | 400 | at most 352 (176 s of wall time on two cores, C0) | at most 196 (98 s, C1) |
| `edrive4` whole | 1,800 | not built | not built |
| `ls18to33_c0p5` and `ls18to33_c5p0` | 1,000 | not in CI | not in CI |
| all of `.ci/run` | 5,400 | 2,220 (21.3 min) | 1,331 (13.2 min) |

The margin-first cell (note "Sizing of ls18to33_c1p2", section 8) has a fourth chain stage
and a wider output stage. On a clean clone of its commit 53aa007 under `taskset -c 0,1` (run
C3), `.ci/run` took 15.2 min and 1,574 core-seconds: make 153 (84 s of trial loop), pytest
69 s, the spec check 645 s of wall time (556 s in C1) and the faults 88 s. The spec check's
core-seconds are not printed apart, and are at most twice its wall time, 1,290.

The datasheets add a stage to `make test`. On a clean clone of commit 660f66e under
`taskset -c 0,1` (run C4), `.ci/run` took 24.4 min and 2,479 core-seconds (user and system
time of the whole run): make 168 s and 233 core-seconds, pytest 119 s, the spec check 852 s
of wall time, the faults 166 s and the datasheet stage 160 s, at most 320 core-seconds. Most
of that stage is the datasheet's own 70 runs of the detector and dropout benches by
`signoff sim`, with three extractions. The same spec check took 645 s in C3, with the same
decks apart from the two raw files that the powerup bench now writes. Writing them costs
nothing that could be measured: the powerup deck of C4 at ff, -40 C, 1.62 / 3.0 V took 2.8 to
3.6 s on one core with its write lines and without them alike (run N5), where the same point
took 1.60 s on the day of C3. The difference is the machine's speed on the day.

drc, lvs and pex took 7 s of wall time in both runs. The faults check's core-seconds are not
printed apart, so their bound is twice its wall time on two cores. A `signoff run --only
faults` runs the whole spec check again on a clean copy first, so it cannot stand in.

## Runs

| run | what was run |
|---|---|
| K0 | `taskset -c 0,1 signoff run signoff/ls18to33.toml --only spec` in a work tree of commit 8c0cc48 with the lock copied and that commit's build, timed by /usr/bin/time: 794 s wall, 1,556 core-seconds |
| K1 | the same on this landing's build |
| C0 | `.ci/run` on a clean clone of commit 8c0cc48 with the lock copied, HOME an empty folder, under `taskset -c 0,1`, timed by /usr/bin/time |
| C1 | the same on a clean clone of this landing |
| C3 | as C1 on a clean clone of commit 53aa007, the margin-first cell, timed by /usr/bin/time |
| C4 | as C1 on a clean clone of commit 660f66e, the landing of the datasheets, timed by /usr/bin/time |
| C2 | `signoff run signoff/ls18to33.toml -j 6` in the clone of C1 after C1, for the halved cell's figures of its faults check (C1's logs were overwritten by a later run in that clone) |
| E0, E1 | `signoff extract signoff/ls18to33.toml` on the GDS of commit 8c0cc48 and of this landing, resistors and nodes of each net counted in the extracted netlist |
| P0 to P3 | the benches of commit 8c0cc48 (P0, P2) and of this landing (P1, P3), each on E0 (P0, P3) or E1 (P1, P2), run by a scratch script (not committed) with `rusage all` after each analysis, built as `ingressdrive.bench` builds a run |
| A0 | the delay bench of commit 8c0cc48 at tt, 85 C, 1.98 / 3.3 V on the netlist of each attempt, the best of three runs on one core. The attempts' GDS were drawn by scratch changes to the layout code and extracted as E0 |
| N1 to N3 | each bench before and after its change, and at a quarter of its step, on E0 at six points by the same scratch script: the four of P0, sf at 85 C with 1.98 and 3.6 V, and fs at 85 C with 1.98 and 3.0 V |
| N4 | the powerup bench with a hold step of 20, 10 and 5 us and with 50 ns throughout, on the extraction of the margin-first cell (run S8's sizes) at six points, by a scratch script built as `ingressdrive.bench` builds a run |
| N5 | the powerup deck of C4's sign-off run at ff, -40 C, 1.62 / 3.0 V, run three times with and three times without its two write lines, alone on one core (taskset), timed by /usr/bin/time: 2.8 to 3.6 s both ways |
| N6 | the powerup bench with each ramp in one, two, five, ten and 50 segments at the 5 us hold step, and each at a quarter of its step (four times the segments, 1.25 us), on the extraction of commit d81c23e at the 60 points of powerup_out. The one- and 50-segment forms also ran at 80 mismatch samples (fs at 85 C and sf at -40 C, 1.8 / 3.3 V, samples 1 to 40). A scratch script (not committed) built each run from the models, cells and parameters of a `signoff sim` run at that point and ran it on one thread. Commit d81c23e with the new deck as an uncommitted change, 2026-12-21 |
| N7 | the committed deck and the one-segment deck at the four points of section 2, alternating, five runs each on one thread, by the script of N6 with `rusage all` after each analysis and /usr/bin/time, 2026-12-21 |
| N8 | one-segment ramps with a 5 ns maximum step throughout, against the one-segment deck, the 50-step deck at a 5 us and at a 50 ns step, and their quarters, with the hold shortened to 100 us (`.param thold=100u` after the point's parameters), at ten points (the seven of the N6 table, fs at 85 C with 1.8 / 3.3 V sample 2, and sf at 85 C with 1.62 and 1.98 / 3.0 V), by the script of N6, 2026-12-21 |
| K2 to K5 | `signoff run signoff/ls18to33.toml --only spec` with signoff's default of 8 workers, in a work tree of commit d81c23e with its build, back to back on 2026-12-21 in the order K2, K3, K4, K5. K2 and K5 ran the committed powerup deck and K3 and K4 the one-segment deck, swapped in as an uncommitted change. Each was timed by /usr/bin/time, and the seconds are the spec check's own from report.json |
| M0 | `make size SIZE_JOBS=3` in the work tree of K2 to K5 with the one-segment deck, 2026-12-21, 741 s of wall time. Not kept |
| M1 | `python -m ingressdrive size ls18to33 --cell ls18to33_c1p2 --search --sizes START -j 3` with START the base sizes of the committed record, in the same work tree, 2026-12-21, 823 s of wall time. Its sizes.json is the new record, and `make` then replayed it byte for byte (78 s on 2 workers) with views unchanged |
