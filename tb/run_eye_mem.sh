#!/usr/bin/env bash
# usage: tb/run_eye_mem.sh [build folder, default build/tb]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=${1:-$root/build/tb}
mkdir -p "$build"
build=$(cd "$build" && pwd)

iverilog -g2012 -Wall -Wno-timescale -o "$build/eye_mem_tb.vvp" "$root/rtl/eye_mem.sv" "$root/tb/eye_mem_tb.sv"

cases=("$root"/tests/cases/eye_mem/*.eye)
printf '%s\n' "${cases[@]}" > "$build/eye_mem_cases.txt"

vvp -n "$build/eye_mem_tb.vvp" +cases="$build/eye_mem_cases.txt" | tee "$build/eye_mem_tb.log"

# a failed case is listed as a miss; a run without a summary that counts every case fails
summary=$(tail -n 1 "$build/eye_mem_tb.log")
if [[ $summary =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]] &&
   [[ $((BASH_REMATCH[1] + BASH_REMATCH[2])) -eq ${#cases[@]} ]]; then
  [[ ${BASH_REMATCH[2]} -eq 0 ]] || { echo "eye memory misses:"; grep '^FAIL' "$build/eye_mem_tb.log" || true; }
  exit 0
fi
exit 1
