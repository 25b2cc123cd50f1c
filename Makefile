VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv sim unit signoff pending test inductor ripple faults-list clean

all: test

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet numpy pytest

venv: $(PYTHON)

# whole circuit at tt
sim: $(PYTHON)
	signoff sim signoff/vco4488.toml function --corner tt
	signoff sim signoff/vco4488.toml trim --corner tt

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: $(PYTHON)
	signoff run signoff/vco4488.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

inductor ripple: $(PYTHON)
	signoff sim signoff/vco4488.toml $@ --corner tt

clean:
	rm -rf build spec
