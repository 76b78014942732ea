# lockhalfstep

PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv lock lock-corners test pytest signoff sizing behavioural clean

all: test

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.installed

# full 3 us transistor loop outside CI, recorded in studies/lock/runs.md
LOCK_OPTIONS := --full-us 3 --record studies/lock/runs.md

lock: venv
	LOCKHALFSTEP_LOOP_OPTIONS="$(LOCK_OPTIONS)" signoff sim signoff/lockhalfstep.toml loop --corner tt --out build/lock/tt

lock-corners: venv
	LOCKHALFSTEP_LOOP_OPTIONS="$(LOCK_OPTIONS)" signoff sim signoff/lockhalfstep.toml loop --corner ss,ff -j 2 --out build/lock/corners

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

clean:
	rm -rf build
