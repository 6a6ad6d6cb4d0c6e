# ------------------------------------------------------------------------------
# Makefile   Build, sign-off and tests of ILIVET
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test signoff pytest convert curves channel-length ring-length step-check pending clean

all: build

include logic/Makefile.inc
include layout/Makefile.inc
include flow/Makefile.inc

build: logic layout

# every configuration runs, and any failure fails the target
test: build
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== pytest"; \
	python3 -m pytest -q tests || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pytest: build
	python3 -m pytest -q tests

convert: build
	@signoff sim signoff/ilivet.toml convert --corner tt | grep -E '^convert tt|count'

# datasheet curves, outside CI
curves: build
	signoff sim signoff/curves/ilivet_curves.toml vco_curve shift model_sweep --corner tt,slow,fast -j 6 --out build/curves
	signoff sim signoff/curves/ilivet_curves.toml vco_curve shift --corner sf,fs -j 4 --out build/curves_skew
	python3 doc/plot_vco_curve.py build/curves build/curves_skew doc/vco_transfer.png
	python3 doc/plot_model_curves.py build/curves doc/model_count.png doc/model_environment.png

# device length, outside CI
LENGTH_RUNS := build/length

channel-length:
	signoff sim signoff/curves/ilivet_curves.toml channel_length --corner tt --out $(LENGTH_RUNS)/channel
	@grep ' = ' $(LENGTH_RUNS)/channel/spec/channel_length/tt/command.log

ring-length:
	signoff sim signoff/curves/ilivet_curves.toml ring_length --corner tt,slow -j 2 --out $(LENGTH_RUNS)/ring
	@for corner in tt slow; do echo "== $$corner"; grep ' = ' $(LENGTH_RUNS)/ring/spec/ring_length/$$corner/command.log; done

# bench integration settings against a 20 ps step at one corner, outside CI
STEP_CORNER ?= tt
STEP_CONFIG := $(if $(filter sf fs,$(STEP_CORNER)),signoff/curves/ilivet_skew_steps.toml,signoff/curves/ilivet_steps.toml)

step-check: layout
	signoff sim $(STEP_CONFIG) step_check --corner $(STEP_CORNER) --out build/step_check/$(STEP_CORNER)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
