# Lirem build and check targets

CONFIG := signoff/lirem.toml
VENV := .venv
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/lirem_*.tcl))
MERGED := $(patsubst layout/%.tcl,build/extracted/%.merged.spice,$(wildcard layout/lirem_*.tcl))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT

.PHONY: sw test pytest signoff layout extracted tune model-sweep crossings twotone plots venv clean

# switched-mode bench at typical, 868 and 915 MHz
sw: venv extracted
	signoff sim $(CONFIG) sw --corner tt

# everything CI runs
test: pytest extracted signoff

pytest: venv
	python3 -m pytest -q tests

# Class-E point sweep, recorded in tune/results.md
tune: venv extracted
	python3 tune/sweep.py

# model sweep of the network and switch stage from the model bench's parameter files, recorded in
# tune/model_sweep.md; the files come from signoff sim signoff/lirem.toml model --corner C
MODEL_PARAMS ?= $(foreach corner,slow_hot slow_cold tt fast_cold,build/p/params/model_params_$(corner).toml)
MODEL_GRID ?= --qloaded 0.5,0.7,1,2 --rmatch 11,13,15 --ldc 2,2.45,2.9 --f0 850,870,900 --units 0,1,2,3 --width 7000,9100

model-sweep: venv
	python3 -m model sweep $(MODEL_PARAMS) $(MODEL_GRID) --table tune/model_sweep.md

# each block's shortest bench at the crossing corners, one core, recorded in tune/crossings.md
crossings: venv extracted
	python3 tune/crossings.py

# linear-mode two-tone run of the macro at tt, one core, recorded in tune/twotone.md
twotone: venv extracted
	python3 tune/twotone.py

# datasheet curves from the last sign-off run
plots: venv
	python3 doc/plots.py

# drawn blocks, one Magic script each
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@echo "drawing $*"
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null || { tail -n 30 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$@ not written"; tail -n 30 build/layout/$*.log; exit 1; }

# every configuration at once, so that the blocks' runs fill the cores beside the macro's long benches
signoff: venv extracted
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "=== signoff run $$config started"; \
	  { signoff run $$config > build/signoff_$$name.log 2>&1; echo "=== signoff run $$config ended"; } & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "=== signoff run $$config"; cat build/signoff_$$name.log; \
	  tail -n 1 build/signoff_$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "$$config: signoff did not pass or stand open"; status=1; }; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# extracted netlists with their parallel fingers joined, which the macro's benches simulate
extracted: $(MERGED)

build/extracted/%.merged.spice: build/layout/%.gds layout/merge.py | venv
	signoff extract layout/extract.toml $*
	python3 layout/merge.py build/extracted/$*.spice $@

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet -r requirements.txt
	touch $@

clean:
	rm -rf build spec
