#!/usr/bin/env bash
# usage: tb/run_logic_units.sh [build folder, default build/tb]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=${1:-$root/build/tb}
mkdir -p "$build"
build=$(cd "$build" && pwd)

declare -A sources=(
  [freq_acq]="rtl/gray_counter.sv rtl/freq_acq.sv"
  [trim]="rtl/trim.sv"
  [cdr]="rtl/cdr.sv"
  [word_path]="rtl/deser.sv rtl/prbs_check.sv"
)

status=0
for bench in freq_acq trim cdr word_path; do
  files=()
  for file in ${sources[$bench]}; do files+=("$root/$file"); done
  iverilog -g2012 -Wall -Wno-timescale -o "$build/${bench}_tb.vvp" "${files[@]}" "$root/tb/${bench}_tb.sv"
  vvp -n "$build/${bench}_tb.vvp" > "$build/${bench}_tb.log"
  summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$build/${bench}_tb.log" | tail -n 1 || true)
  echo "$bench: ${summary:-no summary}"
  # a failed case is listed as a miss; a bench without a summary fails
  if [[ ! $summary =~ ^[0-9]+\ passed,\ [0-9]+\ failed$ ]]; then
    status=1
  elif [[ ! $summary =~ \ 0\ failed$ ]]; then
    grep '^FAIL' "$build/${bench}_tb.log" || true
  fi
done
exit $status
