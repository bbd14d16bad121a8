# Sizing of ls18to33_c1p2: hand CV/I estimate, schematic check and the sizing step

Sections 1 to 7 are the hand sizing of the central cell (1.2 pF load): the estimate behind
the hand-chosen sizes, their schematic check and their figures after layout and extraction.
Those sizes are kept, as `tests/cases/sizes/ls18to33_hand.json`, and are the first trial of
the sizing step. Section 8 is the sizing step, `make size`, whose result the cell now has
(designs/ls18to33/sizes.json): a seeded search over the drawn and extracted candidate that
brought the skew from 0.412 to 0.227 ns at the cost of a slower rise (1.311 to 1.761 ns),
every row still met after extraction at every point.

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
The schematic now carries each device's junction areas (ad, as, pd, ps of one finger, from
the primitives' finger geometry, the values Magic extracts).

`make size` (run S1, `make size SIZE_JOBS=8`, 14 min 21 s on 8 cores):

1. sweeps the starting sizes (the hand sizes) with `signoff sim` at every point of the
   delay, power, powerup and fast benches and the Monte Carlo, after extraction;
2. takes as the inner set, by behaviour, each binding row's worst point and mismatch sample
   in that sweep (10 points: delay at ss, 85 C, 1.62 V / 3.0 V, at fs, 85 C, 1.62 and
   1.98 V / 3.0 V, and at ss, 85 C, 1.62 V / 3.6 V sample 40; power at fs, 85 C, 1.62 V /
   3.6 V and sf, 85 C, 1.62 and 1.98 V / 3.6 V; powerup at fs, 85 C, 1.98 V / 3.0 V, at sf,
   85 C, 1.98 V / 3.6 V, and at fs, 85 C, 1.8 V / 3.3 V sample 16), plus the flip check at
   the contention point (fs, -40 C, 1.62 V / 3.6 V, the slow-N/fast-P section found by
   current);
3. runs a TPE search (Optuna, seed 1, 32 trials asked and told in batches of 4). The first
   trial is the hand sizes. A candidate that the estimate says cannot flip the latch with a
   margin of 2, or whose reset MDR cannot out-pull the latch PMOS MP2 by 1.5 at the
   contention point, is rejected unsimulated (17 of 32). Each other candidate is written as
   a schematic and drawn by the primitives, extracted by `signoff extract`, and simulated at
   the inner points through spicelib (SimRunner, ngspice, one runner and folder a worker,
   one thread a run), with the driving buffer extracted as signoff extracts it; the flip
   check runs the candidate's schematic with its latch pull-downs halved, which must still
   switch. Layout parasitics are thus inside the loop by extraction, not by an estimate;
4. sweeps the best candidate as in step 1; a failing point or sample would join the inner
   set for another round (at most 3), and only a clean sweep writes sizes.json.

Searched, on a grid: the latch pull-downs (total width 2 to 8 um, two fingers), the latch
PMOS (0.42 to 2 um), the last chain stage's N and P (8 to 24 um in 4 fingers, 16 to 48 um in
8 fingers), the taper (3 to 6, each earlier stage smaller by it), MDR (0.42 to 2 um) and the
sense devices MDA/MDB (0.5 to 2 um at L 1 um). Kept as they are: the input inverter, the
detector's inverter, keeper and capacitor (their margins are the note "Power-up of
ls18to33", section 3), and every gate length of the signal path (0.5 um).

Constraints: every binding row with a figure at the inner points (a delay row at 90 % of its
limit), the flip check, and the estimate's two rules. parser_agree is not weighed: no bench
prints its figure yet (it stands on signoff/pending). Objective: the largest ratio of a
figure to its target, worst over the inner points: delay 1.2 ns, skew 0.15 ns, 10-90 %
transition 0.8 ns, average VDDH current 1.10 x cload x VDDH x f, area 300 um^2 with the
guard rings. Figures are rounded (1 ps, 0.01 nA, 0.001 uA) and sizes kept on a 10 nm grid
before Optuna sees them; the best is the feasible trial of least objective, the earlier on
a tie.

### Rounds

| run | round | inner points | best trial | objective | sweep of its result |
|---|---|---|---|---|---|
| S0 (a first `make size`, before the reset rule; stopped in its second round) | 1 | 10 | 30 | 1.853 | powerup_out_mismatch failed: 30.8 % at fs, 85 C, 1.8 V / 3.3 V, sample 29 (MDR 0.46 um against MP2 0.86 um) |
| S0 | 2 | 11 (with that sample) | 20 | 2.103 | not run: S0 was stopped, since its best had MDR 0.5 um against MP2 1.0 um |
| S1 | 1 | 10 | 30 | 2.200 | every row met at every point and sample |

S0 is the finding of the design review of the plan, turn 2, finding T2-3, met in practice:
the search shrank the detector's reset, which loads Y, until a mismatch sample failed.
S1 added the estimate's reset rule (1.5; the hand sizes give 1.84, S0's choice 0.99).

### Hand-sized and sized cell after extraction

Worst of the 135 points (and of the mismatch samples) after extraction: the hand sizes in
S1's first sweep, the sized cell in S1's last sweep (both `signoff sim` of the four benches,
the same decks as the sign-off run).

| row or target | limit or target | hand sizes | sized (S1) |
|---|---|---|---|
| tplh | at most 5 ns | 1.604 ns (ss, 85 C, 1.62 / 3.0 V) | 1.793 ns (same point) |
| tphl | at most 5 ns | 1.964 ns (same) | 1.945 ns (same) |
| skew | at most 1 ns | 0.412 ns (fs, 85 C, 1.98 / 3.0 V) | 0.227 ns (same) |
| trise | at most 2 ns | 1.311 ns (ss, 85 C, 1.62 / 3.0 V) | 1.761 ns (ss, 85 C, 1.98 / 3.0 V) |
| tfall | at most 2 ns | 1.021 ns (fs, 85 C, 1.62 / 3.0 V) | 1.083 ns (fs, 85 C, 1.98 / 3.0 V) |
| idle_high | at most 1000 nA | 6.69 nA | 6.55 nA |
| idle_low | at most 1000 nA | 3.24 nA | 3.24 nA |
| iavg | at most 20 uA | 10.71 uA | 10.51 uA |
| functional, 360 samples | 1 | 1 in every sample | 1 in every sample |
| powerup_out | at most 10 % | 0.90 % | 0.87 % |
| powerup_out_mismatch | at most 10 % | 1.04 % | 1.01 % |
| powerup_ivddh | at most 1000 nA | 2.69 nA | 2.69 nA |
| swing at 50 MHz, rise and fall (stretch) | at least 90 % | 100 % | 100 % |
| area (stretch) | at most 600 um^2 | 486.2 um^2 | 477.6 um^2 |
| target: delay, max(tplh, tphl) | 1.2 ns | 1.964 ns | 1.945 ns |
| target: skew | 0.15 ns | 0.412 ns | 0.227 ns |
| target: transitions, max(trise, tfall) | 0.8 ns | 1.311 ns | 1.761 ns |
| target: iavg / (cload x VDDH x f), worst point | 1.10 | 1.239 | 1.217 |
| target: area | 300 um^2 | 486.2 um^2 | 477.6 um^2 |

The sign-off run on the sized cell (run S4, `signoff run signoff/ls18to33.toml -j 8`, 5 min
58 s on 8 cores) gave the same worst figures, the planted fault caught, and the verdict
SIGNOFF OPEN (7 passed; open: spec, for parser_agree alone, which stands on signoff/pending).

None of the five targets is reached. The area is bound by the detector's column (176 um^2,
note "Power-up of ls18to33", section 4) and by rings matched across each column (section 7's
floorplan remark); the delay by the extraction's wiring on X and Y (section 7).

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

The sized cell keeps the hand sizes' latch pull-downs (4.0 um in two fingers, flip margin
2.11 by the estimate). Halved (2.0 um; `tests/faults/halve_latch_pulldown.patch`, applied to
sizes.json, schematic and layout rebuilt, nothing re-optimised), it fails tplh (6.71 ns),
tphl (5.62 ns) and skew (1.09 ns) at fs, -40 C, 1.62 V / 3.6 V, the contention point, and no
other point of those rows (run S2: `signoff sim` of the delay bench at the 135 points on the
halved cell, extracted). At the nine ss, 1.62 V points the rows hold: tplh 2.41 to 4.39 ns,
tphl 2.23 to 3.55 ns. The `[[fault]]` entry therefore names `spec:tplh`, which it fails at
the contention point, not at ss, 1.62 V as "ingressdrive: architecture", section 6 asks.

### On the compact floorplan (run S5)

The floorplan of the note "Floorplan of ls18to33_c1p2" changes every trial's drawing, so the
record in sizes.json (the drawn area, the figures of the chosen trial, the inner set) no
longer matched what the replay finds, and `make size` was run again (run S5, `make size
SIZE_JOBS=8`, 26 min on 8 cores, starting from the S1 sizes). Its first sweep took 11 inner
points; the search's best was trial 0, the S1 sizes themselves, at objective 2.175
(transitions 1.740 ns, delay 1.861 ns, skew 0.212 ns, iavg 1.216 x cload x VDDH x f, area
272.9 um^2), and its last sweep met every row at every point and sample. The cell's sizes are
unchanged; only the record is new. On this floorplan the halved latch pull-down is no longer
caught (same note, section 6).

### With the source rails and the shorter benches (run S6)

The supply network and the shorter benches of the note "Cost of sign-off" change what every
trial computes, so `make size` was run again (run S6, `taskset -c 2-7 make size
SIZE_JOBS=6`, 7 min 46 s, starting from the S5 sizes). Its first sweep took 11 inner points,
and the search's best was again trial 0, the same sizes, at objective 2.184 (transitions
1.747 ns, delay 1.868 ns, skew 0.212 ns, iavg 1.212 x cload x VDDH x f, area 272.9 um^2). Its
last sweep met every row at every point and sample. The cell's sizes are unchanged and only
the record is new. The replay then took 134 s of trial loop on 2 workers, against 182 s
before the change, both on this machine.

### Same sizes on every run

`make` replays the search from the record in sizes.json (base sizes, inner set, seed 1,
batch 4, 32 trials) into build/sizes/ls18to33.json without a sweep, and the sign-off run's
`[[rebuilt]]` compares the two byte for byte. The replay on 2 workers (run S3, `make
SIZE_JOBS=2`, alone on the machine) wrote a file identical to S1's, found on 8 workers, in
264 s of trial loop; CI prints this time on each run.
`tests/test_optimise.py::test_same_bytes_with_one_worker_and_two` repeats a 4-trial search
with one worker and with two and compares the written text.

Not run: more trials or seeds (the trial count is set by the aim of 5 minutes on 2 cores);
a search over the input inverter, the detector's inverter, keeper and capacitor, or the gate
lengths; an estimate of the wiring capacitance (the loop extracts instead).
