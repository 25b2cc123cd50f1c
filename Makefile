VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv osdi sim model unit signoff pending test inductor ripple trim-crossings spur-transistor spread datasheet faults-list layout layout-png clean

all: test

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet numpy pytest

venv: $(PYTHON)

# the Verilog-A model, which every simulation of the macro's configurations loads
OSDI := build/osdi/vco4488.osdi

$(OSDI): models/vco4488.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

osdi: $(OSDI)

# whole circuit at tt
sim: $(PYTHON) $(OSDI) layout
	signoff sim signoff/vco4488.toml function --corner tt
	signoff sim signoff/vco4488.toml trim --corner tt

model: $(PYTHON) $(OSDI) layout
	signoff sim signoff/vco4488.toml model --corner tt --out build/model_tt

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# every simulation takes one core: command benches run theirs one at a time, and each
# configuration gets its own share of the cores through signoff's -j, so that no run's
# wall time, and no time-out, depends on what the other configurations are doing
export BENCH_WORKERS := 1
CORES := $(shell nproc)
BLOCKS := vco4488_bank vco_tail vco_buffer vco4488_core vco_cmloop
ONE_CORE := $(BLOCKS) vco4488_crossings_high
CONFIGS := $(ONE_CORE) vco4488_crossings vco4488

# the drawn blocks and the single crossing take a minute or two on one core each and run side by
# side, then the crossings and the models configuration each take every core in turn; on a machine
# with fewer cores than those small configurations they run one after another
signoff: $(PYTHON) $(OSDI) layout
	mkdir -p build/logs
	status=0; \
	if [ $(CORES) -ge $(words $(ONE_CORE)) ]; then \
	    pids=""; \
	    for config in $(ONE_CORE); do signoff run -j 1 signoff/$$config.toml > build/logs/signoff_$$config.log 2>&1 & pids="$$pids $$!"; done; \
	    for pid in $$pids; do wait $$pid || status=1; done; \
	else \
	    for config in $(ONE_CORE); do signoff run -j $(CORES) signoff/$$config.toml > build/logs/signoff_$$config.log 2>&1 || status=1; done; \
	fi; \
	for config in vco4488_crossings vco4488; do signoff run -j $(CORES) signoff/$$config.toml > build/logs/signoff_$$config.log 2>&1 || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run signoff/$$config.toml"; cat build/logs/signoff_$$config.log; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

inductor ripple: $(PYTHON) $(OSDI) layout
	signoff sim signoff/vco4488.toml $@ --corner tt

# the whole trim bench at each crossing, one corner at a time; its figures are recorded in the README
CROSSINGS := ss_bcs_cold ff_wcs_hot ff_hot_low fs_hot ss_cold_high

build/crossings_trim.toml: signoff/vco4488_crossings.toml
	mkdir -p build
	printf 'include = "signoff/vco4488_crossings.toml"\n\n[[bench]]\nname = "trim"\ncommand = "python3 benches/trim_bench.py"\ncell = ["vco4488_core", "vco4488_bank", "vco_tail", "vco_buffer", "vco_cmloop"]\n' > $@

trim-crossings: $(PYTHON) $(OSDI) layout build/crossings_trim.toml
	for corner in $(CROSSINGS); do signoff sim build/crossings_trim.toml trim --corner $$corner --out build/trim_$$corner > build/trim_$$corner.log 2>&1; status=$$?; cat build/trim_$$corner.log; [ $$status = 0 ] || exit 1; done

# untrimmed frequency at CAP 4 and 0.6 V over 12 mismatch samples a corner, for the datasheet
build/spread.toml: signoff/vco4488.toml
	mkdir -p build
	printf 'include = "signoff/vco4488.toml"\n\n[[spec]]\nname = "untrimmed_spread"\nfigure = "function.freq_mhz"\nmin = 0\nunit = "MHz"\nsamples = 12\nstretch = true\nabout = "frequency at CAP 4, TAIL 8 and 0.6 V before trim, fixed-seed mismatch"\n' > $@

spread: $(PYTHON) $(OSDI) layout build/spread.toml
	for corner in tt ss_cold ss_hot ff_cold; do signoff sim build/spread.toml function --corner $$corner --out build/spread_$$corner > build/spread_$$corner.log 2>&1; status=$$?; cat build/spread_$$corner.log; [ $$status = 0 ] || exit 1; done

# datasheet plots and result tables from one sign-off run's folders, written over the committed ones
RUNS ?= build/signoff
SPREAD ?= build
LABEL ?= the sign-off run in $(RUNS)

datasheet: $(PYTHON)
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/datasheet_plots.py $(RUNS) --spread $(SPREAD) --label "$(LABEL)"

# the whole circuit with 5 mV of 25 MHz ripple on VDD at three tuning voltages, beside the model, at tt,
# ff_cold and ss_hot; its figures are recorded in the design notes
build/spur.toml: signoff/vco4488.toml
	mkdir -p build
	printf 'include = "signoff/vco4488.toml"\n\n[[bench]]\nname = "spur"\ncommand = "python3 benches/spur_bench.py"\ncell = ["vco4488_core", "vco4488_bank", "vco_tail", "vco_buffer", "vco_cmloop"]\nminutes = 120\n' > $@

spur-transistor: $(PYTHON) $(OSDI) layout build/spur.toml
	for corner in tt ff_cold ss_hot; do signoff sim build/spur.toml spur --corner $$corner --out build/spur_$$corner > build/spur_$$corner.log 2>&1; status=$$?; cat build/spur_$$corner.log; [ $$status = 0 ] || exit 1; done

# drawn blocks, from the Magic script, with the marker layers added
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := vco4488_bank vco4488_pair vco_tail vco_buffer vco4488_core vco_cmloop

# magic exits 0 after a Tcl error in the script, so no GDS of an earlier run may stay behind
layout:
	rm -rf build/gds
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco4488.tcl > build/magic.log 2>&1 || (tail build/magic.log; false)
	$(PYTHON_EXE) layout/finish_gds.py $(DRAWN:%=build/gds/%.gds)
	for cell in $(filter-out vco4488_pair,$(DRAWN)); do $(PYTHON_EXE) layout/extract.py $$cell || exit 1; done
	$(PYTHON_EXE) layout/extract.py vco4488_pair layout/vco4488_pair.sp

layout-png: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/plot_gds.py build/gds/$$cell.gds doc/$$cell.png; done

clean:
	rm -rf build spec
