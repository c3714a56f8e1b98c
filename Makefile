# fusrec build and checks

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all channel bench unit layout signoff test pending results datasheet review crossings input-range lfp-mismatch clean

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

# Run the 40 Hz and 1 kHz sines at several amplitudes for the datasheet's input range, outside CI
input-range: layout
	@mkdir -p build
	signoff sim signoff/fusrec.toml lfp thd --corner tt,slow,fast --samples 0 --at amplitude=2.5m,3.5m,4.5m,6m \
	  -j 8 --out build/input-range 2>&1 | tee build/fusrec-input-range.log

# Run the field potential over 8 mismatch samples at every corner, long enough for lout's mean to settle, outside CI
LFP_SECONDS ?= 6
lfp-mismatch: layout
	@mkdir -p build
	signoff sim signoff/fusrec.toml lfp --corner tt,slow,fast --samples 8 --at tstop=$(LFP_SECONDS) \
	  -j 3 --out build/lfp-mismatch 2>&1 | tee build/fusrec-lfp-mismatch.log

# Print the README's results table from the last sign-off run
results:
	python3 scripts/results_table.py build/signoff/fusrec/spec/values.csv

# Draw the datasheet's plots and table from the last sign-off run
datasheet:
	python3 scripts/datasheet.py --spec build/signoff/fusrec/spec --out doc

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

# Real-number model, outside CI
# The recording needs the sequencer: make model-recording SEQUENCER=FILE if it is elsewhere,
# and MODEL_ARGS=+noise=0 runs it without the noise source.
MODEL_BUILD := build/model
MODEL_RUNS := build/signoff/fusrec.sim.model/spec/model
MODEL_PARAMS ?= model/params_tt.txt
SEQUENCER ?= logic/sequencer.sv

.PHONY: model-params model-recording model-trim

# Regenerate the committed parameter file at tt and 37 C
model-params: layout
	signoff sim signoff/fusrec.toml model --corner tt --samples 0
	cp $(MODEL_RUNS)/tt_temp_37/params.txt model/params_tt.txt

# Record 10 s with a 100 Hz train, blanking from the sequencer
model-recording:
	@test -f $(SEQUENCER) || { echo "model-recording: no sequencer at $(SEQUENCER)"; exit 1; }
	@mkdir -p $(MODEL_BUILD)/recording
	python3 model/model_trim.py --params 37=$(MODEL_PARAMS) --dir $(MODEL_BUILD)/recording --code-file $(MODEL_BUILD)/recording/code.txt
	iverilog -g2012 -o $(MODEL_BUILD)/recording/recording.vvp $(SEQUENCER) model/fusrec.sv model/recording_tb.sv
	vvp -n $(MODEL_BUILD)/recording/recording.vvp +params=$(MODEL_PARAMS) +trim=$$(cat $(MODEL_BUILD)/recording/code.txt) +out=$(MODEL_BUILD)/recording/log.txt $(MODEL_ARGS)
	python3 model/recording.py $(MODEL_BUILD)/recording/log.txt --csv $(MODEL_BUILD)/recording/stimuli.csv | tee $(MODEL_BUILD)/recording/summary.txt

# Model corners at every code at 0, 37 and 70 C, from parameters extracted at tt
model-trim: layout
	@mkdir -p $(MODEL_BUILD)/trim
	signoff sim signoff/fusrec.toml model -j 1 --corner tt --samples 0 --at temp=0,37,70 2>&1 | tee $(MODEL_BUILD)/trim/signoff.log
	python3 model/model_trim.py --dir $(MODEL_BUILD)/trim \
	  --params 0=$$(ls -d $(MODEL_RUNS)/tt_temp_0*)/params.txt \
	  --params 37=$$(ls -d $(MODEL_RUNS)/tt_temp_37*)/params.txt \
	  --params 70=$$(ls -d $(MODEL_RUNS)/tt_temp_70*)/params.txt | tee $(MODEL_BUILD)/trim/summary.txt
