#!/usr/bin/env bash
# Sequencer benches in Icarus
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

# Require exactly one count line in a bench's log
count_line() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
  if [ "$(printf '%s' "$lines" | grep -c .)" != 1 ]; then
    echo "logic: $log has no single '$name = N' line" >&2
    exit 1
  fi
}

# Compile the benches
echo "compiling the reset test"
iverilog -g2012 -o "$work/reset_tb.vvp" logic/sequencer.sv logic/reset_tb.sv
echo "compiling the sequencer bench on the channel model"
iverilog -g2012 -o "$work/sequencer_tb.vvp" logic/sequencer.sv model/fusrec.sv logic/sequencer_tb.sv

# Run the reset test
echo "running the reset test"
vvp -n "$work/reset_tb.vvp" | tee "$work/reset_tb.log"
count_line unknown_outputs "$work/reset_tb.log"

# Run the sequencer bench with the model's typical parameters and a fixed noise seed
echo "running the sequencer bench"
vvp -n "$work/sequencer_tb.vvp" "+params=$root/model/params_tt.txt" +seed=1 | tee "$work/sequencer_tb.log"
count_line failures "$work/sequencer_tb.log"
