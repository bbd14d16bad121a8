# Floorplan of ls18to33_c1p2

The cell is drawn in two rows of guard rings with a routing channel between them. Every
thick-oxide NMOS shares one P-tap ring along the bottom, every thick-oxide PMOS one N-tap
ring in the HV n-well along the top, and the thin-oxide input inverter has a ring for each
of its two devices at the bottom left. Each ring follows the outline of its own devices,
each device is folded to its row's height, and the channel is only as tall as the tracks
that pass at each place. With the sizes of `make size` unchanged, the cell went from
477.6 um^2 to 272.9 um^2, every binding row is still met after extraction, and the wiring
capacitance of the latch nodes fell by a fifth.

![The cell in the compact floorplan](pictures/ls18to33_c1p2.png)

*The cell as `make` draws it with the margin-first sizes (note "Sizing of ls18to33_c1p2",
section 8, run S10: four chain stages hung on Y, 328.8 um^2), rendered by `make pictures` on
that build. NMOS ring at the bottom, PMOS ring at the top, the input inverter at the bottom
left, OUT at the right. The figures of this note are of the earlier sizes, 272.9 um^2.*

![The cell before](pictures/ls18to33_c1p2_7531d90.png)

*The previous floorplan, the GDS that `make` built at commit 7531d90 (run F0), rendered by
the same generator.*

## 1. Rings

| ring | tap, net | devices, left to right |
|---|---|---|
| `lv_p_vddl` | N-tap in its own thin n-well, VDDL | MPI |
| `lv_n_vss` | P-tap, VSS | MNI |
| `hv_n_vss` | P-tap under the thick-oxide marker, VSS | MDA, MDB, MDN, MDR (detector), MN2, MN1 (latch), MNC1, MNC2, MNC3 (chain) |
| `hv_p_vddh` | N-tap in the HV n-well, VDDH | MDP, MDK, MDC (detector), MP2, MP1 (latch), MPC1, MPC2, MPC3 (chain) |

Devices of one polarity, oxide and body net share a ring. A guard ring collects the
carriers that a device injects into its own well or the substrate and keeps the two
polarities apart, so that a parasitic thyristor between an NMOS and a PMOS cannot latch.
Inside one ring every device has the same body potential, so a wider ring around all of
them guards each as its own ring would. What sharing must not do is put an NMOS and a PMOS
in one ring, or a thin device beside a thick one, and it does neither: every NMOS is still
parted from every PMOS by a P-tap ring and an N-tap ring, and the two thin devices keep
rings of their own (MPI also its own VDDL n-well). The project's guard-ring check reads the
rings from the GDS alone (`make rings`, section 7).

Within a ring the devices stand in block order (detector, latch, chain). Every source column
of a thick device carries a met1 strap over its length, which ends in a via to a met2 stub over
the ring's source side. The stubs meet a met2 source rail, which carries the supply current,
and the ring reaches that rail through one via under the port's label (note "Cost of sign-off",
section 3). Until that change each strap ran into the ring, which was then the supply rail.
The latch and the chain are paired: each NMOS stands under its PMOS partner, so the nets they share leave the
rows in line. The latch half that drives the chain (MN1, MP1 on X) stands next to the
chain, and the detector's reset MDR next to MN2, so that X and Y are short.

## 2. Folding and row heights

Each device keeps its total width from sizes.json and is folded into the fewest fingers no
wider than its row's height, each finger on the 5 nm grid, so a total can move by at most
2.5 nm a finger (MNC3: 15.015 against 15 um). The schematic that `make` writes follows the
folding, with the junction areas of the fingers drawn, so LVS compares like with like.

The heights are chosen for the least area. The floorplan estimates every pair of heights of
the two thick rows from their lengths and heights before placement, plans the best 8 in
full, and then moves the two heights and that of the thin rings a few choices at a time
while the area falls. `tests/test_floorplan.py` checks that this search finds the least
area of every pair from 1 to 6 um for the sized cell. For the sized cell the NMOS row is
2.143 um high and the PMOS row 3.429 um. MNC3 and MPC3 take 7 fingers each (2.145 and
3.43 um), MDC 3 (2.665 um).

## 3. Ring outlines and the channel

A ring's inner edge keeps RING_SPACE (0.37 um, diff/tap.15b) from the diffusions on the
source side, where all sources of a row meet the supply rail, and follows the skyline of its
devices' keepouts on the gate side. A dip narrower than 2.6 um is filled, since the ring's
n-well or marker would otherwise leave a notch under its spacing rule. The contacts of a
ring run along each side into the outward corners, placed only where the ring holds them
with the enclosures of licon.7, li.5 and m1.5.

Each gate and drain leaves its ring on met2, and each net has a met1 track of its own. The
nets are dealt to tracks left-edge first, a net whose exit from below shares a met2 column
with another net's exit from above going first. Then each net is placed as low as the rings
beneath it and the nets already placed allow, and the top row comes down as far as the
tracks and the spacing rules between the rows let it. Under the chain, where both rows are
tall, S1, S2 and OUT run side by side at one height. Over the detector, where both rows are
short, the four tracks of IN, INB, ABS and ABSB fit in the room the low rings leave. Where the rows come
closer than the marker's spacing rule (hvi.2a), the thick-oxide marker is closed across the
channel.

The same code draws the cell at other loads: the sizes of the test
`test_the_drawn_cell_is_the_planned_one`, with the chain scaled by the load, give 240.2 um^2
at 0.5 pF and 470.4 um^2 at 5 pF, both clean in DRC and LVS (run F3). These sizes are trials
for the drawing, not sized cells.

## 4. Area

| cell | area | width x height | run |
|---|---|---|---|
| previous floorplan, sized cell (commit 7531d90) | 477.6 um^2 | 34.57 x 13.82 um | F0 |
| compact floorplan, sized cell | 272.9 um^2 | 26.79 x 10.19 um | F1 |
| compact floorplan, without the detector (MDA to MDR left out) | 202.0 um^2 | 20.16 x 10.02 um | F2 |
| compact floorplan, hand sizes of `tests/cases/sizes/ls18to33_hand.json` | 296.7 um^2 | 29.13 x 10.19 um | F2 |

The detector now costs 71 um^2, against 176 um^2 in the previous floorplan. The aim of
200 um^2 with the detector is not reached. The detector's seven devices are small (0.42 to
1.34 um wide) but stand side by side, each taking a column of the cell: MDK alone, 0.42 um
wide with a 4 um gate, takes 4.6 um of the PMOS row. Over the detector both rings are low,
and the room between them is more than the four tracks there need, so stacking the small
devices two high within their rings would shorten both rows. That was not tried.

## 5. Figures after extraction

Worst of the 135 points and of the mismatch samples, after Magic R and C extraction. The
sizes are the same in both columns.

| row | limit | previous floorplan (F0) | compact floorplan (F1) |
|---|---|---|---|
| tplh | at most 5 ns | 1.793 ns (ss, 85 C, 1.62 / 3.0 V) | 1.724 ns (ss, 85 C, 1.62 / 3.0 V) |
| tphl | at most 5 ns | 1.945 ns (ss, 85 C, 1.62 / 3.0 V) | 1.861 ns (ss, 85 C, 1.62 / 3.0 V) |
| skew | at most 1 ns | 0.227 ns (fs, 85 C, 1.98 / 3.0 V) | 0.212 ns (fs, 85 C, 1.98 / 3.0 V) |
| trise | at most 2 ns | 1.761 ns (ss, 85 C, 1.98 / 3.0 V) | 1.740 ns (ss, 85 C, 1.8 / 3.0 V) |
| tfall | at most 2 ns | 1.083 ns (fs, 85 C, 1.98 / 3.0 V) | 1.099 ns (ss, 85 C, 1.98 / 3.0 V) |
| idle_high | at most 1000 nA | 6.55 nA (sf, 85 C, 1.98 / 3.6 V) | 7.75 nA (sf, 85 C, 1.98 / 3.6 V) |
| idle_low | at most 1000 nA | 3.23 nA (sf, 85 C, 1.8 / 3.6 V) | 3.24 nA (sf, 85 C, 1.8 / 3.6 V) |
| iavg | at most 20 uA | 10.51 uA (ff, 27 C, 1.62 / 3.6 V) | 10.51 uA (ff, 85 C, 1.62 / 3.6 V) |
| functional, 360 samples | 1 | 1 in every sample | 1 in every sample |
| powerup_out | at most 10 % | 0.87 % (fs, 85 C, 1.62 / 3.0 V) | 0.77 % (fs, 85 C, 1.62 / 3.0 V) |
| powerup_out_mismatch, 240 samples | at most 10 % | 1.01 % (fs, 85 C, 1.8 / 3.3 V, sample 20) | 0.86 % (fs, 85 C, 1.8 / 3.3 V, sample 1) |
| powerup_ivddh | at most 1000 nA | 2.69 nA (sf, 85 C, 1.62 / 3.6 V) | 2.68 nA (sf, 85 C, 1.62 / 3.6 V) |
| swing at 50 MHz, rise and fall (stretch) | at least 90 % | 100 % at every point | 100 % at every point |
| area (stretch) | at most 600 um^2 | 477.6 um^2 | 272.9 um^2 |

Every row that was met is still met. tplh, tphl, skew and trise fell by 0.015 to 0.084 ns,
while tfall rose by 0.016 ns and idle_high by 1.2 nA (0.1 % of its limit), and neither change was
traced to its cause.

Wiring capacitance of each net after extraction, the sum of every capacitor that touches
one of the net's pieces (`python -m ingressdrive.wiring`, on the netlist that `signoff
extract` writes):

| net | previous floorplan (W0) | compact floorplan (W1) |
|---|---|---|
| X | 6.05 fF | 4.89 fF |
| Y | 5.31 fF | 4.05 fF |
| S1 | 4.79 fF | 4.53 fF |
| S2 | 10.40 fF | 11.23 fF |
| OUT | 7.98 fF | 8.71 fF |
| all wiring | 81.03 fF | 68.88 fF |

The total of W1 agrees with the `wiring_fF` figure of signoff's pex check in F1 (68.88 fF),
a second reading of the same extraction. S2 and OUT grew. The last stage, whose gates are S2
and drains OUT, now has 7 fingers in each half (2.145 and 3.43 um) against 4 and 8 before,
and the growth was not traced further.

## 6. Faults

The three planted layout faults land with the floorplan that changes the rings. Each is a
patch to the layout code under `tests/faults/`, and CI's sign-off run catches each (F1).

| fault | what the patch draws | caught by |
|---|---|---|
| `open_buffer_output` | the output NMOS drains left off OUT | LVS |
| `cut_hv_well_spacing` | the HV n-well drawn down to 1.0 um of the thin n-well | DRC (nwell.8 in Magic's rules, nwell.2a in both decks) |
| `delete_guard_ring` | the PMOS ring left out, which extraction cannot see | the guard-ring check, run as the fault's command |

In this floorplan no HV well spacing is set by its rule alone: the channel's tracks keep
each one with room to spare (the thin n-well stands 2.6 to 3.0 um from the HV n-well, where
2.0 um is asked). A patch that only cut a spacing constant would move nothing, so the fault
moves the well itself.

The planted fault `halve_latch_pulldown` is no longer caught. With its pull-downs halved
(4.0 to 2.0 um) the cell still meets tplh at every point: 4.467 ns at the contention point
(fs, -40 C, 1.62 V / 3.6 V) and 2.137 to 3.106 ns at the nine ss, 1.62 V points (F1's fault
run). The same sizes failed it in the previous floorplan, at 6.71 ns (note "Sizing of
ls18to33_c1p2", section 8), so the margin comes from the layout, most likely the lighter X
and Y; that cause was not separated by any run. The design is not weakened to catch the
fault, and the row `ls18to33:faults:halve_latch_pulldown` is back on signoff/pending with
these figures.

## 7. Guard rings

`python -m ingressdrive.checks.guard_ring` reads a GDS alone. A device is a diffusion
island that poly crosses; it is thick-oxide under the marker, an NMOS under N+ implant
outside the n-well, a PMOS under P+ implant inside it. Each thick device must lie in the hole
of a closed tap ring (a gap of one grid step opens it), the ring must be a P-tap for an
NMOS and an N-tap in the n-well for a PMOS, li1 and met1 must cover all of it and no point
of it may lie farther than 0.5 um from a licon or an mcon, its inner edge must keep
diff/tap.15b from the device and its n-well diff/tap.19, and its metal must be on VSS or
VDDH by the labels. On the cell it reports 17 thick-oxide devices in 2 rings, all passed.

## 8. Cost in CI

Each simulation of the extracted cell takes longer than before. Run one by one on an
otherwise idle machine, the decks of the two sign-off runs at tt, 27 C, 1.8 V / 3.3 V took
2.49 against 1.80 s (delay), 1.55 against 1.26 s (power), 4.43 against 2.98 s (powerup) and
3.83 against 3.02 s (fast) (run T1). The delay run takes the same number of time points (855
against 856), but factoring its matrix takes 0.84 against 0.50 s: the supply nets that Magic
extracts are denser networks, 838 resistors on VSS and 762 on VDDH against 521 and 595.
Neither the ring outlines nor the shared rings account for it alone: the same cell with flat
rings, or with a ring for each block, extracted as densely. With the devices left unfolded it
was 8 % faster than as drawn, so the extra source columns of the folded devices take part.

CI on two cores (run C2) took 47 min 5 s and 4,988 core-seconds, of which the sign-off run's
spec check took 1,908 s and its faults 317 s, and the sizing replay 436 s (320 s in the CI run
of commit 7531d90, over the 5 min aim then too). That keeps the central cell within the bar
of 50 minutes, with 3 minutes to spare, but leaves no room for the cells at 0.5 pF and 5 pF
as their runs stand. The note "Cost of sign-off" gives the cut that followed: the sources on
met2 rails and shorter benches.

## Runs

| run | what was run |
|---|---|
| F0 | `signoff run signoff/ls18to33.toml --only drc,lvs,pex,spec` in a work tree of commit 7531d90 after `make views` there (8 min 54 s on 8 cores); its figures are those of that commit's CI run |
| F1 | CI's sign-off run: `.ci/run` on a clean clone of commit aa56a1d with an empty HOME, on 8 cores (23 min 3 s in all); run C2 and a `signoff run signoff/ls18to33.toml -j 8` on the work tree before that commit gave the same figures. The pictures by `make pictures` on the same build |
| C2 | as F1 under `taskset -c 0,1` (two cores) |
| T1 | ngspice alone, one run of each bench's deck at tt, 27 C, 1.8 V / 3.3 V from the run folders of F0 and F1, timed by the shell, and the delay deck once more with `rusage all`. The variants (flat rings, a ring for each block, unfolded devices) drawn by scratch changes to the floorplan (not committed), extracted by `signoff extract` and run with the same deck |
| F2 | `ingressdrive.layout.floorplan.plan` on the circuit of the sizes named, the detector's devices left out for the third row (arithmetic only, and the plan is the drawing's, as `tests/test_floorplan.py` checks) |
| F3 | `signoff run CONFIG --only drc,lvs` on scratch configurations naming the two trial cells, drawn and written by the project's code from the test's scaled sizes (not committed) |
| W0 | `signoff extract signoff/ls18to33.toml` on the build of commit 7531d90, read by `python -m ingressdrive.wiring` |
| W1 | the same on this landing's build |
