# Sizing of ls18to33_c1p2: hand CV/I estimate, schematic check and the sizing step

Sections 1 to 7 are the hand sizing of the central cell (1.2 pF load): the estimate behind
the hand-chosen sizes, their schematic check and their figures after layout and extraction.
Those sizes are kept as `tests/cases/sizes/ls18to33_hand.json`. Section 8 is the sizing
step, `make size`, whose result the cell now has (designs/ls18to33_c1p2/sizes.json): a seeded
search over the drawn and extracted candidate, margin first. Every binding row keeps at
least 45 % of its limit at every point after extraction (trise 1.039 ns and tfall 1.037 ns
of their 2 ns), where the hand sizes kept 33 % and the previous sizing 13 % on trise.
Section 9 sizes the same circuit for 0.5 pF and 5 pF against their own locked limits.

## Sizes

| device | W (one finger) | fingers | total W | L |
|---|---|---|---|---|
| input inverter N / P (01v8) | 1.0 um / 2.0 um | 1 / 1 | 1.0 um / 2.0 um | 0.15 um |
| latch pull-downs MN1, MN2 (g5v0d10v5) | 2.0 um | 2 | 4.0 um | 0.5 um |
| latch PMOS MP1, MP2 (g5v0d10v5) | 1.0 um | 1 | 1.0 um | 0.5 um |
| chain stage 1 N / P, on X | 1.0 um / 2.0 um | 1 / 1 | 1.0 um / 2.0 um | 0.5 um |
| chain stage 2 N / P | 2.0 um / 4.0 um | 2 / 2 | 4.0 um / 8.0 um | 0.5 um |
| chain stage 3 N / P, drives OUT | 4.0 um / 4.0 um | 4 / 8 | 16.0 um / 32.0 um | 0.5 um |

These are the hand sizes. The VDDL-absent detector added since (devices MDA to MDR) was sized
by hand in the note "Power-up of ls18to33"; the sizing step of section 8 then chose the
latch, the chain, MDR and the sense devices MDA/MDB.

## Runs

| run | what was run |
|---|---|
| R1 | `signoff sim signoff/ls18to33.toml delay power --schematic -j 2 --out build/signoff-bench`: 135 points for each bench, plus the 40-sample Monte Carlo at ss, VDDL 1.62 V (9 points, 360 runs) |
| R2 | the delay bench run directly with ngspice on the kit's model lines (a scratch script, not committed), at fs, -40 C, VDDL 1.62 V, VDDH 3.6 V, with the total latch pull-down width varied; and with it halved (2.0 um) at the nine ss, VDDL 1.62 V points |
| R3 | DC operating points of one g5v0d10v5 NMOS and PMOS, W 1 um, L 0.5 um (scratch deck, not committed); threshold by constant current, 0.2 uA at \|VDS\| 0.1 V |
| R4 | transient charge into the input of a thick-oxide inverter N 1 um / P 2 um, L 0.5 um, at tt, 27 C, 3.3 V, and onto its output node (scratch deck, not committed) |
| R5 | `signoff sim signoff/ls18to33.toml delay --schematic --corner fs -j 2 --at vdd=1.62 --at vddh=3.6 --at temp=-40 --out build/signoff-bench-fsmc`: 40 mismatch samples at the contention point |
| R6 | as R1, delay bench only, `--samples 0`, on a copy of the configuration that names a netlist with the latch pull-down halved to 2.0 um |
| S7a | `taskset -c 2-7 make size SIZE_JOBS=6` with the margin-first objective, from the S6 sizes, 48 trials |
| S7p | `ingressdrive.optimise.evaluate` on 18 hand-chosen candidates at S7a's inner points (a scratch script, not committed) |
| S7 | as S7a, from one S7p candidate (four stages on Y, output stage 20 / 40 um, taper 3.5, the S7a latch and detector), 48 trials |
| S8 | as S7, 32 trials |
| S10 | as S8, after the powerup bench's hold step went from 20 to 5 us (note "Cost of sign-off", run N4): sizes.json byte for byte as S8's, the cell's record |
| H1 | `ingressdrive.optimise.sweep` of the hand sizes (`signoff sim` of the four benches at every point and sample, after extraction) on 2 workers |
| A1 | every trial of S7 drawn by `layout.cells.build` and its area compared with `optimise.planned_area` (a scratch script, not committed) |
| X1 | `signoff sim CONFIG delay --corner ss --samples 0 --at temp=85 --at vdd=1.62 --at vddh=3.0`, with and without `--schematic`, on a configuration naming each cell's schematic and layout |
| F1 | as X1 at fs, -40 C, 1.62 V / 3.6 V, on the S8 cell with its latch pull-downs halved |
| H2 | `signoff sim CONFIG powerup -j 2` on the hand sizes and the S1 sizes with the 5 us hold step |
| S9 | `signoff run signoff/ls18to33.toml -j 8` on the S8 cell, with the 20 us hold step: SIGNOFF OPEN, every binding row met with the worst figures of S8's last sweep, parser_agree and the fault `halve_latch_pulldown` open on signoff/pending |

## 1. Device currents (R3), per um of width, L 0.5 um

| corner, temperature | NMOS | PMOS |
|---|---|---|
| fs, -40 C | 68.6 uA/um at VGS 1.62 V, VDS 2.6 V; 69.5 uA/um at VDS 2.8 V | 141.6 uA/um at \|VGS\| 3.6 V, \|VDS\| 1.0 V; 120.0 uA/um at \|VDS\| 0.8 V; \|Vtp\| 0.90 V |
| tt, 27 C | 101.3 uA/um at VGS 1.8 V, VDS 1.65 V; 346.4 uA/um at VGS = VDS = 3.3 V | 134.9 uA/um at \|VGS\| 3.3 V, \|VDS\| 1.65 V; 158.4 uA/um at \|VGS\| = \|VDS\| = 3.3 V |
| ss, 85 C | 244.2 uA/um at VGS = VDS = 3.0 V | 108.3 uA/um at \|VGS\| = \|VDS\| = 3.0 V |

Input capacitance of a thick-oxide inverter (R4): 4.99 fF for 3 um of gate (1.66 fF/um);
charge on its own output node, crowbar included: 3.93 fF for 3 um (1.31 fF/um).

## 2. Latch pull-down: the contention bound

The latch flips once MN1 pulls X below the point where MP2 starts to conduct,
X = VDDH - |Vtp| = 3.6 V - 0.90 V = 2.7 V, while MP1 is fully on (gate at 0 V) with
|VDS| = 0.9 V. Worst case: fs (slow NMOS, fast PMOS, as measured in the kit's combined
library), -40 C, VDDL 1.62 V, VDDH 3.6 V.

| figure | value | from |
|---|---|---|
| MP1 current at \|VDS\| 0.9 V, per um | 131 uA/um (between 120.0 and 141.6 uA/um) | R3 |
| MN1 current at VGS 1.62 V, VDS 2.7 V, per um | 69 uA/um | R3 |
| hand lower bound W_N,min = W_P x 131 / 69 | 1.9 um (W_P = 1.0 um) | hand |
| simulated: 1.85 um | OUT misses the falling edge (tphl printed as 10 ns, functional 0) | R2 |
| simulated: 1.9 um | flips; tplh 3.66 ns, tphl 7.14 ns, skew 3.48 ns | R2 |
| simulated: 2.0 um | tplh 2.41 ns, tphl 4.09 ns, skew 1.69 ns (fails the 1 ns skew row) | R2 |
| simulated: 2.1 um | tplh 1.81 ns, tphl 2.73 ns, skew 0.92 ns | R2 |
| simulated: 2.4 um | tplh 1.22 ns, tphl 1.50 ns, skew 0.27 ns | R2 |
| chosen: 4.0 um | tplh 0.84 ns, tphl 0.94 ns, skew 0.10 ns; 2.1 x the flip bound, 1.9 x the skew bound | R2, R1 |
| chosen, 40 mismatch samples at this point | tplh 0.83 to 0.85 ns, tphl 0.92 to 0.95 ns, skew 0.08 to 0.12 ns, functional 1 in 40 of 40 | R5 |

The hand bound (1.9 um) agrees with the simulated cliff (between 1.85 um and 1.9 um).
Run R2 predates the junction areas that the schematic now carries (section 8). A scratch
re-run with them (not committed), made while the estimate was written as code, kept the
cliff between 1.85 and 1.9 um but read tplh 9.01 / 4.91 ns and tphl 7.42 / 4.29 ns at 1.9 /
2.0 um, and both edges missed at 1.85 um; the table above is R2's, without them.

## 3. Taper and node capacitances (tt, 27 C, from R4's 1.66 fF/um of gate and 1.31 fF/um of drain)

| node | loads | capacitance | driven by | effective fan-out |
|---|---|---|---|---|
| X | stage 1 gate 3 um, MP2 gate 1 um, drains 5 um | 13 fF | MN1 4 um / MP1 1 um | - |
| Y | MP1 gate 1 um, drains 5 um | 8 fF | MN2 4 um / MP2 1 um | - |
| S1 | stage 2 gate 12 um, drains 3 um | 24 fF | stage 1 (5.0 fF input) | 4.8 |
| S2 | stage 3 gate 48 um, drains 12 um | 95 fF | stage 2 (20 fF input) | 4.8 |
| OUT | cload 1200 fF, drains 48 um | 1263 fF | stage 3 (80 fF input) | 15.8 |

## 4. Delays, transitions and current: hand against ngspice

Stage delay t = C x (VDDH / 2) / I; 10-90% transition t = 0.8 x C x VDDH / I, with I the
saturation current of the driving device at full gate drive (section 1).

| figure | hand | ngspice (R1) | ngspice / hand |
|---|---|---|---|
| tplh, tt, 27 C, 1.8 V / 3.3 V: X falls 0.079 ns (405 uA - 135 uA into 13 fF), S1 rises 0.125 ns, S2 falls 0.113 ns, OUT rises 0.411 ns | 0.73 ns | 0.883 ns | 1.21 |
| tphl, same point: Y falls 0.049 ns (270 uA into 8 fF), X rises 0.143 ns (MP1, 150 uA), S1 falls 0.114 ns, S2 rises 0.124 ns, OUT falls 0.376 ns | 0.81 ns | 0.987 ns | 1.22 |
| skew, same point | 0.08 ns | 0.104 ns | 1.3 |
| trise, same point (P 32 um, 5.07 mA, into 1263 fF) | 0.66 ns | 0.916 ns | 1.39 |
| tfall, same point (N 16 um, 5.54 mA) | 0.60 ns | 0.728 ns | 1.21 |
| trise, ss, 85 C, 3.0 V (3.47 mA) | 0.87 ns | 1.203 ns (VDDL 1.62 V) | 1.38 |
| tfall, ss, 85 C, 3.0 V (3.91 mA) | 0.77 ns | 0.943 ns (VDDL 1.62 V) | 1.22 |
| iavg, tt, 27 C, 3.3 V: (13 + 8 + 24 + 95 + 1263) fF = 1.40 pF x 3.3 V x 2 MHz | 9.26 uA | 9.12 uA (1.15 x cload x VDDH x f = 7.92 uA) | 0.98 |
| iavg, 3.6 V: 1.40 pF x 3.6 V x 2 MHz | 10.1 uA | 10.08 uA (ff, 85 C, 1.62 V) | 1.00 |

The constant-current transitions read 20 to 40% fast: they leave out the linear region
below VDS,sat and the finite edge that stage 2 gives stage 3. The current estimate's
drain term includes the crowbar charge measured in R4.

## 5. Schematic check of every row (R1, R5, R6)

| row | limit | worst on the schematic | at | margin |
|---|---|---|---|---|
| tplh | <= 5 ns | 1.196 ns | ss, 85 C, 1.62 V, 3.0 V | 3.80 ns |
| tphl | <= 5 ns | 1.306 ns | ss, 85 C, 1.62 V, 3.0 V | 3.69 ns |
| skew | <= 1 ns | 0.198 ns | fs, 85 C, 1.98 V, 3.0 V | 0.80 ns |
| trise | <= 2 ns | 1.203 ns | ss, 85 C, 1.62 V, 3.0 V | 0.80 ns |
| tfall | <= 2 ns | 0.947 ns | fs, 85 C, 1.98 V, 3.0 V | 1.05 ns |
| idle_high | <= 1000 nA | 5.46 nA | sf, 85 C, 1.98 V, 3.6 V | 995 nA |
| idle_low | <= 1000 nA | 2.62 nA | sf, 85 C, 1.98 V, 3.6 V | 997 nA |
| iavg | <= 20 uA | 10.08 uA | ff, 85 C, 1.62 V, 3.6 V | 9.92 uA |
| functional (40 samples, ss, 1.62 V, 9 points) | 1 in every sample | 1 in 360 of 360 runs | - | - |
| functional, nominal delay runs (not a row) | - | 1 at 135 of 135 points | - | - |
| parser_agree | <= 10 ps | not measured: the raw-file parser is not written yet | - | - |

Worst delays in the Monte Carlo (R1, ss, 1.62 V): tplh 1.206 ns, tphl 1.320 ns, skew
0.135 ns, trise 1.216 ns, tfall 0.949 ns, all at 85 C, VDDH 3.0 V.

Halved latch pull-down (2.0 um; R6, 135 points): tplh at most 2.40 ns and tphl at most
4.09 ns (both at fs, -40 C, 1.62 V, 3.6 V), so neither delay row catches the halving;
skew reaches 1.69 ns there, the one point outside its row. At the nine ss, 1.62 V points
the halved design gives tplh 1.28 to 1.67 ns and tphl 1.26 to 2.13 ns (R2 at each point):
the delay rows hold there.

## 6. Run time

ngspice alone, one core, on the schematic, each of the 135 decks of R1 re-run in turn:
delay bench 0.254 s a run on average, 0.364 s at most; power bench 0.282 s on average,
0.386 s at most. R1 as a whole (630 runs, two workers) took 99 s. The budget is 1 s a run
on the extracted netlist (ingressdrive: architecture, section 8), which has not been run.

## 7. After layout and extraction

Run R7: `.ci/run` on a clean clone with an empty HOME, on two cores (`taskset -c 0,1`),
2026-12-20; its `signoff run signoff/ls18to33.toml` simulates the Magic R and C extraction
of the layout (309.71 um^2, 54 fF and 1,067 resistors of wiring) at the 135 points, and the
Monte Carlo on it. Verdict SIGNOFF OPEN: every binding row below is met; parser_agree is
open on signoff/pending (its parser is not written yet).

| row | limit | worst after extraction | at | schematic (section 5) |
|---|---|---|---|---|
| tplh | <= 5 ns | 1.551 ns | ss, 85 C, 1.62 V, 3.0 V | 1.196 ns |
| tphl | <= 5 ns | 1.854 ns | ss, 85 C, 1.62 V, 3.0 V | 1.306 ns |
| skew | <= 1 ns | 0.372 ns | fs, 85 C, 1.98 V, 3.0 V | 0.198 ns |
| trise | <= 2 ns | 1.307 ns | ss, 85 C, 1.98 V, 3.0 V | 1.203 ns |
| tfall | <= 2 ns | 1.017 ns | fs, 85 C, 1.8 V, 3.0 V | 0.947 ns |
| idle_high | <= 1000 nA | 5.46 nA | sf, 85 C, 1.98 V, 3.6 V | 5.46 nA |
| idle_low | <= 1000 nA | 2.62 nA | sf, 85 C, 1.98 V, 3.6 V | 2.62 nA |
| iavg | <= 20 uA | 10.69 uA | fs, 85 C, 1.62 V, 3.6 V | 10.08 uA (two periods, before the bench was cut to one) |
| functional (40 samples, ss, 1.62 V, 9 points) | 1 | 1 in 360 of 360 | - | 1 in 360 of 360 |
| swing at 50 MHz, rise and fall (stretch) | >= 90 % | 100 % at all 135 points | - | not run |
| area (stretch) | <= 600 um^2 | 309.71 um^2 | - | - |

At the worst point extraction adds 0.35 ns to tplh and 0.55 ns to tphl. Their causes were
not separated by any run; the wiring's 54 fF and the resistance of the output PMOS's drain
columns (an estimate of about 33 ohm for the four in parallel, from the contacts Magic extracts) are the
likely ones.

## 8. The sizing step (`make size`)

### What it does

The hand estimate of sections 1 to 4 is code (`ingressdrive.estimate`, on the kit's per-um
figures of `src/ingressdrive/data/kit_figures.json`, written by `python -m
ingressdrive.kitfigures`). At tt, 27 C, 1.8 V / 3.3 V, 1.2 pF it gives tplh 0.732, tphl
0.847, trise 0.658, tfall 0.602 ns and iavg 9.28 uA against 0.910, 1.041, 0.918, 0.730 ns
and 9.26 uA simulated on the hand sizes' schematic (ratios 1.24, 1.23, 1.39, 1.21 and 1.00;
`tests/test_estimate.py`); its contention bound is 1.896 um for MP1 1 um (section 2: 1.9 um).
The schematic carries each device's junction areas (ad, as, pd, ps of one finger, from the
primitives' finger geometry, the values Magic extracts).

`make size` works in rounds:

1. It sweeps the starting sizes with `signoff sim` at every point of the delay, power,
   powerup and fast benches and the Monte Carlo, after extraction.
2. It takes as the inner set, by behaviour, each binding row's worst point and mismatch
   sample in that sweep. The flip check is added at the contention point (fs, -40 C, 1.62 V
   / 3.6 V, the slow-N/fast-P section found by current).
3. It runs a TPE search (Optuna, seed 1, 32 trials asked and told in batches of 4), whose
   first trial is the starting sizes. A candidate is rejected before it is drawn when the
   estimate says its latch cannot flip with a margin of 2, or its reset MDR cannot out-pull
   the latch PMOS MP2 by 1.5 at the contention point, or when its planned area exceeds
   360 um^2 (the area row's 600 um^2 less 40 %). Every other candidate is drawn by the
   primitives, extracted by `signoff extract`, and simulated at the inner points through
   spicelib (one runner and folder a worker, one thread a run), with the driving buffer
   extracted as signoff extracts it. The flip check runs the candidate's schematic with its
   latch pull-downs halved at the contention point, which must still switch, and its tplh
   is kept.
4. It sweeps the chosen candidate as in step 1. The worst point of each row that keeps less
   than 40 % margin joins the inner set for another round (at most 3). A clean sweep writes
   sizes.json. After the last round a result that meets every limit but not every margin
   would be written too, with its short rows in the record.

Searched, on a grid: the latch pull-downs (2 to 8 um in two fingers), the latch PMOS (0.42
to 2 um), the last chain stage's N and P (8 to 48 um and 16 to 96 um), the number of chain
stages (2 to 4), the taper between stages (2.5 to 6), MDR (0.42 to 2 um) and the sense
devices MDA/MDB (0.5 to 2 um at L 1 um). An odd chain hangs on X and an even one on Y, so that
OUT stays in phase with IN. Kept as they are: the input inverter, the detector's inverter,
keeper and capacitor (their margins are in the note "Power-up of ls18to33", section 3), and
every gate length of the signal path (0.5 um).

A candidate is feasible when every binding row of a measured figure keeps at least 40 % of
its limit at the inner points (delays at most 3.0 ns, skew 0.6 ns, transitions 1.2 ns, idle
currents 600 nA, iavg 12 uA, powerup_out 6 % and powerup_ivddh 600 nA), when `functional`
holds, and when the flip check and the estimate's rules hold. Among feasible candidates the
one of least worst ratio to its aim wins. The aims are delay 1.2 ns, skew 0.15 ns, 10-90 %
transition 0.8 ns, average VDDH current 1.10 x cload x VDDH x f and area 200 um^2. When no
candidate is feasible, the one of largest least margin wins, and sizes.json records
`"feasible": false`. parser_agree is not weighed, since its figure comes from the delay
bench's post script, which the sizing's runs do not call. Figures are rounded (1 ps, 0.01 nA, 0.001 uA) and sizes kept on
a 10 nm grid before Optuna sees them, and the earlier trial wins a tie.

The planned area is the floorplan's own arithmetic (`floorplan.plan`, 0.1 to 0.2 s a
candidate), which the drawing follows exactly. Run A1 drew every one of the 48 trials of run
S7 and found the planned and drawn areas equal within 0.0005 um^2, so they rank the trials
alike and put the same 13 over the cap. `tests/test_optimise.py` holds the planned area
within 10 % of the drawn one for the hand sizes, the sized cell and a cell with a three
times wider output stage.

### Rounds

| run | start | round | inner points | trials | best trial | objective | sweep of its result |
|---|---|---|---|---|---|---|---|
| S0 (before the reset rule; stopped in its second round) | hand | 1 | 10 | 32 | 30 | 1.853 | powerup_out_mismatch failed: 30.8 % at fs, 85 C, 1.8 V / 3.3 V, sample 29 (MDR 0.46 um against MP2 0.86 um) |
| S1 (aims only, delays within 90 % of their rows) | hand | 1 | 10 | 32 | 30 | 2.200 | every row met |
| S7a (margin first) | S6 sizes | 1 | 11 | 48 | 34 | 2.960 | every row with at least 40 % margin |
| S7 (margin first) | S7p's start | 1 | 10 | 48 | 23 | 1.673 | every row with at least 40 % margin |
| S8 (margin first) | S7p's start | 1 | 10 | 32 | 23 | 1.673 | every row with at least 40 % margin |
| S10 (margin first, the cell) | S7p's start | 1 | 10 | 32 | 23 | 1.673 | every row with at least 40 % margin |

S0 is finding T2-3 of the design review met in practice: the search shrank the detector's
reset, which loads Y, until a mismatch sample failed. S1 added the estimate's reset rule
(1.5; the hand sizes give 1.84, S0's choice 0.99).

S7a started from the S6 sizes, which keep only 13 % margin on trise. Four of its 48 trials
were feasible, and the best had skew 0.444 ns. Its search settled on three-stage chains. A
few candidates were then run by hand at the same inner points (run S7p), and chains of four
stages hung on Y did better. On X, OUT's rising edge waits for X to fall alone and its
falling edge for INB, Y and then X, so the wide output PMOS that the rise time needs opens
the skew. On Y, each edge waits for two steps (X then Y, or INB then Y), and the skew stays
small. S7 and S8 start from one of them (output stage 20 / 40 um, four stages, taper 3.5,
least margin 44 %, objective 2.09), and their search found trial 23 (16 / 42 um, taper 3.75,
latch pull-downs 4.0 um against 3.3 um), objective 1.673.
S8 differs from S7 only in its trial count (section "Cost of the loop"), and its first 32
trials are those of S7, line for line. S10 repeated S8 with the powerup bench's finer hold
step and wrote the same sizes.json, byte for byte. When the powerup bench's ramps became
single segments, the same search from the same start chose the same inner set and trial 23
again, and its record differs from S10's in the margins of powerup_out and
powerup_out_mismatch alone (0.9125 against 0.9119), so that record is now the cell's (run M1
of the note "Cost of sign-off").

### Hand, previous and margin-first cell after extraction

Worst of the 135 points (and of the mismatch samples) after extraction, with its margin to
the limit. The hand sizes were swept by run H1, the previous cell (the S1 sizes, which S5
and S6 kept) by the first sweep of S7a, and the margin-first cell by the last sweep of S10.
The hand and previous cells' power-up rows were run again with the 5 us hold step (run H2).
All three use the present floorplan and benches (`signoff sim` of the four benches, the
decks of the sign-off run). The point of each worst figure is given for the margin-first
cell.

| row | limit | hand sizes | previous (S1 sizes) | margin first (S10) |
|---|---|---|---|---|
| tplh | at most 5 ns | 1.578 ns, 68 % | 1.731 ns, 65 % | 2.007 ns, 60 % (ss, 85 C, 1.62 / 3.0 V) |
| tphl | at most 5 ns | 1.899 ns, 62 % | 1.868 ns, 63 % | 1.874 ns, 63 % (same point) |
| skew | at most 1 ns | 0.374 ns, 63 % | 0.212 ns, 79 % | 0.191 ns, 81 % (sf, 85 C, 1.98 / 3.0 V) |
| trise | at most 2 ns | 1.335 ns, 33 % | 1.747 ns, 13 % | 1.039 ns, 48 % (ss, 85 C, 1.8 / 3.0 V) |
| tfall | at most 2 ns | 1.043 ns, 48 % | 1.104 ns, 45 % | 1.037 ns, 48 % (same point) |
| idle_high | at most 1000 nA | 8.31 nA | 7.75 nA | 8.31 nA (sf, 85 C, 1.98 / 3.6 V) |
| idle_low | at most 1000 nA | 3.24 nA | 3.24 nA | 4.40 nA (sf, 85 C, 1.62 / 3.6 V) |
| iavg | at most 20 uA | 10.63 uA, 47 % | 10.47 uA, 48 % | 10.95 uA, 45 % (ff, 85 C, 1.62 / 3.6 V) |
| functional, 360 samples | 1 | 1 in every sample | 1 in every sample | 1 in every sample |
| powerup_out | at most 10 % | 0.85 % | 0.77 % | 0.98 % (fs, -40 C, 1.62 / 3.0 V) |
| powerup_out_mismatch, 240 samples | at most 10 % | 1.03 % | 0.86 % | 1.01 % (fs, 85 C, 1.8 / 3.3 V, sample 20) |
| powerup_ivddh | at most 1000 nA | 2.70 nA | 2.68 nA | 3.85 nA (sf, 85 C, 1.62 / 3.6 V) |
| swing at 50 MHz, rise and fall (stretch) | at least 90 % | 100 % | 100 % | 100 % at every point |
| area (stretch) | at most 600 um^2 | 296.7 um^2 | 272.9 um^2 | 328.8 um^2 |
| least margin of a measured row | at least 40 % | 33 % (trise) | 13 % (trise) | 45 % (iavg) |
| extraction penalty at the worst delay point (ss, 85 C, 1.62 / 3.0 V) | - | tphl 1.400 to 1.899 ns, +36 % | tphl 1.384 to 1.868 ns, +35 % | tplh 1.424 to 2.007 ns, +41 % |

The penalty row is run X1: the delay bench at that point by `signoff sim ... delay --corner
ss --samples 0 --at temp=85 --at vdd=1.62 --at vddh=3.0`, once with `--schematic` and once
on the extracted layout, for each of the three cells.

The margin-first cell meets every binding row with at least 45 % margin at every point. Its
aims at the inner points are delay 2.007 ns, skew 0.176 ns, transition 1.039 ns, iavg 1.267 x
cload x VDDH x f and area 328.8 um^2 (objective 1.673, from the delay). None of the aims is
reached:

* The delay aim (1.2 ns) is out of reach with the extraction's penalty alone. The schematic
  takes 1.42 ns at the slow point, where the latch pull-down has only VDDL 1.62 V on its gate
  at ss and 85 C, and extraction adds 41 %.
* The skew (0.176 ns) is within 17 % of its aim, and the transition (1.04 ns) within 30 %.
  A faster edge costs area and current, since iavg is already the row of least margin (45 %).
* The area (328.8 um^2) is bound by the detector's column and by the wider output stage,
  which the transitions' margin needs.

### The trade-off the trials found (S1, feasible trials not bettered in all five figures)

| trial | objective | delay | skew | transition | iavg / CVf | area | last stage N / P | taper |
|---|---|---|---|---|---|---|---|---|
| 30 (chosen) | 2.200 | 1.945 ns | 0.227 ns | 1.760 ns | 1.209 | 477.6 um^2 | 15 / 24 um | 3.75 |
| 22 | 2.201 | 1.977 | 0.273 | 1.761 | 1.210 | 473.1 | 14.5 / 24 | 4.0 |
| 29 | 2.273 | 2.016 | 0.341 | 1.360 | 1.234 | 494.9 | 17 / 31 | 5.0 |
| 24 | 2.300 | 2.041 | 0.345 | 1.568 | 1.220 | 481.7 | 15.5 / 27 | 4.75 |
| 0 (hand) | 2.747 | 1.964 | 0.412 | 1.311 | 1.240 | 486.2 | 16 / 32 | 4.0 |
| 10 | 4.180 | 2.105 | 0.627 | 1.148 | 1.271 | 520.5 | 14.5 / 43 | 4.25 |

(figures at the inner points, the worst of them; 15 of the 32 trials were feasible, and 8
more not bettered in all five are in `build/size/search/round1/trials.csv` of the run.)
Skew and transition pull against each other through the output PMOS: a wide one (43 um)
gives a fast rise and a large skew, a narrow one (24 um) the reverse, since the rising edge
of OUT is the one that waits for the latch's slower side. Trial 30 was chosen because the
objective is the largest ratio to a target: it lowers the worst ratio (skew, 2.75) to 2.20
(transitions), keeping trise 0.24 ns inside its 2 ns row at the slowest point. A different
weighting would pick trial 29 (transitions 1.36 ns, skew 0.341 ns).

### The planted fault `halve_latch_pulldown`

`tests/faults/halve_latch_pulldown.patch` halves each finger of the latch pull-downs in
sizes.json (generated by `tests/faults/make_halve_latch_pulldown.py`), and the schematic and
layout are rebuilt from it. Nothing is re-optimised. The sizing's flip check runs the same
halved cell on its schematic at the contention point, and sizes.json records its tplh
(`halved_tplh_ns`).

| cell | latch pull-downs, halved | halved tplh at fs, -40 C, 1.62 / 3.6 V |
|---|---|---|
| S1 sizes, first floorplan (run S2) | 4.0 to 2.0 um | 6.71 ns after extraction, caught |
| S1 sizes, compact floorplan with source rails (note "Cost of sign-off", run C2) | 4.0 to 2.0 um | 4.506 ns after extraction, not caught |
| margin first (S8 and S10) | 4.0 to 2.0 um, against a latch PMOS of 0.84 um | 1.517 ns on the schematic (flip check), 1.510 ns by `signoff sim --schematic` (run F1), 2.221 ns after extraction (runs F1 and S9), the worst of its 135 points, not caught |

With the margin-first sizes the halved cell switches well inside the 5 ns row. Its halved
pull-downs (2.0 um) face a latch PMOS of 0.84 um where the S1 sizes had 1.02 um, so by the
estimate the halved latch keeps a flip margin of 1.26 where the S1 sizes kept 1.03 (2.51 and
2.07 unhalved). The fault is not caught, and it stands on signoff/pending under its
locked row with these figures. The design was not weakened to catch it.

### On the compact floorplan and with the source rails (runs S5 and S6)

The floorplan of the note "Floorplan of ls18to33_c1p2" and then the supply network and the
shorter benches of the note "Cost of sign-off" changed what every trial computes, so `make
size` was run again each time (S5, 26 min on 8 cores; S6, 7 min 46 s on 6 cores), starting
from the S1 sizes. Both kept those sizes, with the record renewed (S6: objective 2.184,
transitions 1.747 ns, delay 1.868 ns, skew 0.212 ns, area 272.9 um^2).

### Cost of the loop

The trial count is set by the replay's time in CI, at most 5 minutes on 2 workers. On this
machine the 48 trials of S7 replayed in 186 s on 2 workers (`taskset -c 0,1 make
SIZE_JOBS=2`), of which 17 trials were simulated. CI's machine ran the replay of turn 4 1.65
times slower than this one (436 s against 264 s), so 48 trials would take about 5 minutes
there. S8 keeps 32 trials: 9 are simulated, 12 are rejected by the estimate's rules and 11 by
the area cap, and the replay took 116 s on 2 workers here. The first 32 trials of a
search do not depend on the trial count, so S8 found the same cell as S7. The planned area is
the cheaper evaluation that buys trials: without it the 11 candidates over the cap would be
drawn, extracted and simulated, about 11 s each on 2 workers here.

`make size` took 10 min 53 s for S8 and 10 min 22 s for S10 on 6 workers (`taskset -c 2-7
make size SIZE_JOBS=6`): two sweeps of about 5 minutes each and about 70 s of search.

### Same sizes on every run

`make` replays the search from the record in sizes.json (base sizes, inner set, seed 1,
batch 4, 32 trials) into build/sizes/ls18to33.json without a sweep, and the sign-off run's
`[[rebuilt]]` compares the two byte for byte. CI prints the replay's time on each run.
`tests/test_optimise.py::test_same_bytes_with_one_worker_and_two` repeats a 4-trial search
with one worker and with two and compares the written text.

Not run: more seeds; a search over the input inverter, the detector's inverter, keeper and
capacitor, or the gate lengths; an estimate of the wiring capacitance (the loop extracts
instead).

## 9. Other loads: ls18to33_c0p5 and ls18to33_c5p0

The load is an input of the sizing. `make size CELL=ls18to33_c0p5` and `make size
CELL=ls18to33_c5p0` size the cell for 0.5 pF and 5 pF against their locked limits files,
each with its own first sweep and inner set. Each starts from the central cell's sizes with
stage k of its n-stage chain scaled by (load / 1.2 pF)^(k/n). The searched ranges of the
output stage scale with the load (8 to 48 um of N and 16 to 96 um of P at 1.2 pF), and the
chain may take one more stage for each factor of 4 of load above 1.2 pF (up to 5 stages at
5 pF). The area cap is each file's area row less 40 % (360 um^2 at 0.5 and 1.2 pF, 900 um^2
at 5 pF). Everything else is the central cell's sizing of section 8, and the replay of the
central cell in CI is byte for byte what it was (run L9).

| run | what was run |
|---|---|
| L0 | `taskset -c 4,5 make size CELL=ls18to33_c0p5 SIZE_JOBS=2` from the central cell's sizes scaled to 0.5 pF: 26.6 min |
| L5a, L5b | `taskset -c 6,7 make size CELL=ls18to33_c5p0 SIZE_JOBS=2` (95.8 min), and the same sizing by `taskset -c 2,3 python -m ingressdrive size ls18to33 --cell ls18to33_c5p0 --search --out build/size_det/ls18to33_c5p0.json --work build/size_det -j 2` at the same time |
| L0s, L5s | `signoff run signoff/ls18to33_c0p5.toml -j 4` and `signoff run signoff/ls18to33_c5p0.toml -j 6`, each after `make CELL=...` |
| L9 | the central cell's replay after the sizing code was split by job and took the load (`python -m ingressdrive size ls18to33 --replay -j 2`): byte for byte the committed sizes.json |
| E5 | `ingressdrive.estimate` against the delay bench on the schematic at tt, 27 C, 1.8 / 3.3 V, at 1.2 and 5 pF (a scratch script, not committed) |

Each sizing took one round, and its last sweep kept at least 40 % margin on every measured
row at every point and sample.

| cell | load | chain | output stage N / P | latch N / P | reset MDR | best trial | least margin | area |
|---|---|---|---|---|---|---|---|---|
| ls18to33_c0p5 (L0) | 0.5 pF | 4 stages on Y | 9.0 / 15.0 um | 4.2 / 1.04 um | 1.98 um | 19 of 32 | 40.4 % (iavg) | 269.7 um^2 |
| ls18to33_c1p2 (S10) | 1.2 pF | 4 stages on Y | 16.0 / 41.9 um | 4.0 / 0.84 um | 1.78 um | 23 of 32 | 45.2 % (iavg) | 328.8 um^2 |
| ls18to33_c5p0 (L5a) | 5 pF | 4 stages on Y | 66.5 / 173.8 um | 4.0 / 0.84 um | 1.78 um | 0 of 32 (the start) | 44.9 % (trise) | 627.0 um^2 |

Worst of every point and sample after extraction, with its margin, from each cell's sign-off
run (L0s, the central cell's run on commit 19d2d58, L5s):

| row | limit | ls18to33_c0p5 | ls18to33_c1p2 | ls18to33_c5p0 |
|---|---|---|---|---|
| tplh | at most 5 ns | 1.872 ns, 63 % | 2.007 ns, 60 % | 2.422 ns, 52 % |
| tphl | at most 5 ns | 1.699 ns, 66 % | 1.874 ns, 63 % | 2.087 ns, 58 % |
| skew | at most 1 ns | 0.229 ns, 77 % | 0.191 ns, 81 % | 0.383 ns, 62 % |
| trise | at most 2 ns | 1.159 ns, 42 % | 1.039 ns, 48 % | 1.103 ns, 45 % |
| tfall | at most 2 ns | 0.784 ns, 61 % | 1.037 ns, 48 % | 1.073 ns, 46 % |
| idle_high | at most 1000 nA | 5.89 nA, 99 % | 8.31 nA, 99 % | 22.54 nA, 98 % |
| idle_low | at most 1000 nA | 3.80 nA, 100 % | 4.40 nA, 100 % | 6.59 nA, 99 % |
| iavg | at most 8.25 uA / at most 20 uA / at most 82.5 uA | 4.94 uA, 40 % | 10.95 uA, 45 % | 43.72 uA, 47 % |
| functional, 360 samples | at least 1 | 1 in every sample | 1 in every sample | 1 in every sample |
| powerup_out | at most 10 % | 0.98 %, 90 % | 0.98 %, 90 % | 1.02 %, 90 % |
| powerup_out_mismatch, 240 samples | at most 10 % | 0.98 %, 90 % | 1.01 %, 90 % | 1.22 %, 88 % |
| powerup_ivddh | at most 1000 nA | 3.26 nA, 100 % | 3.85 nA, 100 % | 6.04 nA, 99 % |
| parser_agree | at most 10 ps | 0.0096 ps, 100 % | 0.0094 ps, 100 % | 0.0094 ps, 100 % |
| swing_rise_50mhz (stretch) | at least 90 % | 100 % at every point | 100 % at every point | 100 % at every point |
| swing_fall_50mhz (stretch) | at least 90 % | 100 % at every point | 100 % at every point | 100 % at every point |
| area (stretch) | at most 600 / 600 / 1500 um^2 | 269.7 um^2 | 328.8 um^2 | 627.0 um^2 |
| verdict | | SIGNOFF PASS | SIGNOFF OPEN (the planted fault alone) | SIGNOFF PASS |
| sign-off run, wall time and core-seconds | | 328 s on 4 cores, 1,254 | 734 s of CI's sign-off stage on 2 cores (run C3 of the note "Cost of sign-off") | 875 s on 6 cores, 5,129 |

Together the two runs took 6,383 core-seconds, where the plan's budget would give both
cells 1,000 in CI, so they stay out of CI. Most of it is the 5 pF cell's power-up runs, about
8 s each on one core.

Why these sizes:

* At 0.5 pF the output stage needs less than half the central cell's width, and the search
  kept four stages on Y, with 4.2 um of latch pull-down against a 1.04 um PMOS (a flip
  margin of 2.13 by the estimate, 2.51 in the central cell). Its binding row is
  iavg, whose limit (8.25 uA) is 2.5 x cload x 3.3 V x 2 MHz. At its worst point (fs, -40 C,
  1.62 / 3.6 V) the cell draws 4.94 uA, of which the load's own charge is 3.6 uA, so the
  cell's nodes have about 1.3 uA where 60 % of the row allows 4.95 uA in all. Trise keeps
  42 %.
* At 5 pF the scaled start (66.5 / 173.8 um, taper 5.25) was already feasible, and no trial
  beat it. Its objective is the area's ratio to the 200 um^2 aim (3.13). Of the 23 trials
  simulated, the smaller ones (545 to 603 um^2) kept only 26 to 38 % margin on the
  transitions, and the five feasible trials with a fifth stage took 648 to 717 um^2.
* The aims are reached at no load. At 0.5 pF the delay is 1.87 ns against 1.2 ns, at 5 pF the
  area is 627 um^2 against 200 um^2.

The two sizings of the 5 pF cell, L5a and L5b, wrote the same sizes.json, byte for byte. The one-and-two-worker test
(`tests/test_optimise.py::test_same_bytes_with_one_worker_and_two`) runs at 1.2 and 5 pF.

Second opinions at tt, 27 C, 1.8 / 3.3 V (run E5, and the sign-off runs for iavg):

| figure | hand (`ingressdrive.estimate`) | simulated | ratio |
|---|---|---|---|
| ls18to33_c5p0 tplh, schematic | 1.020 ns | 1.271 ns | 1.25 |
| ls18to33_c5p0 tphl | 0.952 ns | 1.200 ns | 1.26 |
| ls18to33_c5p0 trise | 0.510 ns | 0.733 ns | 1.44 |
| ls18to33_c5p0 tfall | 0.610 ns | 0.741 ns | 1.22 |
| ls18to33_c1p2 tplh, tphl, trise, tfall | 0.849, 0.835, 0.508, 0.608 ns | 1.044, 1.037, 0.719, 0.730 ns | 1.23, 1.24, 1.42, 1.20 |
| iavg, ls18to33_c0p5 (cload x VDDH x f 3.30 uA) | 4.14 uA | 4.39 uA after extraction | 1.06 |
| iavg, ls18to33_c1p2 (7.92 uA) | 9.60 uA | 9.88 uA | 1.03 |
| iavg, ls18to33_c5p0 (33.0 uA) | 38.98 uA | 39.43 uA | 1.01 |

The estimate reads fast by the same ratios at 5 pF as at 1.2 pF (1.2 to 1.4, section 8), so
its leaving out of the linear region and of the edges between stages does not grow with the
load. The hand iavg is the switched nodes' charge (X, Y, the chain and OUT with its load) at
VDDH and 2 MHz; the simulated one is a few percent higher, which is the crowbar current of
the stages while their inputs pass through the middle.

