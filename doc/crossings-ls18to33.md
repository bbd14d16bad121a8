# Crossings of ls18to33_c1p2

The sign-off run holds the cell to its rows at 135 points, with the wiring as extracted and
the kit's typical resistors and capacitors. Before the cell's corners count as closed, its
shortest bench (delay) is run once more at the crossings of its ranges. Slow and cold, and
fast and hot at the low supplies, are points of that grid and are repeated here on their own.
The wiring and the kit's resistors and capacitors, crossed with the transistor corners, are
not on the grid. No crossing misses a row, and the least margin stays at 48 %, on trise and
tfall, as in the sign-off run.

## How the study runs

`python -m ingressdrive crossings ls18to33 -j N` (or `make crossings SIZE_JOBS=N`) extracts
the cell with `signoff extract`, as the sign-off run does, and runs the delay bench on it at
each crossing through the project's own runner, one ngspice run each with one thread. It
takes its points from the last sign-off run's values (build/signoff/ls18to33/spec/values.csv):
for each of ff, ss, fs and sf, the point of the greatest tplh or tphl and the point of the
greatest skew. It writes the table below and fails when a run fails or a crossing misses a
row. It is not part of CI.

| crossing | runs |
|---|---|
| slow and cold | ss, -40 C, VDDL 1.62 V, VDDH 3.0 and 3.6 V |
| fast and hot at the low supplies | ff, 85 C, 1.62 / 3.0 V |
| wiring against transistors | the extracted wiring's resistors and capacitors all 15 % high with ff, 15 % low with ss, and both ways at fs and sf, each at that corner's worst delay and worst skew, beside a run with the wiring as extracted |
| the kit's res/cap corners | res/cap high (section hh) with ff and low (ll) with ss, at that corner's worst delay |
| wiring capacitance alone | C x 0.9 and x 1.1 at ss's worst delay and at tt, 27 C, 1.8 / 3.3 V |

The kit spreads metal 1 by 11 % (rm1 0.111 to 0.139 against 0.125 ohm/sq) and the local
interconnect by 15 % (rl1). The extracted netlist does not say which layer a resistor stands
for, so every resistor moves by the wider 15 %, and the capacitors by 15 % as well, where
the kit gives no figure for the wiring's capacitance. The cell holds no kit resistor or
capacitor, so the res/cap corners must leave every figure as it was. The runs show that,
to every digit ngspice prints.

## Results (run CR1)

Run CR1 is `taskset -c 2-7 python -m ingressdrive crossings ls18to33 -j 6` on the
margin-first cell (note "Sizing of ls18to33_c1p2", section 8, run S10), with the points of
that note's sign-off run S9. Each figure is given with its margin to the row.

<!-- crossings table: written by `python -m ingressdrive crossings ls18to33`; do not edit -->
| crossing | conditions | tplh (at most 5 ns) | tphl (at most 5 ns) | skew (at most 1 ns) | trise (at most 2 ns) | tfall (at most 2 ns) | functional (at least 1) | every row |
|---|---|---|---|---|---|---|---|---|
| slow and cold | ss, -40 C, 1.62 / 3.0 V | 1.728 (65 %) | 1.620 (68 %) | 0.108 (89 %) | 0.825 (59 %) | 0.784 (61 %) | 1 | met |
| slow and cold | ss, -40 C, 1.62 / 3.6 V | 1.503 (70 %) | 1.492 (70 %) | 0.010 (99 %) | 0.685 (66 %) | 0.694 (65 %) | 1 | met |
| fast and hot, low supplies; ff, worst delay, typical wiring | ff, 85 C, 1.62 / 3.0 V | 1.608 (68 %) | 1.521 (70 %) | 0.087 (91 %) | 0.902 (55 %) | 0.910 (55 %) | 1 | met |
| ff, worst delay, wiring high | ff, 85 C, 1.62 / 3.0 V, wiring R x 1.15 and C x 1.15 | 1.677 (66 %) | 1.579 (68 %) | 0.098 (90 %) | 0.916 (54 %) | 0.921 (54 %) | 1 | met |
| ff, worst skew, typical wiring | ff, 85 C, 1.98 / 3.0 V | 1.540 (69 %) | 1.422 (72 %) | 0.118 (88 %) | 0.902 (55 %) | 0.909 (55 %) | 1 | met |
| ff, worst skew, wiring high | ff, 85 C, 1.98 / 3.0 V, wiring R x 1.15 and C x 1.15 | 1.606 (68 %) | 1.473 (71 %) | 0.133 (87 %) | 0.916 (54 %) | 0.920 (54 %) | 1 | met |
| ss, worst delay, typical wiring | ss, 85 C, 1.62 / 3.0 V | 2.007 (60 %) | 1.874 (63 %) | 0.133 (87 %) | 1.038 (48 %) | 1.036 (48 %) | 1 | met |
| ss, worst delay, wiring low | ss, 85 C, 1.62 / 3.0 V, wiring R x 0.85 and C x 0.85 | 1.918 (62 %) | 1.800 (64 %) | 0.118 (88 %) | 1.025 (49 %) | 1.023 (49 %) | 1 | met |
| ss, worst skew, typical wiring | ss, 85 C, 1.98 / 3.0 V | 1.892 (62 %) | 1.716 (66 %) | 0.176 (82 %) | 1.038 (48 %) | 1.036 (48 %) | 1 | met |
| ss, worst skew, wiring low | ss, 85 C, 1.98 / 3.0 V, wiring R x 0.85 and C x 0.85 | 1.810 (64 %) | 1.654 (67 %) | 0.157 (84 %) | 1.024 (49 %) | 1.024 (49 %) | 1 | met |
| fs, worst delay, typical wiring | fs, 85 C, 1.62 / 3.0 V | 1.825 (63 %) | 1.777 (64 %) | 0.049 (95 %) | 0.919 (54 %) | 1.032 (48 %) | 1 | met |
| fs, worst delay, wiring high | fs, 85 C, 1.62 / 3.0 V, wiring R x 1.15 and C x 1.15 | 1.907 (62 %) | 1.846 (63 %) | 0.061 (94 %) | 0.932 (53 %) | 1.044 (48 %) | 1 | met |
| fs, worst delay, wiring low | fs, 85 C, 1.62 / 3.0 V, wiring R x 0.85 and C x 0.85 | 1.745 (65 %) | 1.707 (66 %) | 0.037 (96 %) | 0.905 (55 %) | 1.020 (49 %) | 1 | met |
| fs, worst skew, typical wiring | fs, 85 C, 1.98 / 3.0 V | 1.707 (66 %) | 1.610 (68 %) | 0.097 (90 %) | 0.917 (54 %) | 1.031 (48 %) | 1 | met |
| fs, worst skew, wiring high | fs, 85 C, 1.98 / 3.0 V, wiring R x 1.15 and C x 1.15 | 1.781 (64 %) | 1.668 (67 %) | 0.113 (89 %) | 0.932 (53 %) | 1.045 (48 %) | 1 | met |
| fs, worst skew, wiring low | fs, 85 C, 1.98 / 3.0 V, wiring R x 0.85 and C x 0.85 | 1.634 (67 %) | 1.553 (69 %) | 0.081 (92 %) | 0.902 (55 %) | 1.021 (49 %) | 1 | met |
| sf, worst delay, typical wiring | sf, 85 C, 1.62 / 3.0 V | 1.781 (64 %) | 1.626 (67 %) | 0.155 (84 %) | 1.028 (49 %) | 0.916 (54 %) | 1 | met |
| sf, worst delay, wiring high | sf, 85 C, 1.62 / 3.0 V, wiring R x 1.15 and C x 1.15 | 1.858 (63 %) | 1.689 (66 %) | 0.168 (83 %) | 1.043 (48 %) | 0.928 (54 %) | 1 | met |
| sf, worst delay, wiring low | sf, 85 C, 1.62 / 3.0 V, wiring R x 0.85 and C x 0.85 | 1.706 (66 %) | 1.563 (69 %) | 0.143 (86 %) | 1.014 (49 %) | 0.904 (55 %) | 1 | met |
| sf, worst skew, typical wiring | sf, 85 C, 1.98 / 3.0 V | 1.712 (66 %) | 1.522 (70 %) | 0.191 (81 %) | 1.026 (49 %) | 0.917 (54 %) | 1 | met |
| sf, worst skew, wiring high | sf, 85 C, 1.98 / 3.0 V, wiring R x 1.15 and C x 1.15 | 1.784 (64 %) | 1.577 (68 %) | 0.207 (79 %) | 1.043 (48 %) | 0.929 (54 %) | 1 | met |
| sf, worst skew, wiring low | sf, 85 C, 1.98 / 3.0 V, wiring R x 0.85 and C x 0.85 | 1.641 (67 %) | 1.467 (71 %) | 0.175 (83 %) | 1.013 (49 %) | 0.905 (55 %) | 1 | met |
| ff, worst delay, kit res/cap high | ff, 85 C, 1.62 / 3.0 V, res/cap hh | 1.608 (68 %) | 1.521 (70 %) | 0.087 (91 %) | 0.902 (55 %) | 0.910 (55 %) | 1 | met |
| ss, worst delay, kit res/cap low | ss, 85 C, 1.62 / 3.0 V, res/cap ll | 2.007 (60 %) | 1.874 (63 %) | 0.133 (87 %) | 1.038 (48 %) | 1.036 (48 %) | 1 | met |
| ss, worst delay, wiring C x 0.9 | ss, 85 C, 1.62 / 3.0 V, wiring C x 0.9 | 1.956 (61 %) | 1.832 (63 %) | 0.124 (88 %) | 1.035 (48 %) | 1.033 (48 %) | 1 | met |
| ss, worst delay, wiring C x 1.1 | ss, 85 C, 1.62 / 3.0 V, wiring C x 1.1 | 2.057 (59 %) | 1.916 (62 %) | 0.142 (86 %) | 1.041 (48 %) | 1.039 (48 %) | 1 | met |
| typical, typical wiring | tt, 27 C, 1.8 / 3.3 V | 1.471 (71 %) | 1.390 (72 %) | 0.081 (92 %) | 0.803 (60 %) | 0.798 (60 %) | 1 | met |
| typical, wiring C x 0.9 | tt, 27 C, 1.8 / 3.3 V, wiring C x 0.9 | 1.435 (71 %) | 1.360 (73 %) | 0.074 (93 %) | 0.802 (60 %) | 0.797 (60 %) | 1 | met |
| typical, wiring C x 1.1 | tt, 27 C, 1.8 / 3.3 V, wiring C x 1.1 | 1.507 (70 %) | 1.419 (72 %) | 0.088 (91 %) | 0.804 (60 %) | 0.799 (60 %) | 1 | met |

Wiring capacitance, runs at C x 0.9 and x 1.1 (R as extracted), the change per 10 %:

| point | tplh per +10 % C | tphl per +10 % C | skew per +10 % C |
|---|---|---|---|
| ss, 85 C, 1.62 / 3.0 V | +50.8 ps | +41.6 ps | +9.1 ps |
| tt, 27 C, 1.8 / 3.3 V | +36.0 ps | +29.3 ps | +6.7 ps |
<!-- end of the crossings table -->

## What the study shows

* Slow and cold is not the slow corner of this cell. At ss, -40 C the delays are about 14 %
  shorter than at ss, 85 C, so the cell shows no temperature inversion at these supplies.
* Fast and hot at the low supplies (ff, 85 C, 1.62 / 3.0 V) is ff's slowest point, and it
  keeps 68 % margin on tplh.
* The wiring moves the delays by about 4 % for a 15 % change of both R and C (tplh at ss,
  85 C, 1.62 / 3.0 V from 2.007 to 1.918 ns with the wiring low; at ff's worst delay from
  1.608 to 1.677 ns with it high). The skew moves least: its worst, 0.191 ns at sf, 85 C,
  1.98 / 3.0 V, becomes 0.207 ns with the wiring high.
* Per 10 % of wiring capacitance, tplh grows by 51 ps at ss, 85 C, 1.62 / 3.0 V (2.5 %) and
  by 36 ps at tt, 27 C (2.4 %), tphl by 42 and 29 ps, and the skew by 9 and 7 ps.
* The runs with the wiring as extracted repeat the sign-off run's figures at the same ten
  points exactly (every figure of the delay bench to the printed digit), so the study's runs
  are built as signoff's are.

No case failed, so no row was added to the configuration and nothing was listed in
tests/misses. The points are those where the sign-off run is worst for each corner. A
crossing elsewhere on the grid was not run.
