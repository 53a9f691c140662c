#!/usr/bin/env bash
# usage: benches/logic_mutants.sh [FIGURES_DIR]   (as logic_sim.sh; default model/corners)
# Each deliberate test bug of the band search (tests/faults/search_*.patch) applied to a copy of
# rtl/, model/ and the logic benches under build/mutants/NAME, then logic_sim.sh run there on the
# same figures. Prints one line a mutant: its failures and reset unknowns, or that the run stopped.
# The product is never patched in place.
set -euo pipefail

figures=$(cd "${1:-model/corners}" && pwd)
root=$(pwd)
out=${MUTANTS_DIR:-build/mutants}
mkdir -p "$out"

for patch in tests/faults/search_*.patch; do
  name=$(basename "$patch" .patch)
  copy="$out/$name"
  rm -rf "$copy"
  mkdir -p "$copy/benches"
  cp -r rtl model "$copy/"
  cp benches/logic_sim.sh benches/band_search_tb.sv benches/band_search_reset_tb.sv "$copy/benches/"
  (cd "$copy" && patch -s -p1 < "$root/$patch")
  if (cd "$copy" && SIGNOFF_DIR=build/logic benches/logic_sim.sh "$figures" > logic.log 2>&1); then
    echo "$name: $(grep '^failures = ' "$copy/logic.log" | tail -1), $(grep '^reset_unknowns = ' "$copy/logic.log" | tail -1)," \
         "by run: $(grep -o '^[a-z_0-9]*: [0-9]* searches' "$copy/logic.log" | cut -d: -f1 | tr '\n' ' ')"
    grep '^corner_failures: ' "$copy/logic.log" | tr '\n' ' ' | sed 's/corner_failures: //g; s/^/  failures a run: /'
    echo
  else
    echo "$name: logic_sim stopped: $(tail -1 "$copy/logic.log")"
  fi
done
