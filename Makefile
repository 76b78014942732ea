# lockhalfstep

PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup venv lock lock-corners test pytest signoff sizing behavioural logic clean loop-tail layout layout-plot

all: test

$(VENV)/.installed: requirements.txt | setup
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.installed

# system packages, and the tools that come with the machine
setup:
	scripts/setup

# full 3 us transistor loop outside CI, recorded in studies/lock/runs.md
LOCK_OPTIONS := --form whole --full-us 3 --record studies/lock/runs.md

lock: setup venv layout
	LOCKHALFSTEP_LOOP_OPTIONS="$(LOCK_OPTIONS)" signoff sim studies/lock/lock.toml loop --corner tt --out build/lock/tt

lock-corners: venv layout
	LOCKHALFSTEP_LOOP_OPTIONS="$(LOCK_OPTIONS)" signoff sim studies/lock/lock.toml loop --corner ss,ff -j 2 --out build/lock/corners

# what CI runs
test: setup pytest signoff

pytest: venv
	$(VPY) -m pytest -q

# Each configuration's whole run goes to its own folder under build/release, which no signoff sim
# or other target writes, so the datasheet reads exactly one run. The report names no commit, so
# the commit and start time are kept beside it.
RELEASE := build/release

signoff: venv layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@rm -rf $(RELEASE) && mkdir -p $(RELEASE)
	@git describe --always --dirty --abbrev=40 > $(RELEASE)/commit || rm -f $(RELEASE)/commit
	@date -u +%Y-%m-%dT%H:%MZ > $(RELEASE)/date
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config --out $(RELEASE)/$$(basename $$config .toml) || exit 1; \
	done
	@echo "== pending (signoff/pending)"
	@cat signoff/pending

# doc/datasheet.rst from the last make signoff
.PHONY: datasheet
datasheet: venv
	@test -f $(RELEASE)/commit || { echo "$(RELEASE)/commit is missing: run make signoff in a git tree first"; exit 1; }
	$(VPY) doc/datasheet.py $(RELEASE) --commit "$$(cat $(RELEASE)/commit)" --date "$$(cat $(RELEASE)/date)" --out doc/datasheet.rst

# the drawn 1/1.5 cell, from its script
layout: venv
	$(VPY) layout/halfstep.py --out build/layout/halfstep.gds
	$(VPY) layout/ring.py --out build/layout/ring.gds

# picture of the drawn cell in doc/, from the built GDS through KLayout's own Python
PYTHON_EXE ?= python3
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/halfstep.gds doc/halfstep_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/ring.gds doc/ring_layout.png 1000 1440

sizing: venv
	$(VPY) sizing/sweep.py --out sizing/tables

behavioural: venv layout
	signoff sim signoff/lockhalfstep.toml behavioural --corner tt

# cocotb tests of the control logic and its reset test
logic: venv layout
	signoff sim signoff/lockhalfstep.toml logic --corner tt

# the control logic through the stock OpenROAD flow (work folders under build/flow)
.PHONY: flow
flow: venv
	signoff sim signoff/lockhalfstep.toml flow --corner tt --out build/flow_sim

# each block's shortest bench at the four crossings, outside CI, then the table
# (CROSSINGS_ARGS="--bench ring" reruns some benches and keeps the other runs)
.PHONY: crossings
crossings: venv layout
	$(VPY) studies/crossings/run.py $(CROSSINGS_ARGS)
	$(VPY) studies/crossings/table.py

# iso kick of the pump and filter at tt, ss and ff, outside CI (studies/pump_switch/results.md)
.PHONY: iso-kick
iso-kick: venv
	signoff sim studies/pump_switch/switch.toml kick --corner tt,ss,ff -j 2 --out build/iso_kick

clean:
	rm -rf build

# model bench at the typical corner, and the band search study from fresh model runs at every corner
.PHONY: model search-study
model: venv layout
	signoff sim signoff/lockhalfstep.toml model --corner tt

search-study: venv layout
	@for corner in tt ss ff; do \
	    signoff sim signoff/lockhalfstep.toml model --corner $$corner --out build/signoff/model_$$corner || exit 1; \
	done
	$(VPY) studies/search/margins.py studies/search/margins.md $$(git rev-parse --short HEAD) \
	    build/signoff/model_tt/spec/model/tt build/signoff/model_ss/spec/model/ss build/signoff/model_ff/spec/model/ff \
	    $(addprefix ring:,$(wildcard studies/crossings/curves/ring_curves.*.txt))
	$(VPY) studies/search/loop_crossings.py studies/search/loop_crossings.md \
	    build/signoff/model_ss/spec/model/ss build/signoff/model_ff/spec/model/ff studies/crossings/curves

# the settling run's slow tail and static phase error against the pump bench, outside CI
loop-tail: venv layout
	signoff sim signoff/lockhalfstep.toml loop pump --corner tt,ss,ff --samples 0 -j 3 --out build/loop_tail
	$(VPY) studies/loop_tail/tail.py studies/loop_tail/results.md $$(git rev-parse --short HEAD) build/loop_tail

# the model bench at each process's other temperature end, outside CI (studies/model_temperature).
# signoff sim exits 1 while the fractional rows print nothing, so its status is not taken here;
# table.py fails on any figure that a run did not print.
.PHONY: model-temperature
model-temperature: venv layout
	-signoff sim signoff/lockhalfstep.toml model --corner tt --at temp=-40,125 -j 2 --out build/model_temp/tt
	-signoff sim signoff/lockhalfstep.toml model --corner ss --at temp=-40 --out build/model_temp/ss
	-signoff sim signoff/lockhalfstep.toml model --corner ff --at temp=125 --at vdd=1.71 --out build/model_temp/ff
	$(VPY) studies/model_temperature/table.py studies/model_temperature/table.md $$(git rev-parse --short HEAD) \
	    build/model_temp/tt/spec/model/tt_temp_-40.0 build/model_temp/tt/spec/model/tt_temp_125.0 \
	    build/model_temp/ss/spec/model/ss_temp_-40.0 build/model_temp/ff/spec/model/ff_temp_125.0_vdd_1.71

# the deck, model and loop benches at ff with every operating point from a start from zero,
# outside CI (studies/operating_point)
OPERATING_POINT_BENCHES := ring pump phases model loop
.PHONY: operating-point
operating-point: venv layout
	signoff sim signoff/lockhalfstep.toml $(OPERATING_POINT_BENCHES) --corner ff --samples 0 -j 3 --out build/operating_point
	$(VPY) studies/operating_point/start_from_zero.py studies/operating_point/ff.md "the signoff sim runs at $$(git rev-parse --short HEAD)" ff \
	    $(foreach bench,$(OPERATING_POINT_BENCHES),$(bench)=build/operating_point)

# vctrl from v_mid to v_hi with the band search's timing, outside CI (studies/preset)
.PHONY: preset-study
preset-study: venv
	signoff sim studies/preset/preset.toml preset --corner tt,ss,ff,ss_cold -j 4 --out build/preset

# the ring after the logic's bias wait against a ring whose bias has settled, outside CI
# (studies/start_order)
.PHONY: start-order
start-order: venv
	signoff sim studies/start_order/start.toml start --corner tt,ss,ff,ss_cold -j 4 --out build/start_order

# band search at one temperature end, lock at the other, from model bench runs at both ends of
# each process (studies/search/cross_temperature.md), outside CI
.PHONY: cross-temperature
cross-temperature: model-temperature
	signoff sim signoff/lockhalfstep.toml model --corner ss,ff -j 2 --out build/model_temp/locked
	$(VPY) studies/search/cross_temperature.py studies/search/cross_temperature.md "model bench runs at $$(git rev-parse --short HEAD)" \
	    tt:build/model_temp/tt/spec/model/tt_temp_-40.0:build/model_temp/tt/spec/model/tt_temp_125.0 \
	    ss:build/model_temp/ss/spec/model/ss_temp_-40.0:build/model_temp/locked/spec/model/ss \
	    ff:build/model_temp/locked/spec/model/ff:build/model_temp/ff/spec/model/ff_temp_125.0_vdd_1.71

# the two-run form's short run at the locked corners, at tt with N = 9.5 and at ss, -40 C,
# 1.71 V, outside CI (studies/short_run)
.PHONY: short-run
short-run: venv layout
	signoff sim signoff/lockhalfstep.toml loop --corner tt,ss,ff -j 2 --out build/preset_loop
	LOCKHALFSTEP_LOOP_OPTIONS="--ratio 9.5" signoff sim signoff/lockhalfstep.toml loop --corner tt --out build/preset_tt95
	LOCKHALFSTEP_LOOP_OPTIONS="--form two-run --max-cycles 100" signoff sim studies/short_run/short_run.toml loop --corner ss_cold --out build/preset_ss_cold
	$(VPY) studies/short_run/table.py studies/short_run/results.md $$(git rev-parse --short HEAD) \
	    corners:15.5:build/preset_loop/spec/loop/tt corners:15.5:build/preset_loop/spec/loop/ss \
	    corners:15.5:build/preset_loop/spec/loop/ff tt_9.5:9.5:build/preset_tt95/spec/loop/tt \
	    ss_cold:15.5:build/preset_ss_cold/spec/loop/ss_cold

# the 25 MHz spur's mismatch figure at tt, outside CI: the divider's alternation at N = 15.5 over
# 20 samples on each netlist, turned into dBc by the model's relation with the model bench's loop
# (studies/spur/results.md). The extracted run needs build/layout/halfstep.gds (make layout).
SPUR_NETLISTS ?= schematic extracted
.PHONY: spur-mismatch
spur-mismatch: venv layout
	signoff sim signoff/lockhalfstep.toml model --corner tt --out build/spur/model
	@for netlist in $(SPUR_NETLISTS); do \
	    case $$netlist in schematic) option=--schematic ;; extracted) option= ;; \
	    *) echo "unknown netlist $$netlist"; exit 1 ;; esac; \
	    signoff sim studies/spur/spur.toml spur --corner tt $$option -j 2 --out build/spur/$$netlist || exit 1; \
	done
	$(VPY) studies/spur/results.py studies/spur/results.md $$(git rev-parse --short HEAD) \
	    build/spur/model/spec/model/tt $(addprefix build/spur/,$(SPUR_NETLISTS))

# the random jitter estimate at tt, then its phase noise by source into doc/phase_noise.png
.PHONY: phase-noise
phase-noise: venv
	signoff sim signoff/lockhalfstep.toml jitter --corner tt --out build/jitter_tt
	$(VPY) benches/jitter_plot.py build/jitter_tt/spec/jitter/tt/phase_noise.txt --out doc/phase_noise.png
