#!/usr/bin/env bash
# usage: benches/logic_sim.sh [FIGURES_DIR]   (one model figure file a corner, default model/corners)
set -euo pipefail

figures=${1:-model/corners}
build=${SIGNOFF_DIR:-build/logic}
mkdir -p "$build"

for tool in iverilog vvp yosys; do
  command -v "$tool" >/dev/null || { echo "logic_sim: missing tool $tool" >&2; exit 1; }
done

# a figure that a run did not print stops the bench
figure() {
  local value
  value=$(sed -n "s/^$1 = \([0-9][0-9]*\)$/\1/p" "$2")
  [ "$(printf '%s\n' "$value" | grep -c .)" = 1 ] || { echo "logic_sim: no single $1 in $2" >&2; exit 1; }
  echo "$value"
}

iverilog -g2012 -o "$build/search.vvp" benches/band_search_tb.sv model/hagvco_model.sv rtl/*.sv
iverilog -g2012 -o "$build/reset.vvp" benches/band_search_reset_tb.sv rtl/*.sv

# SEARCH, EACH CORNER'S MODEL FIGURES
# W = 256, the product's window, and W = 32, the closed-loop ngspice run's. Each target clear of
# every midpoint is searched from random start phases (seed 1): 4 times at W = 256, 20 times at
# W = 32, where a count is eight times coarser against the same margin.
SEED=1
failures=0
for corner in tt ss_cold ss_hot ff_cold; do
  params="$figures/$corner.txt"
  [ -f "$params" ] || { echo "logic_sim: no model figures $params" >&2; exit 1; }
  for run in "256 4" "32 20"; do
    set -- $run
    name="${corner}_w$1"
    vvp -n "$build/search.vvp" "+hagvco_params=$params" "+corner=$name" "+window=$1" "+repeats=$2" \
      "+seed=$SEED" > "$build/search_$name.log" || { cat "$build/search_$name.log" >&2; echo "logic_sim: $name did not finish" >&2; exit 1; }
    grep -v 'finish called' "$build/search_$name.log" | sed 's/ = /: /'
    failures=$((failures + $(figure corner_failures "$build/search_$name.log")))
  done
done

# SYNCHRONISER STRUCTURE
# A zero-delay simulation cannot tell a one-flop synchroniser from two flops: its output feeds only
# flops of its own clock, so one flop only answers a cycle sooner. What it loses is the second
# flop's whole cycle for a metastable first flop to resolve. So band_sync, which every crossing
# instantiates, is synthesised alone and must be two flops and nothing else: with no other cell and
# one output, two flops that both stay after optimisation can only be a chain from d to q.
if yosys -q -l "$build/sync.log" -p "read_verilog -sv rtl/band_sync.sv; synth -top band_sync;
    select -assert-count 2 t:\$_DFF*; select -assert-none t:* t:\$_DFF* %d" > /dev/null 2>&1; then
  echo "synchroniser: two flops in a chain, no other cell"
elif grep -q "Assertion failed" "$build/sync.log"; then
  echo "FAIL synchroniser: band_sync is not two flops and nothing else ($(grep -m1 'Assertion failed' "$build/sync.log"))"
  failures=$((failures + 1))
else
  echo "logic_sim: yosys could not read band_sync" >&2
  exit 1
fi

# RESET
vvp -n "$build/reset.vvp" > "$build/reset.log"
grep -v "finish called" "$build/reset.log" | sed 's/ = /: /'
failures=$((failures + $(figure stopped_failures "$build/reset.log")))
unknowns=$(figure reset_unknowns "$build/reset.log")

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
