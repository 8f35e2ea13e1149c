# capshare: every step is a target that Python drives (python -m capshare STEP).
# `make study` runs the whole study; `make test` runs the CI flow and the tests.
SHELL := /bin/bash
PY    ?= $(CURDIR)/.venv/bin/python
CELL  ?= ota_cmfb_gatepair
CELLS ?= ota_cmfb_gatepair
JOBS  ?= $(shell nproc)
B      = build/$(CELL)
export PYTHONPATH := $(CURDIR)
export PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: venv sweep size schematic layout signoff bench-sch bench-pex judge ci-flow test study study-cell unmet faults clean

venv: .venv/.stamp
.venv/.stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# gm/ID sweeps (one ngspice process per corner) and sizing from them
sweep: venv
	$(PY) -m capshare sweep --corners tt,ss,ff,sf,fs --jobs $(JOBS)
size: sweep
	$(PY) -m capshare size

# schematic (xschem, headless): simulation and LVS netlists
schematic: venv
	$(PY) -m capshare schematic --cell $(CELL)

# layout (Magic Tcl generator reading design/sizing.yaml)
layout: venv
	$(PY) -m capshare layout --cell $(CELL)

# sign-off: DRC (Magic full deck, KLayout), LVS (netgen), R+C extraction, layout check
signoff: schematic layout
	$(PY) -m capshare signoff --cell $(CELL)

# benches on the schematic and on the extracted netlist; SET=ci or study
SET ?= ci
bench-sch: schematic
	$(PY) -m capshare bench --cell $(CELL) --view sch --set $(SET) --netlist $(B)/$(CELL).spice --jobs $(JOBS)
bench-pex: signoff
	$(PY) -m capshare bench --cell $(CELL) --view pex --set $(SET) --netlist $(B)/$(CELL).pex.spice --jobs $(JOBS)

# the judge: CI writes its datasheet to build/judge-ci/ and holds it against the committed
# ledger; the study writes reports/ and adds newly met rows to the ledger
judge:
	$(PY) -m capshare judge --cell $(CELL) --require sch,pex --reports build/judge-ci --ledger reports/ledger.json

# the CI flow: short benches on schematic and extraction, sign-off, judge against the ledger
ci-flow: venv
	$(MAKE) sweep
	$(MAKE) bench-sch bench-pex SET=ci
	$(MAKE) judge SET=ci

# README's test command: the CI flow, then every test (planted faults included)
test: ci-flow
	$(PY) -m pytest -q tests

# the whole study: sizing from sweeps, full PVT grid and 40-run Monte Carlo on both views
study: venv size
	for c in $(CELLS); do $(MAKE) study-cell CELL=$$c || exit 1; done
	$(MAKE) unmet
study-cell:
	$(PY) -m capshare schematic --cell $(CELL) --write
	$(MAKE) bench-sch bench-pex SET=study
	$(PY) -m capshare judge --cell $(CELL) --require sch,pex --update-ledger

faults: venv
	$(PY) -m capshare faults --all

unmet: venv
	$(PY) -m capshare unmet

clean:
	rm -rf build
