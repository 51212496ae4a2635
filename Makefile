# =============================================================================
# Makefile
# lugsize: size, lay out and sign off the resonator
# =============================================================================

PYTHON   ?= .venv/bin/python
SIGNOFF  ?= signoff
CONFIG   := signoff/resonator.toml
JOBS     ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && echo 4 || echo $$n)
# the optimiser's winner, once there is one, else the hand sizing
RECORD   := $(if $(wildcard design/winner.json),design/winner.json,design/hand.toml)
TRIALS   ?= 400
WORKERS  ?= $(shell nproc)
SIZE_OUT ?= design/winner.json
# hand sizing record (HAND_OUT=design/hand.toml rewrites the committed one)
HAND_OUT ?= build/rebuilt/design/hand.toml
# the area model's drawn outlines; AREA_OUT=design/drawn_area.toml rewrites the committed one
AREA_OUT ?= build/rebuilt/design/drawn_area.toml
N        ?= 40
# Magic's netlists, with the own netlists of signoff/resonator.toml set aside
EXTRACT  := $(SIGNOFF) extract $(CONFIG) -D own_ota1= -D own_ota2= -D own_resonator=

export PYTHONPATH := $(CURDIR)

# steps in the order given, gmid with its own jobs
.NOTPARALLEL:

.PHONY: all venv models gmid hand size refresh supply-plan verify cells rebuilt drawn-area layout extracted signoff datasheet study mc parasitics parasitics-check extraction-table check test pending clean

# ---- job --------------------------------------------------------------------
# everything signoff run reads, then the run itself
all: venv models hand rebuilt drawn-area layout extracted signoff

venv: .venv/.installed

.venv/.installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e .
	touch $@

models: venv
	$(PYTHON) -m lugsize.benches.prepare models

gmid: venv models
	$(PYTHON) -m lugsize.benches.prepare gmid --jobs $(JOBS)

hand: venv models gmid
	$(PYTHON) -m lugsize.sizing.handsize --out $(HAND_OUT) --jobs $(JOBS)

# least-area sizing: the winner at SIZE_OUT and its planned supply ratios
# (supply.toml) beside it
size: venv models
	$(PYTHON) -m lugsize.sizing.optimise --trials $(TRIALS) --jobs $(WORKERS) --out $(SIZE_OUT)

# winner's record rerun on every bench after the benches changed, no search
refresh: venv models
	$(PYTHON) -m lugsize.sizing.optimise --refresh design/winner.json $(if $(REASON),--reason "$(REASON)")

# planned supply ratios of a winner sized before plans, once
supply-plan: venv models
	$(PYTHON) -m lugsize.sizing.optimise --refresh design/winner.json --supply-plan

# the committed benches on the committed cells against the winner's figures
verify: venv models
	$(PYTHON) -m lugsize.checks.verify --winner design/winner.json --jobs $(WORKERS)

# committed cells and benches, rewritten on purpose
cells: venv
	$(PYTHON) -m lugsize.netlist --record $(RECORD)

rebuilt: venv
	$(PYTHON) -m lugsize.netlist --record $(RECORD) --cells build/rebuilt/cells --benches build/rebuilt/benches

# the outlines that the area model is fitted to and tested on, from the
# layout generator's plans of the layout release and the winner
drawn-area: venv
	$(PYTHON) -m lugsize.layout.outlines --out $(AREA_OUT)

layout: venv
	$(PYTHON) -m lugsize.layout --record $(RECORD)

# the project's own extraction of ota1, ota2 and the resonator, which
# signoff simulates: Magic's netlist less the MIM plate overlap
extracted: venv layout
	$(EXTRACT) ota1 ota2 resonator
	$(PYTHON) -m lugsize.checks.extraction ota1 ota2 resonator

signoff:
	$(SIGNOFF) run $(CONFIG)

# results table of doc/opamp.md from the last signoff run, and the sizing
# tables of doc/opamp.md and doc/resonator.md from the record
datasheet: venv models
	$(PYTHON) -m lugsize.handover.datasheet --record $(RECORD)

study: venv models
	$(PYTHON) -m lugsize.checks.study --jobs $(JOBS) --doc doc/temperature_study.md

# N fixed-seed mismatch samples of the drawn resonator through signoff sim
mc: venv layout
	$(PYTHON) -m lugsize.checks.mc --samples $(N) --jobs $(JOBS)

# resonator's wiring at each opamp port, for the opamp benches
parasitics: venv layout
	$(EXTRACT) ota1 ota2 resonator
	$(PYTHON) -m lugsize.checks.parasitics

# the committed design/parasitics.toml against a fresh extraction
parasitics-check: venv
	$(EXTRACT) ota1 ota2 resonator
	$(PYTHON) -m lugsize.checks.parasitics --check

# f0 and q of the resonator on Magic's netlist and on the own one, into
# section 5.1 of doc/resonator.md
extraction-table: venv models extracted
	$(PYTHON) -m lugsize.checks.extraction_table --jobs $(JOBS)

# ---- tests ------------------------------------------------------------------
test: venv models
	$(PYTHON) -m pytest -q tests

pending:
	@echo "==== signoff/pending ===================================================="
	@grep -v -E '^\s*(#|$$)' signoff/pending || true

# make first, so that CI runs signoff once, then checks on its build
check:
	@date -u +"check: make all from %T"
	$(MAKE) all
	@date -u +"check: parasitics-check from %T"
	$(PYTHON) -m lugsize.checks.parasitics --check
	@date -u +"check: short study from %T"
	$(MAKE) size TRIALS=8 SIZE_OUT=build/size/winner.json
	@date -u +"check: verify from %T"
	$(MAKE) verify
	@date -u +"check: tests from %T"
	$(MAKE) test pending
	@date -u +"check: done at %T"

clean:
	rm -rf build
