PYTHON ?= python3
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
CELL := sar_comparator

.PHONY: all venv sizes netlist layout signoff test pytest clean

all: venv netlist layout signoff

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

signoff: netlist layout
	signoff run signoff/$(CELL).toml

test: all pytest

pytest: venv
	$(VENV_PYTHON) -m pytest -q tests

clean:
	rm -rf build
