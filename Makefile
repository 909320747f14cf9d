PYTHON ?= python3
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
CELL := sar_comparator

.PHONY: all build venv tables sizes netlist layout signoff test pytest clean

all: build signoff

build: venv tables netlist layout

# Hdl21 lives in a venv of its own
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --upgrade pip
	$(VENV_PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# Device tables and their plots. Every ngspice run has one thread, and JOBS of them run at once.
JOBS ?= $(shell nproc)

tables: build/tables/done

build/tables/done: $(wildcard snelatch/devices/*.py) | venv
	rm -rf build/tables build/plots
	$(VENV_PYTHON) -m snelatch.devices tables build/tables --jobs $(JOBS)
	$(VENV_PYTHON) -m snelatch.devices plots build/tables build/plots
	touch $@

# The sizer will write this file; until then it is the committed hand-picked cut
sizes: build/sizes/$(CELL).json

build/sizes/$(CELL).json: sizes/$(CELL).json
	mkdir -p $(dir $@)
	cp $< $@

netlist: build/netlist/$(CELL).spice

build/netlist/$(CELL).spice build/netlist/$(CELL).phases.spice &: build/sizes/$(CELL).json $(wildcard snelatch/*.py snelatch/generators/*.py) | venv
	$(VENV_PYTHON) -m snelatch.netlist $< build/netlist/$(CELL).spice --phases build/netlist/$(CELL).phases.spice

# layout begin
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGIC_RC)

.PHONY: lef

layout: build/gds/$(CELL).gds lef

lef: build/lef/$(CELL).lef

# Magic can exit 0 without writing anything, so the recipe looks for the GDS
build/gds/$(CELL).gds: build/netlist/$(CELL).spice $(wildcard snelatch/layout/*.py snelatch/spice/*.py)
	$(PYTHON) -m snelatch.layout $< build/layout --gds $@
	rm -f $@
	$(MAGIC) build/layout/$(CELL).tcl < /dev/null > build/layout/magic.log 2>&1 \
		|| { tail -n 5 build/layout/magic.log; exit 1; }
	test -s $@ || { echo "magic wrote no $@, see build/layout/magic.log"; exit 1; }

# The abstract is read back from the GDS, and its first line names the generator. views/$(CELL).lef is the
# committed copy, which signoff's rebuilt check holds equal to this file
build/lef/$(CELL).lef: build/gds/$(CELL).gds
	rm -f build/layout/$(CELL).lef $@
	$(MAGIC) build/layout/$(CELL).lef.tcl < /dev/null > build/layout/lef.log 2>&1 \
		|| { tail -n 5 build/layout/lef.log; exit 1; }
	test -s build/layout/$(CELL).lef || { echo "magic wrote no LEF, see build/layout/lef.log"; exit 1; }
	mkdir -p $(dir $@)
	{ echo '# $(CELL) abstract, written by Magic lef write -hide from the GDS that snelatch.layout draws'; \
		cat build/layout/$(CELL).lef; } > $@
# layout end

# signoff exits 0 on SIGNOFF OPEN, when everything that failed is pending
signoff: build
	signoff run signoff/$(CELL).toml

test: build pytest signoff

pytest: venv tables
	$(VENV_PYTHON) -m pytest -q tests

clean:
	rm -rf build
