# Lirem build and check targets

CONFIG := signoff/lirem.toml
VENV := .venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: sw test pytest signoff venv clean

# switched-mode bench at typical, 868 and 915 MHz
sw: venv
	signoff sim $(CONFIG) sw --corner tt

# everything CI runs
test: pytest signoff

pytest: venv
	python3 -m pytest -q tests

signoff: venv
	@mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff_run.log
	@echo "--- signoff/pending"
	@cat signoff/pending
	@tail -n 1 build/signoff_run.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff did not pass or stand open"; exit 1; }

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet -r requirements.txt
	touch $@

clean:
	rm -rf build spec
