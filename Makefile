VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv sim unit signoff pending test inductor ripple faults-list layout layout-png clean

all: test

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet numpy pytest

venv: $(PYTHON)

# whole circuit at tt
sim: $(PYTHON) layout
	signoff sim signoff/vco4488.toml function --corner tt
	signoff sim signoff/vco4488.toml trim --corner tt

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# drawn blocks first, each on its own configuration
BLOCKS := vco4488_bank vco_tail vco_buffer vco4488_pair vco4488_core

signoff: $(PYTHON) layout
	for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done
	signoff run signoff/vco4488.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

inductor ripple: $(PYTHON) layout
	signoff sim signoff/vco4488.toml $@ --corner tt

# drawn blocks, from the Magic script, with the marker layers added
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := vco4488_bank vco4488_pair vco_tail vco_buffer vco4488_core

layout:
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco4488.tcl > build/magic.log 2>&1 || (tail build/magic.log; false)
	$(PYTHON_EXE) layout/finish_gds.py $(DRAWN:%=build/gds/%.gds)
	for cell in $(filter-out vco4488_pair,$(DRAWN)); do $(PYTHON_EXE) layout/extract.py $$cell || exit 1; done
	$(PYTHON_EXE) layout/extract.py vco4488_pair layout/vco4488_pair.sp

layout-png: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/plot_gds.py build/gds/$$cell.gds doc/$$cell.png; done

clean:
	rm -rf build spec
