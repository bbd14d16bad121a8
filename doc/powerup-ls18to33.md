# Power-up of ls18to33: a VDDL-absent detector holds OUT low

The landed cell had no defined state while VDDL was absent: with VDDH first, OUT rose to
VDDH at 8 of the 60 points of `powerup_out` and in 79 of 240 mismatch samples, and VDDH drew
up to 31 uA after the hold. A detector in the VDDH domain now senses that neither IN nor INB
is high, pulls the latch node Y low and keeps it there while VDDL is absent, with no static
current. After extraction the three power-up rows are met at all their points; every earlier
row is still met, at a cost of 0.11 ns of tphl, 0.04 ns of skew, about 1 nA of idle current
and 176.5 um^2 of area. The figures here are of the hand-sized cell of commit 0a5585c; the
sizing step has since resized the latch, the chain, MDR and the sense devices, and the sized
cell's power-up figures are in the note "Sizing of ls18to33_c1p2", section 8.

## Specification rows (signoff/ls18to33.limits.toml) and figures

Worst after Magic R+C extraction. "Before" is the cell of commit 02f3084 (no detector), run
P1; "after" is this cell in the sign-off run P2.

| row | limit | before (P1) | after (P2) |
|---|---|---|---|
| powerup_out: highest OUT through power-up in either order, 60 points | at most 10 % of VDDH | 100.59 % (sf, -40 C, 1.98 V / 3.0 V); 8 of 60 past | 0.90 % (fs, 85 C, 1.98 V / 3.0 V) |
| powerup_out_mismatch: the same, 40 samples at tt, sf, fs and -40, 85 C | at most 10 % | 100.60 % (tt, 85 C, sample 4); 79 of 240 past | 1.04 % (fs, 85 C, sample 16) |
| powerup_ivddh: VDDH current over the last 100 us of a 1.01 ms hold, VDDL absent | at most 1000 nA | 31403 nA (sf, -40 C, 3.6 V); 4 of 60 past | 2.69 nA (sf, 85 C, 1.98 V / 3.6 V) |

Before, per corner (P1): every point past the limit is at sf, at -40 C and 27 C (OUT at
100 %; at -40 C VDDH draws 28 to 31 uA at the end of the hold); the other four corners peak
at 4.9 % (ss). Mismatch samples past the limit: tt 85 C 19 of 40,
sf -40 C 36, sf 85 C 7, fs 85 C 17, tt and fs at -40 C none. With VDDL first, OUT stays
at or below 0.64 % of VDDH at every point and sample, before and after.

## Runs

| run | what was run |
|---|---|
| P1 | `signoff sim signoff/ls18to33.toml powerup -j 8` in a work tree of commit 02f3084 holding this commit's bench and configuration (the landed cell, extracted by signoff) |
| P2 | `signoff run signoff/ls18to33.toml -j 8`, the sign-off run as CI makes it, on this commit |
| P3 | `signoff run signoff/ls18to33.toml -j 8` in the work tree of P1: the landed cell's figures for every row |
| P4 | option A, studied on the landed cell's extracted netlist with devices added by net name (no wiring of their own), run with `signoff sim CONFIG powerup --schematic -j 8` and `signoff sim CONFIG delay power --schematic --samples 0 --corner ss,fs --at temp=-40,85 --at vdd=1.62 --at vddh=3.0,3.6 -j 8`, where CONFIG is a scratch copy of the configuration naming that netlist as the schematic (not committed); the same for the netlist with nothing added, as the control. `--schematic` also puts the kit's schematic of the driving buffer in place of its extracted netlist |
| P5 | `signoff sim signoff/ls18to33.toml detector --samples 0 --at temp=-40,27,85 --at vdd=1.62 --at vddh=3.0,3.6 -j 8`: the detector's margins at 30 points |
| P6 | as P5 with `--at temp=85 --at vddh=3.0,3.6 --at tramp=1m`, and with `--at temp=-40,27,85 --at vddh=3.0 --at tramp=10m`: VDDH ramps of 1 ms and 10 ms |
| P7 | sizes of the detector varied in designs/ls18to33/sizes.json by a scratch loop (not committed), each variant built by `make` and run as P5 at -40 C and 85 C with VDDH 3.6 V, and as P6 at 85 C, VDDH 3.0 V, with a 1 ms ramp |
| P8 | `signoff sim signoff/ls18to33.toml dropout --samples 0 --at temp=-40,27,85 --at vdd=1.62 --at vddh=3.0,3.6 -j 8`, on this cell and in the work tree of P1 |
| P9 | runs of single thick-oxide devices and of the detector's inverter on the kit's model lines (scratch decks, not committed): off-currents at VDS 3.3 V (DC); the gate capacitance of MDC (a 0.1 V gate ramp in 1 us, tt, 27 C); the inverter's switching point (DC, five corners, -40, 27 and 85 C, VDDH 1.0, 1.2 and 1.5 V), and at fs, 27 C, VDDH 1.0 V with the kit's mismatch switched on, 60 seeds |
| P10 | `signoff sim signoff/ls18to33.toml powerup --corner sf --samples 40 --at temp=85 --at vdd=1.8 --at vddh=3.3 --at tramp=1m -j 3`, and the same with `--corner fs`, on commit d81c23e (the sized cell, extracted by signoff), 2026-12-21: 1 ms ramps of both supplies, 40 mismatch samples at each corner. The two commands took 30 s each on 3 cores, and 81 and 82 core-seconds |
| P11 | `signoff sim signoff/ls18to33.toml powerup --corner sf,fs --samples 40 --at temp=85 --at vdd=1.8 --at vddh=3.3 --at tramp=T -j 3` for T of 1.5m, 2m, 3m and 5m, one command each, and the same with `--at vddh=3.0 --at tramp=1m`, on commit d81c23e, 2026-12-21. They took 58, 69, 79, 119 and 53 s on 3 cores and 162, 195, 226, 315 and 142 core-seconds, on a machine shared with other runs |
| P12 | `signoff sim signoff/ls18to33.toml powerup --corner sf,fs --samples 40 --at temp=85 --at vdd=1.8 --at vddh=3.3 --at tramp=T -j 2` for T of 1m and 1.5m, with the powerup bench's ramps drawn as single segments (note "Cost of sign-off", section 4), in the work tree of commit 7784720 with that change, 2026-12-21 |

## 1. The choices studied

The cell needs a state while VDDL is absent, and IN and INB are then both low, so neither
latch pull-down conducts. Three ways were considered.

| choice | how OUT is held low | power-up rows (P4 setting) | cost at the eight slow points (P4) | area |
|---|---|---|---|---|
| none (control: the landed cell) | by device balance and leakage only | 4 of 60 points and 43 of 240 samples past 10 %; 75.6 uA after the hold | tplh 1.545, tphl 1.852, skew 0.325 ns; iavg 10.69 uA | 309.7 um^2 |
| A: weak cross-coupled NMOS pair on X and Y (1.0/0.5 um on Y, 0.42/1.0 um on X), size imbalance only | the latch becomes a full CMOS latch biased to X high | 0 of 60 points; 3 of 240 samples past (all at fs, 85 C, up to 100.7 %) | tplh +0.00, tphl +0.05, skew +0.05 ns; iavg +0.03 uA | not drawn |
| A2: as A, with 2 um^2 of PMOS gate from X to VDDH and 2 um^2 of NMOS gate from Y to VSS | as A, with a capacitive push toward X high | 0 of 60, 0 of 240 (at most 0.81 %) | tplh +0.06, tphl +0.25, skew +0.18 ns; iavg +0.21 uA | not drawn |
| B (chosen): a VDDL-absent detector in the VDDH domain that pulls Y low (section 2) | Y held low by MDR while VDDL is absent | 0 of 60, 0 of 240 after extraction with its own layout (P2) | after extraction, worst of 135 points (P2 against P3): tplh +0.05, tphl +0.11, skew +0.04 ns; iavg +0.02 uA; idle currents +1.2 nA (IN high) and +0.6 nA (IN low) | 486.2 um^2 (+176.5) |
| C: an explicit enable from a power-on reset | a gate in the VDDH domain | not simulated | a sixth port and a reset from outside the cell; the specification's ports are IN OUT VDDL VDDH VSS | - |

The P4 figures of A and A2 leave out the wiring their devices would add, and use the kit's
schematic of the driving buffer; B's figures are after extraction of its own layout.

B was chosen over A2 for three reasons. Its margin does not sit in the signal path: A2
slows tphl by 0.25 ns and raises the skew by 0.18 ns, B by 0.11 and 0.04 ns. Its arming does
not depend on the latch's sizes, which the sizing step changes: the detector arms by its own
capacitor against its own small node (section 3). Its hold does: MDR must pull Y down
against the latch PMOS MP2 while VDDH ramps, and the sizing step's first round chose MDR
0.46 um against MP2 0.86 um, which failed one mismatch sample (note "Sizing of
ls18to33_c1p2", section 8); the power-up rows therefore stay in the sizing's loop with fixed
mismatch seeds (design review of the plan, turn 2, finding T2-3). And the electrode drive
needs a VDDL-absent detector of its own (architecture, section 3.2). Its cost
is area: the detector's column adds 176 um^2 to the 309.7 um^2 cell, within the 600 um^2 row.

## 2. The circuit

| device | role | W / L (fingers) |
|---|---|---|
| MDA, MDB (NMOS, gates IN and INB) | pull ABS low whenever VDDL is up, since one of IN and INB is then high | 1.0 / 1.0 um |
| MDN, MDP (NMOS, PMOS) | invert ABS to ABSB | 1.0 / 0.5 um, 0.42 / 1.0 um |
| MDK (PMOS, gate ABSB) | keeper: holds ABS at VDDH while ABSB is low | 0.42 / 4.0 um |
| MDC (PMOS, drain, source and body on VDDH, gate ABS) | couples ABS to VDDH while VDDH ramps | 4.0 / 1.0 um (2) |
| MDR (NMOS, gate ABS, drain Y) | holds Y low while ABS is high: X high, OUT low | 1.0 / 0.5 um |

All are g5v0d10v5 devices, the NMOS in one P-tap ring and the PMOS in one N-tap ring (the
column `detect` of the floorplan, between the input stage and the latch); MDC's drain columns
are strapped into its ring like sources. DRC and LVS are clean in the kit's decks (P2).

With VDDL up, ABS is low, ABSB high and MDK off: no static current, and MDR is off. With
VDDL absent, ABS is at VDDH, ABSB low and MDK on: again no static current. When VDDL comes
up, INB (IN low) or IN turns MDB or MDA on, which overcomes MDK, ABS falls, ABSB rises, MDK
turns off and MDR lets Y go.

## 3. Why it holds at every process, temperature and mismatch sample

Arming. While VDDH ramps with VDDL absent, every device is below threshold at first and ABS
sits where the capacitances put it: MDC gives 10.2 to 11.7 fF from ABS to VDDH near zero
bias (P9, tt, 27 C; 18.8 fF in inversion), against the gates of MDN and MDR and the drains
of MDA and MDB toward VSS. Measured (P5): ABS is at 62 to 99.5 % of VDDH when VDDH reaches 1.0 V, at
all 30 points, and at 99.8 % or more by 1.5 V, where ABSB is below 0.003 %. The inverter
MDN/MDP switches at 21 to 48 % of VDDH between 1.0 and 1.5 V (P9, over the five corners at
-40, 27 and 85 C), so at VDDH 1.0 V ABS leads the switching point at its own corner and
temperature by 19.4 % of VDDH or more (194 mV; least at fs, 27 C): the decision is set by a
capacitance ratio and by the inverter's skew, not by the balance of matched devices. Under
mismatch the switching point at fs, 27 C, VDDH 1.0 V spreads with a sigma of 1.36 % of VDDH
(60 seeds, P9; 41.3 to 48.0 %), so the lead is 14 sigma. The 240 mismatch samples of P2 all
hold OUT at or below 1.04 %.

Against leakage. MDC's coupling current is 3.1 to 4.2 nA on a 10 us ramp. The sense devices'
off-current at VDS 3.3 V is at most 30 pA each (L 1 um, sf, 85 C; P9, against 561 pA at L
0.5 um, the reason for their length), so a 10 us ramp has a margin of about 50. A 1 ms ramp
still arms at all five corners at 85 C (P6; with MDC halved it did not, P7); a 10 ms ramp
(VDDH 3.0 V) arms at -40 C and 27 C, but not at 85 C at four of five corners (P6), and
stands as a listed miss (tests/misses). The specification's ramps take 10 us.

Slow ramps under mismatch. The limit on the VDDH ramp is set with the row
powerup_out_mismatch at 85 C, 1.8 V / 3.3 V, on the sized cell of commit d81c23e: 40
samples at sf and at fs, with the bench's ramps (both supplies) stretched from 10 us by
`--at tramp=` (P10, P11). A ramp is within the limit when every one of the 80 samples holds
OUT at or below 10 % of VDDH.

| ramp | sf: worst OUT (sample) | sf: past 10 % | fs: worst OUT (sample) | fs: past 10 % |
|---|---|---|---|---|
| 1 ms (P10) | 2.132 % (20) | 0 of 40 | 0.614 % (20) | 0 of 40 |
| 1.5 ms (P11) | 22.15 % (25) | 3 of 40 | 0.596 % (22) | 0 of 40 |
| 2 ms (P11) | 22.08 % (25) | 4 of 40 | 0.595 % (22) | 0 of 40 |
| 3 ms (P11) | 100 % (18, 22, 25) | 7 of 40 | 17.70 % (7) | 2 of 40 |
| 5 ms (P11) | 100 % (9 samples) | 9 of 40 | 22.45 % (5) | 3 of 40 |
| 1 ms, VDDH 3.0 V (P11) | 2.602 % (20) | 0 of 40 | 0.668 % (20) | 0 of 40 |

The limit is 1 ms, the ramp that the cell's datasheet gave before from runs without
mismatch (P6). P10 and P11 ran the bench's earlier ramps of 50 steps. With the ramps drawn as
single segments, 1 ms again held every sample (worst 2.124 %, sf, sample 20) and 1.5 ms again
failed 3 samples at sf (worst 22.15 %, sample 25), with no fs sample past 0.61 % (P12). The
datasheet states the limit from P12. The first ramp past it is
1.5 ms, so the margin is thin. VDDH 3.0 V in 1 ms still holds, but its slope (3.0 V/ms) is
not far above that of 3.3 V in 1.5 ms (2.2 V/ms), which fails. The bench prints no
detector state, so the failures were read from the waveform of the VDDH-first run. In 16
of the 28 samples past the row, OUT follows VDDH up to 0.54 to 0.74 V (16 to 22 % of its
final level) and then falls to 0 V for the rest of the hold, so the detector arms late and
the state after power-up is right. The other 12, all at sf from 3 ms on, do not arm at all,
and OUT stays at VDDH through the hold until VDDL reaches 0.80 V and INB sets the latch.
Sample 20 at sf is the worst of those that hold, and its peak grows with the ramp (2.13 % at
1 ms, 8.71 % at 5 ms). With VDDL first no sample went past the row (at most 3.10 %, sf,
5 ms, sample 20).

Holding. Once ABSB is low, MDK conducts and holds ABS at VDDH for as long as VDDL is absent,
and MDR holds Y low with its gate at VDDH: no node is left to leakage. VDDH current after the
1.01 ms hold: at most 2.69 nA (P2).

Letting go. The sense devices (W/L 1) overcome the keeper (W/L 0.105) once VDDL reaches 0.97
to 1.38 V (P5, highest at fs, -40 C, VDDH 3.6 V), at least 0.24 V below the least VDDL of
1.62 V. With a 1 ms VDDH ramp at 85 C it lets go at 0.96 to 1.25 V (P6). In every
power-up run of P2 OUT follows IN once both supplies are up (the bench's out_on figures, at
least 99.99 % of VDDH).

Sizes tried (P7, after extraction): sense devices 1.0/0.5 um armed the detector on 1 ms ramps
at only two of five corners at 85 C (their leakage); 1.0/2.0 um armed it, but let go only at
up to 1.53 V; 0.5/1.0 um with a keeper of L 8 um let go at up to 1.34 V, with 4 um more of
keeper. The chosen 1.0/1.0 um with L 4 um lets go at up to 1.36 V with the inverter of
0.42/0.5 um both ways; making MDN 1.0 um wide and MDP 1.0 um long lowered the inverter's
switching point from up to 58 % to up to 48 % of VDDH (P9) at the cost of 0.02 V on the
letting-go voltage, at no area; it raised the least ABS at VDDH 1.0 V at fs, 85 C from 62 %
to 72 % (P7).

## 4. Costs

Worst of the 135 points after extraction (P3, the landed cell, against P2):

| row | limit | before | after |
|---|---|---|---|
| tplh | at most 5 ns | 1.551 ns | 1.604 ns |
| tphl | at most 5 ns | 1.854 ns | 1.964 ns |
| skew | at most 1 ns | 0.372 ns | 0.412 ns |
| trise | at most 2 ns | 1.307 ns | 1.311 ns |
| tfall | at most 2 ns | 1.017 ns | 1.021 ns |
| idle_high | at most 1000 nA | 5.46 nA | 6.69 nA |
| idle_low | at most 1000 nA | 2.62 nA | 3.24 nA |
| iavg | at most 20 uA | 10.69 uA | 10.71 uA |
| area (stretch) | at most 600 um^2 | 309.7 um^2 | 486.2 um^2 |

By reasoning, not by a separate run: the delay cost is the sense devices' gates on IN and
INB (1 um^2 each) and MDR's drain on Y; tphl, whose path runs through INB and Y, grows most.

## 5. VDDL dropout with IN high (no row)

VDDL falls to 0 V in 10 us with IN high, stays absent for 1 ms and returns (P8). OUT stays at
VDDH throughout at all 30 points, as it did without the detector: when IN and INB fall
together, nothing pulls ABS up (MDK is off), so the detector does not arm, and the latch
keeps X low on leakage. VDDH current over the last 100 us of the dropout: at most 6.75 nA
(5.47 nA without the detector), both at sf, 85 C. The cell therefore holds OUT low at
power-up but not after a dropout; the datasheet, once it exists, states both. The electrode
drive, whose electrodes must not stay high, needs a detector that arms on a dropout too (note
"Electrode drive edrive4", section 9).

## 6. The bench and its numerics

`benches/ls18to33/powerup.sp`: two runs of one circuit (one mismatch sample keeps its draw),
VDDH first with a 1.01 ms hold, then VDDL first; IN low, driven by a sky130_fd_sc_hd__buf_2 on
VDDL. trtol=1; each ramp is written as 50 steps whose corners are breakpoints, so the step is
at most 200 ns (1/50 of a ramp) within the ramps, and at most 1 us elsewhere. The hold
current is averaged over its last 100 us.

- A 50 ns maximum step everywhere agrees within 1 % at fs, 85 C, 1.98 V / 3.0 V on the
  schematic (`tests/test_powerup.py::test_a_quarter_of_the_step_agrees_within_1_percent`).
- On the landed cell (P1 against the same sweep with a 200 ns step throughout and single
  linear ramps), all 300 runs give the same verdict; the figures differ by at most 2.5 %
  (1.488 against 1.525 % at tt, -40 C, sample 24). At tt, -40 C, 1.62 V / 3.0 V on the
  extracted netlist with the kit's schematic buffer, OUT's peak reads 2.461 % with a 200 ns
  step throughout, 2.507 % at 50 ns, 2.511 % with this bench and 2.520 % with this bench at
  50 ns: the breakpoints bring it closer to the fine run than the uniform 200 ns step did.
- The peak and the hold current were read a second time from the written waveform (peak of
  the samples; trapezoidal average of i(vh) over 0.915 to 1.015 ms) and agree with the
  printed figures within 1e-6 and 1 % (`::test_figures_agree_with_a_reading_of_the_waveform`).
- Stand-ins whose OUT peaks at 10.3 % and 9.7 % of VDDH in either run read 10.3 and 9.7;
  stand-ins drawing 990 and 1010 nA read those within 0.1 %; a 1000 nA pulse over 10 of the
  100 us adds 100 nA to the average.
- One run takes 4.2 s on one core on the extracted netlist (P2's deck at tt, 27 C, 1.62 V /
  3.0 V, timed alone; 2.5 s of it in the two transients), against 5.7 s for a deck with a 200 ns
  step throughout (timed on the same point with the detector's earlier inverter sizes). The
  sign-off run's spec stage took 324 s on 8 cores (P2).

The landed cell's outcome depended even on the driving buffer's netlist: at sf, -40 C,
1.62 V / 3.6 V, OUT reached 100 % with the buffer extracted (P1) and 0.53 % with the kit's
schematic of the buffer (a scratch run of the same deck), with 31 and 76 uA after the hold.

## What was not run

Without mismatch, only ramps of 10 us, 1 ms and 10 ms were run. Under mismatch, only ramps of
1, 1.5, 2, 3 and 5 ms were run, at 85 C, sf and fs. No run has VDDH ramping while VDDL is
partly up. The detector bench has no row, so `signoff sim` draws no mismatch samples for it,
and the letting-go voltage under mismatch is not measured but rests on the 0.24 V margin.
Options A and A2 were not drawn with their own layout, and option C was not run.
