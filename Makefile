# ingressdrive: `make` builds every view of every cell from source into build/;
# `make test` runs the tests and the sign-off; `make views` refreshes the committed
# views (views/CELL/) from the built ones after a change of sizes or layout code.

PYTHON ?= python3
SIGNOFF ?= signoff
export PYTHONPATH := $(CURDIR)/src

TOP := ls18to33_c1p2
SIZES := designs/ls18to33/sizes.json
SOURCES := $(wildcard src/ingressdrive/*.py src/ingressdrive/layout/*.py)
BUILT := build/views/$(TOP)/$(TOP).spice build/gds/$(TOP).gds build/views/$(TOP)/$(TOP).lef

.PHONY: all views test pytest signoff clean
.DELETE_ON_ERROR:

all: $(BUILT)

build/views/$(TOP)/$(TOP).spice: $(SIZES) $(SOURCES)
	$(PYTHON) -m ingressdrive netlist ls18to33 --out build/views

build/gds/$(TOP).gds: $(SIZES) $(SOURCES)
	$(PYTHON) -m ingressdrive layout ls18to33 --out build/gds

build/views/$(TOP)/$(TOP).lef: build/gds/$(TOP).gds $(SOURCES)
	$(PYTHON) -m ingressdrive lef ls18to33 --gds $< --out build/views

views: all
	cp build/views/$(TOP)/$(TOP).spice build/views/$(TOP)/$(TOP).lef views/$(TOP)/

pytest:
	$(PYTHON) -m pytest -q

signoff: all
	$(SIGNOFF) run signoff/ls18to33.toml; status=$$?; \
	echo "--- signoff/pending: what is not met or not built yet ---"; cat signoff/pending; exit $$status

# The stages run in turn, each with its duration printed.
test: all
	@start=$$(date +%s); $(MAKE) --no-print-directory pytest; \
	echo "=== make test: pytest took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	echo "=== make test: signoff took $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
