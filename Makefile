PYTHON := build/venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= gm
CORNER ?= tt

.PHONY: all venv signoff check test trim-table crossings bench offset-mc drift chop-parts layout picture plots clean

all: venv signoff

venv: build/venv/.done

build/venv/.done: pyproject.toml
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# the configurations run side by side, each to its end even when another fails; each leaf's takes
# one core, and the amplifier's asks for more than the machine has, since its four faults each get
# a share of them and the dac fault's model runs at three corners
SIGNOFFS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))
MODELS_CORES ?= 12
.PHONY: $(SIGNOFFS)

signoff: venv
	$(MAKE) --no-print-directory -j 4 layout
	$(MAKE) --no-print-directory --output-sync=target --keep-going -j $(words $(SIGNOFFS)) $(SIGNOFFS)

$(SIGNOFFS): signoff-%:
	@start=$$(date +%s); signoff run signoff/$*.toml -j $(if $(filter toddle_rail,$*),$(MODELS_CORES),1); \
	status=$$?; echo "signoff/$*.toml took $$(( $$(date +%s) - start )) s"; exit $$status

test: venv
	$(PYTHON) -m pytest -q tests

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

trim-table: venv layout
	PYTHONPATH=. $(PYTHON) tools/trim_table.py

# the crossing corners, once outside CI; writes doc/crossings.rst
crossings: venv
	PYTHONPATH=. $(PYTHON) tools/crossings.py

# the datasheet's plots in doc/plots/, outside CI; offset_mc.png reads the curves that make offset-mc
# leaves in build/records/
plots: build/venv/.plots layout
	PYTHONPATH=. $(PYTHON) tools/plots.py

build/venv/.plots: build/venv/.done
	$(PYTHON) -m pip install --quiet -e '.[plots]'
	touch $@

# one bench at one corner, for design work: make bench BENCH=loop CORNER=slow_cold
bench: venv layout
	signoff sim signoff/toddle_rail.toml $(BENCH) --corner $(CORNER) --samples 0

# the fixed-seed runs behind doc/records/, 200 offset and 50 drift samples at tt; SAMPLES=4 tries a
# target out and leaves its record in build/records
JOBS ?= 3
RECORD := PYTHONPATH=. $(PYTHON) tools/records.py --jobs $(JOBS) $(if $(SAMPLES),--samples $(SAMPLES))

offset-mc: venv layout
	$(RECORD) offset-mc

drift: venv layout
	$(RECORD) drift

# the chopped residual's parts at tt, outside CI; doc/records/chop_parts.rst gives its last run
chop-parts: venv layout
	signoff sim tools/chop_parts.toml chop_parts --corner tt --samples 0

# the drawn leaves and the netlists with joined fingers that the configurations simulate; each leaf
# has its own target, so a fault rebuilds only the leaf that it patches
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LEAVES := input_stage summing_stage output_stage bias

.PHONY: $(LEAVES)

layout: $(LEAVES)

$(LEAVES): %: build/layout/%.extracted.spice

build/layout/%.gds: layout/%.py layout/primitives.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "PYTHON_EXE, a Python with the klayout module, is not set" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/$*.py

build/layout/%.extracted.spice: build/venv/.done build/layout/%.gds layout/extract.py toddle_rail/netlist.py
	PYTHONPATH=. $(PYTHON) layout/extract.py $*

# the input stage's isolboxes, checked against the schematic before extraction, and the
# single-device cell that first checked the kit's isolbox
build/layout/input_stage.extracted.spice: build/venv/.done build/layout/input_stage.gds layout/extract.py \
		toddle_rail/netlist.py cells/input_stage.spice cells/follower.spice cells/steer.spice \
		cells/trim_dac.spice layout/check_wells.py build/layout/nmos_iso.gds
	$(KLAYOUT_PYTHON) layout/check_wells.py build/layout/input_stage.gds cells/input_stage.spice
	PYTHONPATH=. $(PYTHON) layout/extract.py input_stage

# each leaf's schematic files, on top of the pattern rule's prerequisites
build/layout/output_stage.extracted.spice: cells/output_stage.spice

build/layout/nmos_iso.gds: layout/input_stage.py layout/primitives.py
	$(KLAYOUT_PYTHON) layout/input_stage.py nmos_iso

build/layout/summing_stage.extracted.spice: cells/summing_stage.spice cells/chopper.spice

build/layout/bias.extracted.spice: cells/bias.spice

# the committed pictures of the layouts
picture: $(foreach leaf,$(LEAVES),build/layout/$(leaf).gds)
	for leaf in $(LEAVES); do $(KLAYOUT_PYTHON) layout/$$leaf.py picture || exit 1; done

clean:
	rm -rf build/signoff build/layout build/standin build/extracted build/records
