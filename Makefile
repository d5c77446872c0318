PYTHON := build/venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= gm
CORNER ?= tt

.PHONY: all venv signoff check test trim-table crossings bench layout clean

all: venv signoff

venv: build/venv/.done

build/venv/.done: pyproject.toml
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

signoff: venv
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: venv
	$(PYTHON) -m pytest -q tests

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

trim-table: venv
	PYTHONPATH=. $(PYTHON) tools/trim_table.py

# the crossing corners, once outside CI; writes doc/crossings.rst
crossings: venv
	PYTHONPATH=. $(PYTHON) tools/crossings.py

# one bench at one corner, for design work: make bench BENCH=loop CORNER=slow_cold
bench: venv
	signoff sim signoff/toddle_rail.toml $(BENCH) --corner $(CORNER) --samples 0

# drawn input stage and the single-device cell that first checked the kit's isolbox
layout:
	$(PYTHON_EXE) layout/input_stage.py
	$(PYTHON_EXE) layout/input_stage.py nmos_iso
	$(PYTHON_EXE) layout/input_stage.py picture

clean:
	rm -rf build/signoff
