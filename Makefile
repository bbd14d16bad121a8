# ingressdrive: set-up, every cell's views, tests and sign-off (the README lists the targets)
#
# Each stage of `make test` is a command in a variable, so that one can be replaced on
# the command line (tests/test_make.py does, with stand-ins that pass or fail):
#   BUILD    the build stage           (default: make all)
#   PYTEST   the test suite            (default: the venv's pytest; its exit 5, no tests
#                                        collected, fails the stage like any non-zero exit)
#   RINGS    the guard-ring check      (default: make rings)
#   SIGNOFF  the sign-off command      (default: signoff, from the machine's PATH)
#   DATASHEET the datasheets          (default: make datasheet-check)
# SIZE_JOBS sets the sizing's workers (ngspice runs and extractions at once; default 2).

SYSTEM_PYTHON ?= python3
VENV := build/venv
VENV_STAMP := $(VENV)/installed.stamp
PYTHON = $(VENV)/bin/python
SIGNOFF = signoff
BUILD = $(MAKE) --no-print-directory all
PYTEST = $(PYTHON) -m pytest -q
RINGS = $(MAKE) --no-print-directory rings
DATASHEET = $(MAKE) --no-print-directory datasheet-check
export PYTHONPATH := $(CURDIR)/src

CENTRAL := ls18to33_c1p2
CELL ?= $(CENTRAL)
TOP := $(CELL)
SIZES := designs/$(CELL)/sizes.json
SOURCES := $(wildcard src/ingressdrive/*.py src/ingressdrive/layout/*.py src/ingressdrive/optimise/*.py)
BUILT := build/views/$(TOP)/$(TOP).spice build/gds/$(TOP).gds build/views/$(TOP)/$(TOP).lef
SIGNOFF_CONFIGS := signoff/ls18to33.toml signoff/edrive4.toml
EDRIVE := build/views/edrive4/edrive4.spice
# cells whose sign-off CI does not run: their datasheets and models come from recorded runs
RECORDED := ls18to33_c0p5 ls18to33_c5p0
# a recorded cell's delays: the rows tplh and tphl of its recorded run, for its Verilog model
DELAYS := designs/$(CELL)/delays.csv
# every cell's shortest IN pulses that reach OUT, for its Verilog model
PULSES := designs/$(CELL)/pulses.csv
IS_CENTRAL := $(filter $(CENTRAL),$(CELL))
MODEL_VALUES := $(if $(IS_CENTRAL),build/signoff/ls18to33/spec/values.csv,$(DELAYS))
CONFIG := signoff/$(if $(IS_CENTRAL),ls18to33,$(CELL)).toml
SIZE_JOBS ?= 2
SIZED := build/sizes/ls18to33.json
SIZING_INPUTS := $(wildcard benches/ls18to33/*.sp) src/ingressdrive/data/kit_figures.json signoff/ls18to33.limits.toml

GDS := build/gds/$(TOP).gds

.PHONY: all venv views verilog delays pulses size test pytest rings pictures crossings standin signoff datasheet datasheet-check clean
.DELETE_ON_ERROR:

# Another cell's views are drawn on demand (make CELL=ls18to33_c5p0); CI builds and replays the central one.
ifeq ($(CELL),$(CENTRAL))
all: $(BUILT) $(SIZED) $(EDRIVE)
else
all: $(BUILT) build/benches/$(CELL)/delay.sp
endif

# the central cell's benches, with the cell's name in their instance line
build/benches/$(CELL)/delay.sp: $(VENV_STAMP) $(wildcard benches/ls18to33/*.sp) src/ingressdrive/loads.py
	$(PYTHON) -m ingressdrive.loads $(CELL)

# The venv is made, or brought up to date, when it is missing or older than the lock.
venv: $(VENV_STAMP)
$(VENV_STAMP): requirements.lock pyproject.toml
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.lock
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-deps -e .
	touch $@

build/views/$(TOP)/$(TOP).spice: $(VENV_STAMP) $(SIZES) $(SOURCES)
	$(PYTHON) -m ingressdrive netlist ls18to33 --sizes $(SIZES) --out build/views

# the electrode drive's schematic: its channels take the central cell's sizes
$(EDRIVE): $(VENV_STAMP) designs/edrive4/sizes.json designs/$(CENTRAL)/sizes.json $(SOURCES)
	$(PYTHON) -m ingressdrive netlist edrive4 --sizes designs/edrive4/sizes.json --out build/views

build/gds/$(TOP).gds: $(VENV_STAMP) $(SIZES) $(SOURCES)
	$(PYTHON) -m ingressdrive layout ls18to33 --sizes $(SIZES) --out build/gds

build/views/$(TOP)/$(TOP).lef: build/gds/$(TOP).gds $(VENV_STAMP) $(SOURCES)
	$(PYTHON) -m ingressdrive lef ls18to33 --sizes $(SIZES) --gds $< --out build/views

views: $(BUILT) $(if $(IS_CENTRAL),$(EDRIVE))
	mkdir -p views/$(TOP) && cp build/views/$(TOP)/$(TOP).spice build/views/$(TOP)/$(TOP).lef views/$(TOP)/
	$(if $(IS_CENTRAL),mkdir -p views/edrive4 && cp $(EDRIVE) views/edrive4/)
	$(PYTHON) -m ingressdrive.symbol views/$(TOP)/$(TOP).spice --out views/$(TOP)/$(TOP).sym

# The replay of the committed search: its time on SIZE_JOBS workers is printed as it goes.
$(SIZED): $(VENV_STAMP) $(SIZES) $(SOURCES) $(SIZING_INPUTS)
	$(PYTHON) -m ingressdrive size ls18to33 --cell $(CENTRAL) --replay --out $@ -j $(SIZE_JOBS)

size: $(VENV_STAMP)
	$(PYTHON) -m ingressdrive size ls18to33 --cell $(CELL) --search --out $(SIZES) -j $(SIZE_JOBS)
	$(MAKE) --no-print-directory $(if $(IS_CENTRAL),views,all)

pytest: $(VENV_STAMP)
	$(PYTEST)

rings: $(GDS)
	$(PYTHON) -m ingressdrive.checks.guard_ring $(GDS)

# The behavioural Verilog model takes its delays from the last sign-off run's values, and a recorded cell's from
# its delays file, which `make delays CELL=...` writes after that cell's sign-off run. Its pulse widths come from
# `make pulses`, which bisects the pulse bench on the extracted cell at the points of those delays.
verilog: $(VENV_STAMP)
	$(PYTHON) -m ingressdrive.verilog $(if $(IS_CENTRAL),,--cell $(TOP) )--values $(MODEL_VALUES) --pulses $(PULSES) \
		--out views/$(TOP)/$(TOP).v

pulses: $(BUILT)
	$(SIGNOFF) extract $(CONFIG) $(TOP) -j 1 --out build/pulses/$(TOP)/signoff --to build/pulses/$(TOP)/extracted
	$(PYTHON) -m ingressdrive.pulses --cell $(TOP) --values $(MODEL_VALUES) \
		--netlist build/pulses/$(TOP)/extracted/$(TOP).spice --out $(PULSES) -j $(SIZE_JOBS)

delays: $(VENV_STAMP)
	$(PYTHON) -m ingressdrive.values build/signoff/$(CELL)/spec/values.csv --rows tplh,tphl --out $(DELAYS) \
		--run 'the sign-off run that views/$(CELL)/datasheet.md names'

# The crossings study (outside CI) takes its points from the last sign-off run's values.
crossings: $(GDS)
	$(PYTHON) -m ingressdrive crossings ls18to33 -j $(SIZE_JOBS)

# The electrode drive's cost before its layout (outside CI): four channels on shared rails, extracted, and the
# replay and the sweep run on them at one point, one thread.
STANDIN_POINT ?= tt,85,1.8,3.3
standin: $(GDS) $(EDRIVE)
	$(PYTHON) -m ingressdrive.layout.standin --extract
	$(PYTHON) -m ingressdrive.layout.standin --time $(STANDIN_POINT)

pictures: $(GDS)
	$(PYTHON) -m ingressdrive.layout.picture $(GDS) doc/pictures/$(TOP).png

# The datasheet of CELL from its last sign-off run and runs of its own, then the library page.
datasheet: $(VENV_STAMP)
	$(PYTHON) -m ingressdrive datasheet $(CELL) -j $(SIZE_JOBS)
	$(PYTHON) -m ingressdrive datasheet --library

# The central cell's datasheet regenerated from this sign-off run, within 1 % of the committed one; the
# recorded cells' datasheets against the files their runs read, and their views against those runs and their
# regeneration; the library page against the datasheets.
datasheet-check: $(VENV_STAMP)
	$(PYTHON) -m ingressdrive datasheet $(CENTRAL) --check -j $(SIZE_JOBS)
	for cell in $(RECORDED); do $(MAKE) --no-print-directory CELL=$$cell all || exit 1; done
	$(PYTHON) -m ingressdrive datasheet $(RECORDED) --inputs --views
	$(PYTHON) -m ingressdrive datasheet --library --check

# Every configuration is run whole; the pending list is printed whatever the verdict.
define run_signoff
status=0; for config in $(SIGNOFF_CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
echo "--- signoff/pending: what is not met or not built yet ---"; cat signoff/pending; exit $$status
endef

signoff: all
	@$(run_signoff)

# The stages of `make test` call their commands directly (no prerequisites), so that a
# stage replaced by a stand-in builds nothing.
define stage
start=$$(date +%s); if ( $(2) ); then verdict=passed; else verdict=FAILED; status=1; fi; \
echo "=== make test: stage $(1) $$verdict in $$(( $$(date +%s) - start )) s"
endef

test:
	@status=0; \
	$(call stage,build,$(BUILD)); \
	$(call stage,pytest,$(PYTEST)); \
	$(call stage,rings,$(RINGS)); \
	$(call stage,signoff,$(run_signoff)); \
	$(call stage,datasheet,$(DATASHEET)); \
	if [ $$status -ne 0 ]; then echo "=== make test: FAILED (a stage above failed)"; fi; \
	exit $$status

clean:
	rm -rf build
