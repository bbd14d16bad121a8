# Electrode drive edrive4

The electrode drive lifts the front-end's one-hot mass select SEL[3:0] from VDDL to the four
electrode drives E[3:0] on VDDH, each into 1.2 pF, and lets only one electrode be up at a
time. Each channel is the central cell ls18to33_c1p2 as signed off, with one more device. A
small grant logic on VDDL in front of the channels grants one channel at a time. A channel is
granted only once every other channel's grant has been low for a hold time and its output is
sensed low. A detector on VDDH, armed by VDDL, resets every channel while VDDL is absent. The
block exists as a schematic (`views/edrive4/edrive4.spice`, written from
`designs/edrive4/sizes.json`), and every row of the specification is met on it at all 40
points and 80 mismatch samples (run E3). The layout comes next, so each row stands on
signoff/pending until it is judged after extraction.

| port | direction | domain | description |
|---|---|---|---|
| SEL0 to SEL3 | input | VDDL | one-hot mass select from sky130_fd_sc_hd logic; SEL[k] selects mass k+1 |
| E0 to E3 | output | VDDH | electrode drives, E[k] in phase with its grant |
| VDDL | supply | VDDL | 1.62 to 1.98 V |
| VDDH | supply | VDDH | 3.0 to 3.6 V |
| VSS | ground | both | common ground, p-substrate and every NMOS body |

## 1. Circuit

**Channel.** `edrive4_channel` (ports IN OUT VDDL VDDH VSS RST) holds the devices of
ls18to33_c1p2 at the sizes of `designs/ls18to33_c1p2/sizes.json`, folded as that cell's
floorplan folds them, with its coupled VDDL-absent detector kept. One thick NMOS, MRST
(1.78 / 0.5 um, as the detector's MDR), pulls Y low while RST is high, which holds E low. The
block instantiates this one subcircuit four times, and one detector drives the four RST
inputs (section 9).

**Grant logic.** Everything here is thin oxide on VDDL except the sense inverter. Per channel
k:

| net | function | devices (w / l, um) |
|---|---|---|
| L[k] | high when E[k] is sensed low: an inverter on VDDL with E[k] on both gates | thick oxide, N 0.42 / 0.5, P 0.84 / 0.5 |
| SB[k] | not SEL[k] | N 0.42 / 0.15, P 0.84 / 0.15 |
| D[k] | the hold: falls at once when G[k] rises, rises after G[k] falls through a weak PMOS into a MOS capacitor | N 1.0 / 0.15, P 0.42 / 4.0, capacitor PMOS 2.0 / 2.0 |
| RB[k] | NAND(D, L): low when channel k is released (k = 1 to 3) | N 0.84, P 0.84, l 0.15 |
| PB[k] | NAND(D, L, SB): low when channel k is released and not requesting (k = 0 to 2) | N 1.26, P 0.84, l 0.15 |
| GN[k] | NOR(SB[k], PB[j] for j < k, RB[j] for j > k) | N 0.42, P 1.68, l 0.15 |
| G[k] | GN[k] buffered twice, the channel's IN | N 0.42 / P 0.84, then N 1.0 / P 2.0, l 0.15 |

So G[k] is high only while SEL[k] is high and every other channel is released. A lower
channel's request withholds its release from the channels above it (PB carries SB), so two
requests that arrive together go to the lower index, and the logic has no loop that could
hold two grants. The logic holds no state, so it cannot power up wrong. With SEL one-hot, the
grant follows SEL after the old channel has been released.

The hold is what keeps a granted channel visible before its output rises (second review of
the plan, case 1). D[k] falls within a gate delay of any pulse on G[k], because MNH is a
1 um device against a 0.42 / 4 um pull-up, so a grant that is withdrawn before its channel
has risen still blocks every other grant for the hold time. The channel's latch needs a much
longer pulse than D[k] does to respond at all. The weak PMOS was sized by its length. At
L = 1 um the least hold was 2.0 ns, at 3 um 5.2 ns, and at 4 um 7.0 ns, at the fastest point
(ff, -40 C, VDDL 1.98 V), in scratch runs at seven points.

## 2. Timing of a hand-over

The grant bench (`benches/edrive4/grant.sp`, no row) moves SEL from channel 0 to channel 1 and
times each step, at the 40 points of the rows (run G1, schematic).

| figure | from | to | least | greatest |
|---|---|---|---|---|
| withdraw_ns | SEL1 at VDDL / 2 | G0 falls through VDDL / 2 | 0.187 (ff, -40 C, 1.98 V / 3.0 V) | 0.415 (ss, -40 C, 1.62 V / 3.6 V) |
| old_fall_ns | G0 falls | E0 falls through 10 % of VDDH | 1.119 (ff, -40 C, 1.98 V / 3.6 V) | 1.992 (ss, 85 C, 1.62 V / 3.0 V) |
| sensed_ns | G0 falls | L0 rises through VDDL / 2 | 1.184 (ff, -40 C, 1.98 V / 3.6 V) | 2.185 (ss, 85 C, 1.62 V / 3.0 V) |
| hold_ns | G0 falls | G1 rises through VDDL / 2 | 7.187 (ff, -40 C, 1.98 V / 3.6 V) | 17.29 (ss, 85 C, 1.62 V / 3.6 V) |
| new_rise_ns | G1 rises | E1 rises through 10 % of VDDH | 0.586 (ff, -40 C, 1.98 V / 3.6 V) | 1.109 (ss, 85 C, 1.62 V / 3.0 V) |
| dead_ns | E0 through 10 % | E1 through 10 % | 6.617 (ff, -40 C, 1.98 V / 3.0 V) | 16.48 (ss, 85 C, 1.62 V / 3.6 V) |
| sense_v | | E0 when L0 crosses VDDL / 2 | 0.023 V (sf, -40 C, 1.62 V / 3.6 V) | 0.455 V (fs, 85 C, 1.98 V / 3.0 V) |

At six of the 40 points, all with VDDL at 1.98 V, the sense inverter flips while E0 is still
above 10 % of VDDH (sense_v up to 0.455 V against 0.30 V at fs, 85 C). The sense alone would
then release the next channel too early, as finding 4 of the first design review predicted.
The hold outlasts the old channel's fall by at least 5.93 ns at every point.

## 3. Dead time by hand

The dead time of a hand-over is the hold, plus the new channel's delay from its grant to 10 %
of VDDH, less the old channel's delay from the withdrawal of its grant to 10 % of VDDH. From
the central cell's extracted figures (50 % delays and 10-90 % transitions, spec check Y1), the
old channel reaches 10 % about tphl + tfall / 2 after its input falls, and the new one about
tplh - trise / 2 after its input rises.

| point | old channel (ns) | new channel (ns) | hold, G1 (ns) | dead time by hand (ns) | dead_ns, E1 (ns) |
|---|---|---|---|---|---|
| ff, -40 C, 1.98 V / 3.0 V | 1.180 + 0.694 / 2 = 1.527 | 1.278 - 0.722 / 2 = 0.917 | 7.190 | 6.580 | 6.616 |

The hand figure is within 0.6 % of the bench's at the block's worst point, although the bench
runs the channels on the schematic and the hand figures are of the extracted cell. The sense
path alone, with no hold, would leave at the worst corners the new channel's least
delay to 10 % (about 0.79 ns, from tplh 1.094 ns and trise 0.613 ns at their least in Y1) plus
the logic's delay (withdraw_ns, 0.19 ns at least), against the old channel's fall from the
sense threshold to 10 %. At sense_v 0.455 V and VDDH 3.0 V that fall is about
(0.455 - 0.30) / 2.4 x tfall, 0.07 ns at tfall 1.04 ns, and the margin would be about 0.9 ns
before mismatch. The hold adds at least 7.19 ns, so no added delay is needed after the sense.
The least dead_ns under mismatch is 15.17 ns (ss, -40 C, 1.62 V / 3.0 V, sample 20, run E3).

## 4. Sequence

The sequence writer (`python -m ingressdrive sequence`) turns two committed tables into the
PWL sources of the benches and the marks that their post script reads. Each SEL change moves
the falling and the rising line at the same instant, over 0.1 ns, at the inputs of four
sky130_fd_sc_hd__buf_2 on VDDL.

The replay (`benches/edrive4/replay.toml`) is 16 slots of 1 us, starting from the sequencer's
reset state (mass 1). Each of its 14 SEL changes is one hand-over.

| segment | mode | masses | what it visits |
|---|---|---|---|
| 1 | 4 | 1 2 3 | 1-2, 2-3 |
| 2 | 2 | 4 3 4 | mode 4 to 2 (3-4), then 4-3, 3-4 of the z pair |
| 3 | 1 | 1 | mode 2 to 1 (4-1) |
| 4 | 4 | 2 | mode 1 to 4 (1-2) |
| 5 | 1 | 1 1 | mode 4 to 1 (2-1), and a slot boundary with no change |
| 6 | 2 | 2 1 2 | mode 1 to 2 (1-2), then 2-1, 1-2 of the y pair |
| 7 | 4 | 3 4 1 | mode 2 to 4 (2-3), then 3-4, 4-1 |

The sweep (`benches/edrive4/sweep.toml`) is 8 steps of 1 us, each from a settled state. In
each, SEL moves at 100 ns from the resting mass to a second and, a spacing later, to a third.

| spacing (ns) | 0 | 1 | 2 | 4 | 8 | 12 | 16 | 24 |
|---|---|---|---|---|---|---|---|---|
| masses | 1-2-1 | 1-2-3 | 3-2-1 | 1-4-1 | 1-3-4 | 4-3-4 | 4-3-1 | 1-2-4 |

A spacing of 0 ns is a glitch of mass 2 that peaks at half of VDDL. The spacings of 8, 12 and
16 ns fall near the hold, where a request is withdrawn just before or just after its grant.
At the fastest point the grant of step 5 comes about 0.5 ns before SEL moves on (hold_ns
7.19 ns plus withdraw_ns 0.19 ns, against 8 ns), the case of findings T4-3 and T5-1. The
sweep is judged by overlaps and by the arrival of each step's last request, never by slots.

A Verilog model of the front-end's sequencer (`tests/cases/sequence/sequencer.v`) steps a mass
counter at each reset phase by the mode's rule. Under Icarus, on the replay's segment list
(mode, first mass, slot count), it gives the same masses and SEL change times as the writer,
slot by slot (`tests/test_sequence.py`).

## 5. Figures on the schematic

Run E3 is the whole sign-off run of signoff/edrive4.toml on the schematic, as CI runs it. It
ends in SIGNOFF OPEN, every open item on signoff/pending. Each row holds at all its points and
samples on the schematic.

| row | limit | worst | at |
|---|---|---|---|
| overlap_4mass, overlap_2mass, overlap_1mass, overlap_mode_change | 0 | 0 at every point | |
| missed_slots | 0 | 0 at every point | |
| dead_time | at least 0 ns | 6.617 ns | ff, -40 C, 1.98 V / 3.0 V |
| arrival | at most 500 ns | 21.05 ns | ss, 85 C, 1.62 V / 3.0 V |
| overlap_sweep | 0 | 0 at every point | |
| sweep_arrival | at most 500 ns | 20.88 ns | ss, 85 C, 1.62 V / 3.0 V |
| dead_time_mismatch (20 samples at 4 points, ss) | at least 0 ns | 15.17 ns | ss, -40 C, 1.62 V / 3.0 V, sample 20 |
| powerup_overlap | 0 | 0 at every point | |
| dropout_release | at most 10 % | 9.1e-7 % | fs, 85 C, 1.98 V / 3.6 V |
| dropout_overlap | 0 | 0 at every point | |
| dropout_ivddh | at most 1000 nA | 18.35 nA | sf, 85 C, 1.98 V / 3.6 V |
| idle_vddh | at most 4000 nA | 546.4 nA | ff, -40 C, 1.98 V / 3.6 V |

Run E1, before the detector was built, gave the same figures for the first seven rows within
0.02 ns. Since the reset devices' gates are now driven low by the detector rather than tied to
VSS, the replay moved by at most 0.01 ns.

The post script's dead time of the first hand-over agrees with ngspice's own `.meas` of it
within 1 ps (`tests/test_edrive4.py`, tt, 27 C). Each bench's figures at a quarter of its
transient step, maximum step and relative tolerance agree with the bench within 1 %.

## 6. Numerics

The hold node ramps slowly for 7 to 17 ns, and then the grant and its channel switch within
a fraction of a nanosecond. At ngspice's default reltol of 1e-3 the step grows to 3 ns on the
ramp and passes over the whole grant, and dead_ns reads 7.79 ns against 10.69 ns at tight
settings (run N1, the replay at tt, 27 C on the schematic). The benches run at reltol 1e-4
with a 100 ns maximum step.

| setting (run N1) | timepoints | iterations | dead_ns (ns) | arrive_ns (ns) |
|---|---|---|---|---|
| reltol 1e-3, maximum step 20 ns | 1,670 | 6,471 | 7.791 | 15.888 |
| reltol 2.5e-4, maximum step 20 ns | 2,331 | 9,251 | 8.819 | 13.407 |
| reltol 1e-4, maximum step 20 ns | 3,716 | 14,324 | 10.654 | 13.970 |
| reltol 1e-4, maximum step 100 ns (the benches) | 3,134 | 13,181 | 10.654 | 13.970 |
| reltol 1e-3, trtol 1, maximum step 100 ns | 2,587 | 10,773 | 10.616 | 14.000 |
| reltol 2.5e-5, step and maximum step a quarter (the test's reference) | 5,508 | 19,745 | 10.689 | 13.987 |
| reltol 1e-5, trtol 1, step 10 ps, maximum step 2 ns | 20,303 | 56,716 | 10.690 | 13.985 |

reltol 1e-3 with trtol 1 takes 18 % fewer iterations and agrees with its own quarter-step
run within 0.66 %, closer to the 1 % bar than reltol 1e-4 (0.34 %), so it was not taken.

The power-up and dropout benches draw each supply ramp as one PWL segment, with no corners
inside it, and step at most 5 us (trtol 1, reltol 1e-4), so the solver's own error control
sets the steps within a ramp. With the step and the tolerance at a quarter, every figure of
both benches at sf, -40 C, 1.62 V / 3.0 V agrees within 1 %, and figures far below their
limit (e_peak_pct, ivddh_off_na) within 1 % of the limit (`tests/test_edrive4_power.py`).
The same file runs the power-up with a 20 us ramp and a 1.5 ms hold, and the dropout with a
20 us ramp and a 0.5 ms absence, and checks that the printed times follow them and that the
current's window lies inside the absence. A run of the power-up bench costs about 4 s on the
schematic on one core, the dropout 1.6 s and the idle operating point well under 1 s.

## 7. Planted case

`tests/faults/grant_on_sense_alone.patch` drops D[k] from RB[k] and PB[k], so that a channel
is granted as soon as the others are sensed low. `tests/test_edrive4.py` applies it to a copy,
runs the sweep at ff, -40 C, 1.98 V / 3.6 V on both schematics, and sees at least one overlap
in the planted copy and none in the block. Its overlaps come from spacings of 2 to 3.5 ns,
where the request is withdrawn just after the grant and before the channel has risen. In a
scratch sweep of spacings from 1 to 5 ns in 0.5 ns steps and of 6, 7 and 8 ns, each step once
withdrawn and once moved on (run P1), the planted copy overlapped at 7 of 8 points and not at
sf, 85 C, 1.98 V / 3.0 V. The committed sweep, with its coarser spacings, shows the overlap at
1 of those 8 points, the one the test uses.

## 8. Cost before the layout

A stand-in of four channels on shared rails (`ingressdrive.layout.standin`, `make standin`)
takes the central cell's layout four times, side by side, 2.0 um apart (nwell.8). VDDH and VSS
run on 1 um met2 straps above and below, and VDDL on a met1 strap below. Each channel's rail
meets its strap in one place, and each strap carries its label at its centre. The stand-in is
134.24 x 13.675 um. `signoff extract` matches it (LVS), and the grant logic is added from the
block's schematic. Counts after extraction (Magic R and C):

| net | resistors | nodes | capacitors | resistors, 4 x one channel | nodes, 4 x | capacitors, 4 x |
|---|---|---|---|---|---|---|
| VDDH | 1800 | 265 | 168 | 2488 | 300 | 192 |
| VSS | 1442 | 211 | 140 | 624 | 172 | 164 |
| VDDL | 18 | 13 | 120 | 84 | 28 | 96 |

VSS grows to 2.3 times four channels'. The four channels' P-tap rings share one substrate in
Magic's extraction, so the net joins across channels. Removing the VSS strap and labelling
each channel's VSS apart left VSS at 1,493 resistors (a scratch variant of the drawing).

The replay and the sweep, each on one thread at tt, 85 C, 1.8 V / 3.3 V (run T1, `make
standin`), while the central cell's spec check ran on two other cores and took 852 s
(run Y1, as in run C4 of the note "Cost of sign-off"):

| netlist | replay (s) | sweep (s) | replay timepoints | iterations | load (s) | factor (s) | equations |
|---|---|---|---|---|---|---|---|
| stand-in, R and C as extracted | 51.2 | 32.4 | 3,285 | 13,114 | 27.0 | 17.3 | 2,628 |
| the same with each supply net one node | 17.5 | 11.4 | 3,141 | 12,562 | 10.8 | 2.9 | 2,142 |
| stand-in, capacitance alone | 14.8 | 10.2 | 3,209 | 12,926 | 10.0 | 1.5 | 1,678 |
| the block's schematic | 9.2 | 7.5 | 3,143 | 13,153 | 6.1 | 1.0 | 1,198 |

The replay's figures hardly depend on the netlist: dead_ns is 11.00 to 11.08 ns on all four,
and arrive_ns 15.07 to 15.22 ns on the three extracted ones and 14.69 ns on the schematic.
Every netlist takes about the same timepoints and iterations, so the cost is in each
iteration. As extracted, the supply networks take two
thirds of it: the shorted copy loads and factors its matrix three times faster.

The target of 10 s a run is missed by both benches as extracted, by a factor of 5.1 and 3.2.
Scaled to a day like run K1 of the note "Cost of sign-off" (the spec check at 950 core-s,
against 1,704 here), the replay would take about 29 s as extracted and 9.8 s with each supply
net one node. The levers tried, and what each gave:

| lever | result |
|---|---|
| the replay's length | each hand-over visited once: 16 slots and 14 SEL changes; a scratch search over the tables that the writer accepts found none shorter |
| tolerances for ns figures | reltol 1e-3 reads the dead time 27 % short. With trtol 1 it saves 18 % of the iterations on the schematic but lies 0.66 % from its quarter-step run, so reltol 1e-4 was kept |
| the maximum step | 100 ns in place of 20 ns takes 3,134 timepoints in place of 3,716 and changes no figure (N1) |
| the supply network | with each supply net one node the replay takes 17.5 s and the sweep 11.4 s, the best any drawing of the supplies can give |

So the replay and the sweep of the block's sign-off after extraction cost, on this day, about
120 x 51.2 + 40 x 32.4 = 7,440 core-s as the stand-in extracts, and about 2,560 core-s with
supplies that extract as one node. The layout must draw the supply networks sparse, VSS
first, and the block's share in section 8 of "ingressdrive: architecture" is to be set from
these figures.

On the schematic, as CI ran it before the detector, the block's sign-off took 687 s of wall
time on two cores (run C5), the whole `.ci/run` 36.6 min and 3,929 core-s, with the central
cell's spec check at 884 s in the same run. With the detector and the power-up, dropout and
idle benches (120 runs more), the block's spec check took 642.6 s on two cores, the whole
`.ci/run` 27.8 min and 2,974 core-s, with the central cell's spec check at 547.7 s in the
same run (run C6). Scaled to the slowest day, 27.8 min x 2.4 = 67 min, since 547.7 s is the
fastest yardstick on record.

## 9. Detector, power-up and dropout

**Detector.** `edrive4_detector` (ports VDDL VDDH VSS RST) is shared by the four channels and
is thick oxide throughout. A replica of the sense inverter's PMOS, MVR, lifts P to VDDL, and P
on the gate of MVS pulls A low against a stack of long PMOS. Two inverters lift A to RST.
While VDDL is absent, A follows VDDH through the stack, RST is high and every channel's latch
is held with E low.

| device | function | w / l (um) |
|---|---|---|
| MVR | PMOS from VDDL to P, gate on VSS, body on VDDL | 0.42 / 0.5 |
| MVD1 to MVD5 | in series from P to VSS, gates on A | 0.42 / 20 each |
| MVS | NMOS from A to VSS, gate on P | 0.42 / 1 |
| MVU1 to MVU5 | in series from VDDH to A, gates on VSS | 0.42 / 20 each |
| MNV1, MPV1 | inverter, A to AB | 0.42 / 0.5, 0.42 / 0.5 |
| MNV2, MPV2 | inverter, AB to RST | 0.84 / 0.5, 1.68 / 0.5 |

The pull-up stack is the detector's static VDDH current while VDDL is up. Five devices of
0.42 / 20 um in series act as one of 100 um, which at ff, -40 C and VDDH 3.6 V carries a fifth
of a single device's 2,766 nA, 553 nA by hand, against 546 nA from the detector bench
(`tests/test_edrive4_power.py`). Once A is low the MVD stack is off, so P draws nothing from
VDDL, and on the way down P holds MVS on until VDDL falls well below the rising trip.

We first drove MVS from VDDL itself, as the plan sketches it. That detector released RST at
VDDL 0.84 to 0.87 V at sf, -40 C, while G0 was still at 0.0004 % of VDDL (run R0), because a
channel's sense output L[k] cannot rise until VDDL turns on the thick PMOS of its sense
inverter, and until then the grant logic withholds every grant. While VDDL is that low, the
unpowered logic also lets G1 to G3 float up to 0.57 V (ss, -40 C). MVR makes the release wait
for the same thick-PMOS threshold, so that RST now falls only after the grant logic has
settled: G0 stands at 98.5 % or more of VDDL when RST releases, at every point, with VDDH
first (run E3).

Trip points and static current of the detector, at VDDL ramps of 100 us with VDDH steady (run
D1, the detector bench, 8 points at each corner):

| corner | VDDL rising (V) | VDDL falling (V) | static VDDH current, VDDL up (nA) | VDDH current, VDDL at 0 V (nA) |
|---|---|---|---|---|
| tt | 0.899 to 1.173 | 0.738 to 0.942 | 212 to 488 | 0.009 to 0.108 |
| ss | 0.971 to 1.246 | 0.783 to 0.989 | 187 to 433 | 0.009 to 0.047 |
| ff | 0.828 to 1.100 | 0.693 to 0.895 | 239 to 546 | 0.009 to 0.275 |
| sf | 1.008 to 1.292 | 0.603 to 0.780 | 198 to 458 | 0.009 to 0.622 |
| fs | 0.933 to 1.141 | 0.860 to 1.063 | 227 to 519 | 0.009 to 0.038 |

The trip lies between 0.60 and 1.29 V at every point, so it keeps at least 0.33 V from the
least VDDL of 1.62 V. The current is at most 546 nA (ff, -40 C, VDDH 3.6 V), within the
600 nA that the detector may draw. The block's idle current is four channels' leakage and
this stack: at ff, 85 C, 1.98 V / 3.6 V the central cell's idle rows (3.80 nA high, 2.06 nA
low) and the detector's 372.1 nA give 382.1 nA by hand, and the idle bench reads 382.3 nA
(`tests/test_edrive4_power.py`).

**Power-up.** The powerup bench holds SEL at the sequencer's reset state (mass 1 requested),
brings the supplies up in 10 us ramps in both orders, VDDL absent for 1.01 ms after VDDH in
the first, and takes them down again in the reverse order. At every point of run E3 no two
electrodes were above 10 % of VDDH together. With VDDH first, the highest electrode while
VDDL is absent was 0.67 % of VDDH (fs, -40 C, 1.98 V / 3.0 V), where all four E rise to
0.020 V together about 3.5 us into the VDDH ramp and fall back to 0 V within 0.05 us, at about
1.05 V of VDDH, as the channels' latches set. At sf, -40 C, where the review measured 48 to 57 % with RST alone (finding
T5-2), the highest E is 0.44 to 0.52 %. When VDDL comes up, RST falls at 0.92 to 1.34 V of
VDDL, G0 has already risen, and E0 rises once RST is low. With VDDL first, RST stays below
4.5 % of VDDH throughout, the grant logic has settled before VDDH arrives, and E1 to E3 stay
at or below 0.66 % of VDDH while E0 follows VDDH up.

**Dropout.** With channel 0 high and VDDH up, VDDL falls to 0 V in 10 us. RST rises at 0.47
to 1.02 V of VDDL, and E0 falls through 10 % of VDDH 3.7 to 7.6 us after the fall starts,
before VDDL reaches 0 V (run E3). Through the 1 ms absence every electrode stays at or below
9.1e-7 % of VDDH, and VDDH draws at most 18.35 nA over its last 100 us (sf, 85 C, 3.6 V), with
the pull-up stack off since A is at VDDH. On the return, RST falls at 0.92 to 1.34 V of VDDL,
with G0 at 99.2 % or more of VDDL, and E0 rises again with no overlap. The latest release is
at sf, 85 C, 1.98 V / 3.0 V: RST rises through half of VDDH at 0.47 V of VDDL, 7.64 us into
the fall, and E0 falls through 10 % of VDDH within 2 ns of it. This is where the block differs from the central cell, whose datasheet
states that a dropout with IN high leaves OUT high for the whole absence, since its coupled
detector does not arm on a dropout.

**Slow ramps.** On 10 ms ramps at sf, 85 C, 1.8 V / 3.3 V (run S1), the block without
mismatch holds every electrode at 0.61 % or less of VDDH. Under mismatch it does not: in 19
of 40 samples an electrode follows VDDH up to 25.8 % of its final level (sample 4) before RST
takes hold, and in 3 samples two electrodes are up together. Until VDDH reaches about 0.85 V
the pull-up stack barely conducts, so A and RST stay low while a latch that powers up high by
mismatch lifts its E with VDDH, and the channels' coupled detectors do not arm on so slow a
ramp. The case stands as a listed miss (tests/misses). A remedy needs a node that resets the
latches from VDDH of a few hundred mV, below every threshold of the detector, and was not
tried here. With VDDL first, no sample let an unrequested electrode past 5.7 %.

## 10. Not built yet

The layout with its sign-off after extraction, and the block's views (LEF, Verilog model,
symbol and datasheet), come next. Their rows stand on signoff/pending with their reasons.

## Runs

| run | what was run |
|---|---|
| E1 | `signoff run signoff/edrive4.toml -j 6` in the work tree of commit 36c94bc before it was committed, on the schematic, RST tied to VSS (the same figures as a run with `-j 3` before signoff/pending was narrowed) |
| E3 | `signoff run signoff/edrive4.toml -j 4` in the work tree of the detector's change before it was committed, on the schematic, 2026-12-21; its spec check took 352 s on a machine shared with other runs |
| D1 | `signoff sim signoff/edrive4.toml detector --schematic -j 3 --at temp=-40,85 --at vdd=1.62,1.98 --at vddh=3.0,3.6`, in the same work tree as E3 |
| R0 | `signoff sim signoff/edrive4.toml powerup --schematic -j 4` at the 40 points of the rows, with the first detector (VDDL on the gate of MVS, no replica; a scratch state of the same work tree, not committed) |
| S1 | `signoff sim signoff/edrive4.toml powerup --schematic --corner sf --samples 40 -j 3 --at temp=85 --at vdd=1.8 --at vddh=3.3 --at tramp=10m --at tstep=20u`, in the same work tree as E3: 10 ms ramps of both supplies, 20 us steps, the point without mismatch and 40 samples |
| G1 | `signoff sim signoff/edrive4.toml grant -j 3 --out build/signoff/edrive4_grant --at temp=-40,85 --at vdd=1.62,1.98 --at vddh=3.0,3.6` |
| N1 | the replay at tt, 27 C on the schematic with its tolerance, step and maximum step changed, by scratch copies of the deck with `rusage all` added, run through `ingressdrive.bench` (not committed) |
| P1 | the planted copy's sweep at 8 points (tt, 27 C, 1.8 V / 3.3 V and seven extreme points), with the committed sweep and with a scratch sweep of 24 steps of 800 ns (not committed) |
| T1 | `python -m ingressdrive.layout.standin --extract`, then `taskset -c 2 python -m ingressdrive.layout.standin --time tt,85,1.8,3.3` |
| Y1 | `taskset -c 0,1 signoff run signoff/ls18to33.toml --only spec`, at the same time as T1 |
| C5 | `.ci/run` on a clean clone of commit 36c94bc with ../shared beside it, an empty HOME and CI=true, under `taskset -c 0,1` |
| C6 | `.ci/run` on a clean clone of commit 02aa85b with ../shared beside it, an empty HOME and CI=true, under `taskset -c 0,1`, 2026-12-21: green, 27.8 min |
