# ingressdrive

Level-shifting gate drivers on sky130, for the readout of a capacitive 3-axis
accelerometer: the 1.8 V front-end's clock phases are lifted to 3.3 V for thick-oxide
switches and electrode drivers. A Python library and Makefile flow writes each cell's
schematic from its sizes, draws its layout with its own klayout.db primitives, and writes
its LEF; the project's benches are plain ngspice decks.

Cells now: `ls18to33_c1p2`, the 1.8-to-3.3 V level shifter with a tapered output driver
into 1.2 pF, with a VDDL-absent detector that holds OUT low while VDDL is absent (note
"Power-up of ls18to33" in doc/), drawn in the compact floorplan of the note "Floorplan of
ls18to33_c1p2", and the same circuit sized for 0.5 pF and 5 pF (`ls18to33_c0p5`,
`ls18to33_c5p0`). Each cell's specification is its locked limits file
(`signoff/ls18to33.limits.toml` for the central cell), and each has a datasheet,
`views/CELL/datasheet.md`. The library page `doc/library.md` sets the cells side by side.

The electrode drive `edrive4` is being built (note "Electrode drive edrive4" in doc/). Four
channels of the central cell, each with a reset device, are granted one at a time by logic on
VDDL, so that no two electrodes are ever above 10 % of VDDH together, and a detector armed by
VDDL resets every channel while VDDL is absent. It exists as a schematic
(`views/edrive4/edrive4.spice`, written by `make` from `designs/edrive4/sizes.json`), and CI
holds it to every row of its specification on that schematic. Its layout and views are not
built yet.

## Two commands

    make          # sets up the project's Python, then builds every view of every cell into build/
    make test     # stages in turn: build, pytest, the guard-ring check, `signoff run` of every
                  # configuration whole (signoff/ls18to33.toml and signoff/edrive4.toml), the
                  # datasheets; prints signoff/pending (what is not met or not built yet)

On a fresh machine the first `make` makes a venv of its own, `build/venv`, with the
system's `python3` (3.11 or newer) and installs into it the pinned packages of
`requirements.lock` (from PyPI) and this package, editable; nothing is installed outside
`build/`. It does so again whenever `requirements.lock` or `pyproject.toml` is newer than
the venv's stamp (`build/venv/installed.stamp`). Every target uses that venv's Python.

`make test` runs each stage even when an earlier one failed, prints each stage's verdict
and duration, and exits non-zero when any stage failed (pytest's exit 5, no tests
collected, is a failure). The stages are commands in the variables `BUILD`, `PYTEST`,
`RINGS`, `SIGNOFF` and `DATASHEET`, which `tests/test_make.py` replaces with stand-ins that
pass or fail.

`make views` copies the built schematic and LEF into `views/CELL/`, where they are
committed, and the electrode drive's schematic into `views/edrive4/`. It also writes the cell's
xschem symbol from its schematic (`ingressdrive.symbol`). Sign-off compares the committed
schematics and LEF with the ones just built, and `tests/test_symbol.py` has xschem netlist the
symbol.

`make rings` runs the project's guard-ring check (`ingressdrive.checks.guard_ring`) on each
cell's GDS: every thick-oxide device must sit in a closed tap ring of the right type, with
contacts and metal all round, on VSS (P-tap) or VDDH (N-tap) by the labels. Extraction cannot
see a missing ring, so `signoff` does not judge this; the planted fault `delete_guard_ring`
runs it as its command. `make pictures` renders each cell's layout to
`doc/pictures/CELL.png` (`ingressdrive.layout.picture`, at most 150 kB), which is committed.
`make verilog` writes the cell's behavioural Verilog model (`ingressdrive.verilog`) with the
delays of the last sign-off run (typical, and the least and greatest under the defines
LS18TO33_MIN and LS18TO33_MAX) and the shortest IN pulses that reach OUT at the same points,
which `make pulses` finds on the extracted cell with the pulse bench and keeps in
designs/CELL/pulses.csv (`ingressdrive.pulses`). The model drops a shorter pulse, as the cell
does. `tests/test_verilog.py` runs it in Icarus against ngspice runs of the extracted cell.
`make crossings` runs the crossings study of ls18to33 outside CI (`ingressdrive.crossings`):
the delay bench on the extracted cell at slow-cold, fast-hot-low-supply, wiring and res/cap
crossings, at points taken from the last sign-off run, and writes its table into the note
"Crossings of ls18to33_c1p2" (doc/).

The load is an input. `CELL` names a cell by its load (ls18to33_c1p2 at 1.2 pF, the default;
ls18to33_c0p5 and ls18to33_c5p0). `make CELL=ls18to33_c5p0` draws that cell from
designs/ls18to33_c5p0/sizes.json and writes its schematic, LEF and benches under build/, and
`signoff run signoff/ls18to33_c5p0.toml` then signs it off against its locked limits. CI
builds and signs off the central cell alone, since the budget has no room for the others yet.
After such a run, `make delays CELL=...` keeps its delays in designs/CELL/delays.csv,
`make pulses CELL=...` its shortest pulses in designs/CELL/pulses.csv, and `make views
CELL=...` and `make verilog CELL=...` write the cell's schematic, LEF, symbol and Verilog model
into views/CELL/. CI's datasheet stage fails, naming the file, when one of them differs from
the run that its datasheet names or from its regeneration.

## Electrode drive

The replay and the sweep of the electrode drive are written from two slot tables,
`benches/edrive4/replay.toml` and `sweep.toml`, by the sequence writer
(`python -m ingressdrive sequence`). It writes the PWL sources of SEL[3:0] that the benches
include and the marks (slots, hand-overs, mode changes, sweep steps) that their post script
(`python -m ingressdrive.post seq` and `sweep`) counts overlaps, missed slots, dead time and
arrival against. The written files are committed, and `tests/test_sequence.py` fails when
they differ from the tables. A Verilog model of the front-end's sequencer
(`tests/cases/sequence/`) gives the same SEL edges under Icarus. The powerup and dropout
benches hold SEL at the sequencer's reset state, and their post script
(`python -m ingressdrive.post powerup` and `dropout`) counts overlaps and the highest
electrode from their raw files.

`make standin` (outside CI) draws four channels side by side on shared supply straps
(`ingressdrive.layout.standin`), extracts them with `signoff extract`, prints each supply net's
resistors and nodes against one channel's times four, and runs the replay and the sweep on them
at one point on one thread (`STANDIN_POINT`, default `tt,85,1.8,3.3`), printing where each run's
time goes.

## Sizing

`make size` runs the sizing step of ls18to33 (note "Sizing of ls18to33_c1p2", section 8).
A full sweep of the starting sizes by `signoff sim` chooses the inner points by behaviour
(each row's worst point and mismatch sample). A seeded Optuna search (`optuna`) then rejects
candidates by the hand estimate and by their planned area, draws and extracts the others
(the project's primitives, `signoff extract`) and simulates them at those points through
spicelib (`spicelib`, ngspice, one thread a run). A candidate must keep 40 % margin on every
row, and among those the best ratio to the aims wins. The chosen sizes are swept again at
every point and mismatch sample, and a point short of margin joins the inner set for another
round. The result goes to `designs/ls18to33_c1p2/sizes.json`, which records the inner set, the
seed, the batch size and the trial count, and then `make views` runs. SIZE_JOBS sets the
workers (default 2). Its last run, on 6 workers, took 10 min 22 s for one round of two sweeps
and a search of 32 trials (note "Sizing of ls18to33_c1p2", section 8, run S10).

`make size CELL=NAME` (or `python -m ingressdrive size ls18to33 --cload PF --search`) sizes
the cell of any load from 0.1 to 10 pF into designs/NAME/sizes.json, starting from the
central cell's sizes with its chain scaled to the load when NAME has none yet. A load with a
locked limits file (0.5, 1.2 and 5 pF) is sized against it. Any other load gets limits
derived by the rule the locked files follow (every row as at 1.2 pF, average current at most
2.5 x cload x 3.3 V x 2 MHz), written to build/limits/ and marked not signed off
(`ingressdrive.loads`). A load outside the range, or sizes whose load disagrees with their
limits, is refused.

`make` replays that search from the committed record into `build/sizes/ls18to33.json` (no
sweep: the sign-off run is the sweep), printing each batch and the loop's time on
SIZE_JOBS workers, and `signoff run` compares the two files byte for byte.

## Datasheets

`make datasheet` (`python -m ingressdrive datasheet CELL`) writes `views/CELL/datasheet.md`
and its two plots (SVG, matplotlib) from the cell's last sign-off run in build/signoff/:
the specification table from `spec/values.csv` (min, typical at tt, 27 C, 1.8 V / 3.3 V,
max, the worst point and the margin of every row), the verdict from `report.json`, the
power-up waveforms at the worst point from the files that the powerup bench writes in that
run, and the seeds from its decks. Three runs of its own on the extracted cell by
`signoff sim` add what no row covers: the VDDH current while VDDL ramps over 1 ms, VDDH ramps
of 1 ms and 10 ms at 85 C (detector bench), and a VDDL dropout with IN high (dropout bench).
It then writes `doc/library.md` from the committed datasheets. The datasheet names the
commit of the run, which must be a clean work tree to be committed.

The stage `datasheet` of `make test` (`make datasheet-check`) regenerates the central cell's
datasheet from CI's own sign-off run into build/datasheet/ and fails when a figure differs
from the committed one by more than 1 % or any other text differs (the commit it names
aside). CI does not run the sign-off of the 0.5 pF and 5 pF cells, so their datasheets come
from recorded runs: the stage builds those cells and fails when a file that their run read
(schematic, LEF, benches, sizes) has changed since. The layout code is not covered by that
check beyond the LEF, since a GDS carries the time it was written. The plots are
regenerated but not compared with the committed ones. The stage also fails when
`doc/library.md` differs from the committed datasheets.

## Tools this project needs

- `signoff`, the sign-off command of this machine: it judges what the project builds
  (DRC in the kit's KLayout deck and Magic's full rules, LVS with Magic and Netgen, Magic
  R and C extraction, the LEF, the specification's rows after extraction over corners and
  mismatch). Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
  means that every failing item stands on `signoff/pending`.
- ngspice, Magic, Netgen and KLayout on PATH, and the sky130A kit under `$PDK_ROOT`.
- Python 3.11 or newer as `python3`, and PyPI reachable for the first `make` (klayout,
  optuna, spicelib, matplotlib and pytest, pinned with what they install in
  `requirements.lock`).
- `signoff` is also used by the build: `make` and `make size` call `signoff extract` on
  each sizing candidate, and `make size` calls `signoff sim` for its sweeps.

CI runs `.ci/run`, which checks that the machine has these tools and then runs the two
commands above, `make` and `make test`.

## Sign-off status

A cell is signed off only when `signoff run signoff/NAME.toml` ends in `SIGNOFF PASS`. Every
check has then passed: DRC, LVS, extraction, the LEF, every row of the specification at each
of its points and mismatch samples after extraction, and, where the configuration lists them,
the rebuilt sizes and every planted fault caught, with nothing of the cell left on
signoff/pending.

| cell | load | verdict | run | committed views (views/CELL/) |
|---|---|---|---|---|
| ls18to33_c1p2 | 1.2 pF | SIGNOFF OPEN | CI's run of each commit; its datasheet's run, `signoff run signoff/ls18to33.toml -j 2` in the work tree of commit 7784720 with the power-up ramps drawn as single segments | schematic, LEF, xschem symbol, Verilog model, datasheet |
| ls18to33_c0p5 | 0.5 pF | SIGNOFF PASS | `signoff run signoff/ls18to33_c0p5.toml -j 2` after `make CELL=ls18to33_c0p5` in the same work tree, the run its datasheet and its Verilog model's delays (designs/ls18to33_c0p5/delays.csv) come from (first signed off in run L0s, note "Sizing of ls18to33_c1p2", section 9); not run in CI | schematic, LEF, xschem symbol, Verilog model, datasheet |
| ls18to33_c5p0 | 5 pF | SIGNOFF PASS | `signoff run signoff/ls18to33_c5p0.toml -j 4` after `make CELL=ls18to33_c5p0` in the same work tree, the run its datasheet and its model's delays come from (first signed off in run L5s, same note, section 9); not run in CI | schematic, LEF, xschem symbol, Verilog model, datasheet |
| edrive4 | 1.2 pF a channel | SIGNOFF OPEN | CI's run of each commit, on the schematic: every row met, each on signoff/pending until the layout is judged after extraction | schematic |

ls18to33_c1p2 meets every row of its specification, parser_agree included, and its run ends
in `SIGNOFF OPEN` for one item alone: the planted fault `halve_latch_pulldown` is not caught,
since the margin-first cell with its latch pull-downs halved still meets tplh (2.221 ns at its
worst point). The design is not weakened to catch it, and the row stands on signoff/pending.
The planted faults are run in the central cell's configuration only, so the other cells'
verdicts hold no fault check.

## Layout of the repository

    src/ingressdrive/   the library: spec, kit, circuit, netlist, ngspice and bench (runs of the benches),
                        kitfigures (the kit's per-um figures, data/kit_figures.json), estimate (hand CV/I),
                        optimise (the sizing step), crossings (the crossings study), wiring (per-net
                        wiring capacitance of an extraction), raw, edges and post (the delay bench's raw
                        file read again), values (signoff's values.csv of a run), symbol, pulses, verilog
                        and datasheet (views), sequence (the electrode drive's SEL sources and marks),
                        layout/ (tech, primitives, floorplan, cells, lef, picture, standin), checks/ (guard rings)
    designs/NAME/       sizes.json of each design; each cell's pulses.csv and a recorded cell's delays.csv
                        for its Verilog model
    benches/NAME/       ngspice decks: delay, power, fast and powerup carry rows; dropout and detector
                        print figures for the power-up note and the datasheet (`signoff sim CONFIG BENCH`),
                        and pulse the width of an IN pulse that reaches OUT for the Verilog model;
                        benches/edrive4: seq, sweep, powerup, dropout and idle carry rows; grant and
                        detector print a hand-over's timing and the detector's trip points
    views/CELL/         generated schematic, LEF, xschem symbol, behavioural Verilog model and datasheet
                        with its plots (committed; do not edit)
    signoff/            configurations, the locked limits files, pending
    tests/              pytest; tests/cases (inputs written here), tests/fixtures, tests/faults, tests/misses
    doc/                design notes, the review table (design_review.rst), the library page and the
                        layout pictures (doc/pictures)
