# Sizing of ls18to33_c1p2: hand CV/I estimate and schematic check

The hand-chosen sizes of the central cell (1.2 pF load) are kept as they stand: on the
schematic, every binding row holds at all 135 points with wide margins (table 5). The
latch pull-down is 2.1 times the width below which the latch does not flip at the
contention point (table 2). No optimiser has run yet. Nothing here comes from a layout or
from extraction.

## Sizes

| device | W (one finger) | fingers | total W | L |
|---|---|---|---|---|
| input inverter N / P (01v8) | 1.0 um / 2.0 um | 1 / 1 | 1.0 um / 2.0 um | 0.15 um |
| latch pull-downs MN1, MN2 (g5v0d10v5) | 2.0 um | 2 | 4.0 um | 0.5 um |
| latch PMOS MP1, MP2 (g5v0d10v5) | 1.0 um | 1 | 1.0 um | 0.5 um |
| chain stage 1 N / P, on X | 1.0 um / 2.0 um | 1 / 1 | 1.0 um / 2.0 um | 0.5 um |
| chain stage 2 N / P | 2.0 um / 4.0 um | 2 / 2 | 4.0 um / 8.0 um | 0.5 um |
| chain stage 3 N / P, drives OUT | 4.0 um / 4.0 um | 4 / 8 | 16.0 um / 32.0 um | 0.5 um |

The VDDL-absent detector added since (devices MDA to MDR) is sized in the note "Power-up of
ls18to33"; nothing in this note covers it.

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
