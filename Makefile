# nazap -- two commands: `make all` (everything) and `make test` (what CI runs).
SHELL := /bin/bash
PY_BOOT ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
NAZAP   := $(VENV)/bin/nazap
BLOCKS  := esd_clamp_1v8 esd_in_1v8 flash_adc3 slope_adc esd_clamp_3v3 esd_in_3v3 pipeline_adc
LAYOUT_BLOCKS := esd_clamp_1v8 esd_in_1v8 esd_clamp_3v3 esd_in_3v3
JOBS    ?= $(shell nproc)
EXECUTOR ?=
SCHEDULER ?=
EXEC_OPTS := $(if $(EXECUTOR),--executor $(EXECUTOR),) $(if $(SCHEDULER),--scheduler $(SCHEDULER),)

.PHONY: all test independent-checks $(INDEPENDENT) venv check-short characterize signoff datasheets slow-tests \
        bench clean unmet release release-gate

all: venv signoff characterize datasheets independent-checks slow-tests

slow-tests: venv
	$(PY) -m pytest -q -p no:cacheprovider -m slow tests

$(VENV)/.installed: pyproject.toml
	$(PY_BOOT) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

venv: $(VENV)/.installed

# every bench of every block over all corners and the spec's Monte Carlo, both views, from one run queue
# (longest runs first); EXECUTOR=dask SCHEDULER=tcp://host:8786 sends the runs to a dask cluster
characterize: venv
	@$(NAZAP) check $(BLOCKS) $(LAYOUT_BLOCKS:%=%:extracted) --corners all -j $(JOBS) $(EXEC_OPTS) || status=1; \
	$(NAZAP) run scr_stack -q || status=1; \
	exit $${status:-0}

# then each is held against its spec as it stands (the check make test runs on the committed ones)
datasheets: venv
	@for b in $(BLOCKS); do $(NAZAP) datasheet $$b --corners all -j $(JOBS) || exit 1; done
	@$(PY) -m nazap.datasheet.verify $(BLOCKS)

# the laid-out blocks are signed off side by side (independent folders under build/layout/)
signoff: venv
	$(MAKE) -j 2 -C signoff all PY=$(abspath $(PY)) LAYOUT_BLOCKS='$(LAYOUT_BLOCKS)'

# short form of every block on both views, from one run queue: a small corner set, 20-run Monte Carlo, the
# costly rows run at the corners worst for them (src/nazap/short_form.py gives the argument; every row runs)
check-short: venv signoff
	@$(PY) -m nazap.short_form $(BLOCKS) $(LAYOUT_BLOCKS:%=%:extracted) --mc-runs 20 -j $(JOBS) || status=1; \
	$(NAZAP) run scr_stack -q || status=1; \
	exit $${status:-0}

# the short-form checks (every core); then the independent checks, one pytest per file of tests/independent/, JOBS
# at a time (each file's output in one piece), comparing the short form's figures (found in its run cache) with
# decks of their own; then the rest of the pytest suite, whose unfaulted runs also find the short form's. All
# always run, any failing fails; the list of unmet figures is printed at the end either way
PYTEST := $(PY) -m pytest -q -p no:cacheprovider -m "not slow"
INDEPENDENT := $(patsubst tests/independent/%.py,independent/%,$(sort $(wildcard tests/independent/test_*.py)))

test: venv
	@$(MAKE) --no-print-directory check-short || status=1; \
	$(MAKE) --no-print-directory -k -O -j $(JOBS) independent-checks || status=1; \
	$(PYTEST) -x --ignore=tests/independent tests || status=1; \
	echo; $(NAZAP) unmet; exit $${status:-0}

independent-checks: $(INDEPENDENT)

$(INDEPENDENT): independent/%: venv
	@echo "tests/independent/$*.py:"; $(PYTEST) tests/independent/$*.py

unmet:
	@$(NAZAP) unmet

# refuses (nazap exits 1 and prints the list) while an entry of docs/unmet.yaml lacks an analysis or three
# recorded attempts
release-gate:
	@$(NAZAP) unmet --gate

release: venv
	@$(NAZAP) release

bench: venv
	$(PY) -m nazap.benchmark

clean:
	rm -rf build
