# ingressdrive

Level-shifting gate drivers on sky130, for the readout of a capacitive 3-axis
accelerometer: the 1.8 V front-end's clock phases are lifted to 3.3 V for thick-oxide
switches and electrode drivers. A Python library and Makefile flow writes each cell's
schematic from its sizes, draws its layout with its own klayout.db primitives, and writes
its LEF; the project's benches are plain ngspice decks.

Cells now: `ls18to33_c1p2`, the 1.8-to-3.3 V level shifter with a tapered output driver
into 1.2 pF. Its specification is the locked `signoff/ls18to33.limits.toml`.

## Two commands

    make          # builds every view of every cell from source into build/
    make test     # pytest, the views, then `signoff run signoff/ls18to33.toml` whole,
                  # then prints signoff/pending (what is not met or not built yet)

`make views` copies the built schematic and LEF into `views/CELL/`, where they are
committed; sign-off compares the committed views with the ones just built.

## Tools this project needs

- `signoff`, the sign-off command of this machine: it judges what the project builds
  (DRC in the kit's KLayout deck and Magic's full rules, LVS with Magic and Netgen, Magic
  R and C extraction, the LEF, the specification's rows after extraction over corners and
  mismatch). Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
  means that every failing item stands on `signoff/pending`.
- ngspice, Magic, Netgen and KLayout on PATH, and the sky130A kit under `$PDK_ROOT`.
- Python 3.11 with the packages of `requirements.lock` (`.ci/run` makes a venv of them).

CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Layout of the repository

    src/ingressdrive/   the library: spec, kit, circuit, netlist, ngspice and bench (runs of the benches),
                        layout/ (tech, primitives, cells, lef)
    designs/NAME/       sizes.json of each design
    benches/NAME/       ngspice decks
    views/CELL/         generated schematic and LEF (committed; do not edit)
    signoff/            configurations, the locked limits files, pending
    tests/              pytest; tests/cases (inputs written here), tests/fixtures, tests/faults, tests/misses
    docs/               review table and design notes
