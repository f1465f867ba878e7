# nazap -- two commands: `make all` (everything) and `make test` (what CI runs).
SHELL := /bin/bash
PY_BOOT ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
NAZAP   := $(VENV)/bin/nazap
BLOCKS  := esd_clamp_1v8 esd_in_1v8 flash_adc3
LAYOUT_BLOCKS := esd_clamp_1v8 esd_in_1v8
JOBS    ?= $(shell nproc)

.PHONY: all test venv check-short characterize signoff datasheets slow-tests bench clean

all: venv signoff characterize datasheets slow-tests

slow-tests: venv
	$(PY) -m pytest -q -p no:cacheprovider -m slow tests

$(VENV)/.installed: pyproject.toml
	$(PY_BOOT) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

venv: $(VENV)/.installed

# every bench of every block over all corners and the spec's Monte Carlo
characterize: venv
	@for b in $(BLOCKS); do $(NAZAP) check $$b --corners all -j $(JOBS) -q || status=1; done; \
	for b in $(LAYOUT_BLOCKS); do $(NAZAP) check $$b --view extracted --corners all -j $(JOBS) -q || status=1; done; \
	$(NAZAP) run scr_stack -q || status=1; \
	exit $${status:-0}

datasheets: venv
	@for b in $(BLOCKS); do $(NAZAP) datasheet $$b --corners all -j $(JOBS) -q || exit 1; done

# the laid-out blocks are signed off side by side (independent folders under build/layout/)
signoff: venv
	$(MAKE) -j 2 -C signoff all PY=$(abspath $(PY)) LAYOUT_BLOCKS='$(LAYOUT_BLOCKS)'

# short form: typical and the extreme corners, short Monte Carlo; on the extracted view the costly rows
# run at the corners worst for them (src/nazap/short_form.py gives the argument; every row runs)
check-short: venv signoff
	@for b in $(BLOCKS); do $(NAZAP) check $$b --corners extreme --mc-runs 20 -j $(JOBS) -q || status=1; done; \
	for b in $(LAYOUT_BLOCKS); do $(PY) -m nazap.short_form $$b --view extracted --mc-runs 20 -j $(JOBS) -q || status=1; done; \
	$(NAZAP) run scr_stack -q || status=1; \
	exit $${status:-0}

test: venv
	$(PY) -m pytest -q -x -p no:cacheprovider -m "not slow" tests
	$(MAKE) check-short

bench: venv
	$(PY) -m nazap.benchmark

clean:
	rm -rf build
