# lockhalfstep

PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv lock test pytest signoff sizing behavioural clean

all: test

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.installed

# typical transistor loop, figures on the terminal
lock: venv
	signoff sim signoff/lockhalfstep.toml loop --corner tt

# what CI runs
test: pytest signoff

pytest: venv
	$(VPY) -m pytest -q

signoff: venv
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== pending (signoff/pending)"
	@cat signoff/pending

sizing: venv
	$(VPY) sizing/sweep.py --out sizing/tables

behavioural: venv
	signoff sim signoff/lockhalfstep.toml behavioural --corner tt

# each block's shortest bench at the four crossings, outside CI, then the table
# (CROSSINGS_ARGS="--bench ring" reruns some benches and keeps the other runs)
.PHONY: crossings
crossings: venv
	$(VPY) studies/crossings/run.py $(CROSSINGS_ARGS)
	$(VPY) studies/crossings/table.py

clean:
	rm -rf build
