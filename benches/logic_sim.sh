#!/usr/bin/env bash
# usage: benches/logic_sim.sh [FIGURES_DIR]   (one model figure file a corner, default model/corners)
set -euo pipefail

figures=${1:-model/corners}
build=${SIGNOFF_DIR:-build/logic}
mkdir -p "$build"

for tool in iverilog vvp; do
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
failures=0
for corner in tt ss_cold ss_hot ff_cold; do
  params="$figures/$corner.txt"
  [ -f "$params" ] || { echo "logic_sim: no model figures $params" >&2; exit 1; }
  vvp -n "$build/search.vvp" "+hagvco_params=$params" "+corner=$corner" > "$build/search_$corner.log"
  grep -v 'finish called' "$build/search_$corner.log" | sed 's/ = /: /'
  failures=$((failures + $(figure corner_failures "$build/search_$corner.log")))
done

# the closed-loop ngspice run's short window, typical figures
vvp -n "$build/search.vvp" "+hagvco_params=$figures/tt.txt" +corner=tt_w32 +window=32 > "$build/search_tt_w32.log"
grep -v 'finish called' "$build/search_tt_w32.log" | sed 's/ = /: /'
failures=$((failures + $(figure corner_failures "$build/search_tt_w32.log")))

# RESET
vvp -n "$build/reset.vvp" > "$build/reset.log"
grep -v "finish called" "$build/reset.log" | sed 's/ = /: /'
failures=$((failures + $(figure stopped_failures "$build/reset.log")))
unknowns=$(figure reset_unknowns "$build/reset.log")

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
