#!/usr/bin/env bash
# usage: tb/run_logic_units.sh [build folder, default build/tb] [bench ...]
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=${1:-$root/build/tb}
mkdir -p "$build"
build=$(cd "$build" && pwd)
shift || true
benches=("${@:-freq_acq trim cdr word_path}")
benches=(${benches[*]})

declare -A sources=(
  [freq_acq]="rtl/gray_counter.sv rtl/freq_acq.sv"
  [trim]="rtl/trim.sv"
  [cdr]="rtl/cdr.sv"
  [word_path]="rtl/deser.sv rtl/prbs_check.sv"
)

# a failed case fails the run unless tests/misses lists it
status=0
for bench in "${benches[@]}"; do
  [[ -n ${sources[$bench]:-} ]] || { echo "$bench: no such unit bench"; status=1; continue; }
  files=()
  for file in ${sources[$bench]}; do files+=("$root/$file"); done
  log="$build/${bench}_tb.log"
  rm -f "$log"
  if ! iverilog -g2012 -Wall -Wno-timescale -o "$build/${bench}_tb.vvp" "${files[@]}" "$root/tb/${bench}_tb.sv" \
       2> "$build/${bench}_tb.build.log"; then
    grep -v 'sorry: constant selects' "$build/${bench}_tb.build.log"
    echo "$bench: does not compile"
    status=1
    continue
  fi
  if ! vvp -n "$build/${bench}_tb.vvp" > "$log"; then
    tail -n 5 "$log"
    echo "$bench: the simulation stopped with an error"
    status=1
    continue
  fi
  python3 "$root/tools/misses.py" --list "$root/tests/misses" judge "$bench" "$log" || status=1
done
exit $status
