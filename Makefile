# bobtau: what a designer runs.
#   make setup    the virtual environment with bobtau and its Python dependencies (.venv)
#   make views    every cell of designs/ drawn, with its views, into build/ (and the symbol and LEF of
#                 the ring and the stage into build/xschem/ and build/lef/), and models/bobtau_ring.va
#                 compiled by OpenVAF into build/models/bobtau_ring.osdi
#   make signoff  signoff run signoff/ring.toml on build/ (or BUILD)
#   make test     the tests, the views, the sign-off, the datasheet's check and the Verilog-A model against
#                 the extracted ring at a point outside its fit; prints signoff/pending
#   make datasheet  the sign-off, then doc/datasheet.md and its plots written from its run
#   make ring     the main job on the embedded default design: views, then bobtau signoff build
#   make bench    times of bobtau's steps on this machine, a table; gates nothing
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
PYTHON ?= /usr/bin/python3
VENV := .venv
BIN := $(VENV)/bin
DESIGNS := $(wildcard designs/*.yaml)
# make views BUILD=DIR draws into DIR
BUILD ?= build

.PHONY: setup views signoff test datasheet ring bench clean

setup: $(VENV)/.installed

# the versions pinned in constraints.txt
$(VENV)/.installed: pyproject.toml constraints.txt
	test -x $(BIN)/python || $(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --disable-pip-version-check -c constraints.txt -e ".[test]"
	touch $@

views: setup
	$(BIN)/bobtau layout $(DESIGNS) -o $(BUILD)
	mkdir -p $(BUILD)/models
	openvaf models/bobtau_ring.va -o $(BUILD)/models/bobtau_ring.osdi

signoff: views
	mkdir -p build
	signoff run signoff/ring.toml -D build=$(BUILD) -v | tee build/signoff.txt
	@tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN) ' || { echo "make: the verdict is neither SIGNOFF PASS nor SIGNOFF OPEN"; exit 1; }

test: setup
	$(BIN)/python -m pytest -q
	$(MAKE) --no-print-directory signoff
	$(BIN)/bobtau datasheet build/signoff/ring --check doc/datasheet.md
	@echo "---- the Verilog-A model against the extracted ring at tt, 60 C, 1.7 V, outside its fit points ----"
	signoff sim signoff/ring.toml tran veriloga -D build=$(BUILD) --corner tt --at temp=60 --at vdd=1.7 --samples 0 \
	    --out build/signoff/model_check | tee build/model_check.txt
	$(BIN)/bobtau veriloga build/signoff/model_check --compare
	@echo "---- bobtau's estimate of designs/ring.yaml as drawn against the extracted ring at each corner ----"
	$(BIN)/python benches/predict.py --summary build/signoff/ring/spec/predict
	@echo "---- stage_ac at each corner it ran (figures as the bench printed them) ----"
	@ls build/signoff/ring/spec/stage_ac/*/command.log >/dev/null
	@for log in build/signoff/ring/spec/stage_ac/*/command.log; do echo "$$log"; cat "$$log"; done
	@echo "---- signoff/pending: what is not yet built or met ----"
	@grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d'

datasheet: signoff
	$(BIN)/bobtau datasheet build/signoff/ring -o doc/datasheet.md

ring: views
	$(BIN)/bobtau signoff $(BUILD)

bench: setup
	$(BIN)/python tools/timing.py

clean:
	rm -rf build
