# =============================================================================
# Makefile
# lugsize: size, lay out and sign off the resonator
# =============================================================================
# make          models, hand sizing, cells, rebuilt views, layout and sign-off
# make check    make, then the tests and the pending list, as CI runs them

PYTHON   ?= .venv/bin/python
SIGNOFF  ?= signoff
CONFIG   := signoff/resonator.toml
JOBS     ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && echo 4 || echo $$n)

export PYTHONPATH := $(CURDIR)

# the steps run in the order given; gmid runs its own jobs
.NOTPARALLEL:

.PHONY: all venv models gmid hand cells rebuilt layout signoff datasheet study check test pending clean

# ---- job --------------------------------------------------------------------
# everything signoff run reads, then the run itself
all: venv models hand cells rebuilt layout signoff

venv: .venv/.installed

.venv/.installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e .
	touch $@

models: venv
	$(PYTHON) -m lugsize.models

gmid: venv models
	$(PYTHON) -m lugsize.gmid sweep --jobs $(JOBS)

hand: venv models gmid
	$(PYTHON) -m lugsize.handsize

cells: venv
	$(PYTHON) -m lugsize.netlist

rebuilt: venv
	$(PYTHON) -m lugsize.netlist --cells build/rebuilt/cells --benches build/rebuilt/benches

layout: venv
	$(PYTHON) -m lugsize.layout

signoff:
	$(SIGNOFF) run $(CONFIG)

# results table of doc/opamp.md from the last signoff run
datasheet: venv models
	$(PYTHON) -m lugsize.datasheet

study: venv models
	$(PYTHON) -m lugsize.study --jobs $(JOBS) --doc doc/temperature_study.md

# ---- tests ------------------------------------------------------------------
test: venv models
	$(PYTHON) -m pytest -q tests

pending:
	@echo "==== signoff/pending ===================================================="
	@grep -v -E '^\s*(#|$$)' signoff/pending || true

# make first, so CI runs the README's main command and signoff run once
check:
	$(MAKE) all
	$(MAKE) test pending

clean:
	rm -rf build
