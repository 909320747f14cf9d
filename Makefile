PYTHON ?= python3
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
CELL := sar_comparator

.PHONY: all build venv sizes netlist layout signoff test pytest clean

all: build signoff

build: venv netlist layout

# Hdl21 lives in a venv of its own
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --upgrade pip
	$(VENV_PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# The sizer will write this file; until then it is the committed hand-picked cut
sizes: build/sizes/$(CELL).json

build/sizes/$(CELL).json: sizes/$(CELL).json
	mkdir -p $(dir $@)
	cp $< $@

netlist: build/netlist/$(CELL).spice

build/netlist/$(CELL).spice: build/sizes/$(CELL).json $(wildcard snelatch/*.py snelatch/generators/*.py) | venv
	$(VENV_PYTHON) -m snelatch.netlist $< $@

# layout begin
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/gds/$(CELL).gds

# Magic can exit 0 without writing anything, so the recipe looks for the GDS
build/gds/$(CELL).gds: build/netlist/$(CELL).spice $(wildcard snelatch/layout/*.py)
	$(PYTHON) -m snelatch.layout $< build/layout --gds $@
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) build/layout/$(CELL).tcl < /dev/null > build/layout/magic.log 2>&1 \
		|| { tail -n 5 build/layout/magic.log; exit 1; }
	test -s $@ || { echo "magic wrote no $@, see build/layout/magic.log"; exit 1; }
# layout end

# signoff exits 0 on SIGNOFF OPEN, when everything that failed is pending
signoff: build
	signoff run signoff/$(CELL).toml

test: build pytest signoff

pytest: venv
	$(VENV_PYTHON) -m pytest -q tests

clean:
	rm -rf build
