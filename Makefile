# fusrec build and checks

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all channel bench unit layout signoff test pending results review crossings clean

all: channel

# Run the channel bench at one corner
channel: layout
	signoff sim signoff/fusrec.toml channel --corner $(CORNER) --samples 0

# Run any bench at one corner: make bench BENCH=gain CORNER=slow
bench: layout
	signoff sim signoff/fusrec.toml $(BENCH) --corner $(CORNER) --samples 0

unit:
	python3 -m pytest -q tests

# Draw the lna core into build/layout
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lna.tcl < /dev/null
	@test -s build/layout/lna.gds || { echo "layout: build/layout/lna.gds was not written"; exit 1; }

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Sign off every configuration; SIGNOFF FAIL or ERROR exits non-zero
signoff: layout
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log || exit 1; \
	done

test: unit pending signoff

# Run the design-review decks, outside CI
review:
	@mkdir -p build
	signoff run benches/review/review.toml -j 2 2>&1 | tee build/fusrec-review.signoff.log

# Run the short benches at the crossings of the specification's ranges, outside CI
crossings: layout
	@mkdir -p build
	signoff run benches/review/crossings.toml -j 3 2>&1 | tee build/fusrec-crossings.signoff.log

# Print the README's results table from the last sign-off run
results:
	python3 scripts/results_table.py build/signoff/fusrec/spec/values.csv

clean:
	rm -rf build

# Run the sequencer's reset test and its bench on the channel model in Icarus
.PHONY: logic flow
logic:
	logic/run_tests.sh

# Run the sequencer through the stock OpenROAD flow into build/flow
flow:
	flow/run.sh

# Run the trim search at one corner: make trim CORNER=slow
.PHONY: trim
trim: layout
	signoff sim signoff/fusrec.toml trim --corner $(CORNER) --samples 0
