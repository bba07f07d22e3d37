#!/usr/bin/env bash
# usage: tb/run_eye_mem.sh [build folder, default build/tb]
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=${1:-$root/build/tb}
mkdir -p "$build"
build=$(cd "$build" && pwd)
log="$build/eye_mem_tb.log"
rm -f "$log"

iverilog -g2012 -Wall -Wno-timescale -o "$build/eye_mem_tb.vvp" "$root/rtl/eye_mem.sv" "$root/tb/eye_mem_tb.sv" ||
  { echo "eye_mem: does not compile"; exit 1; }

cases=("$root"/tests/cases/eye_mem/*.eye)
[[ -f ${cases[0]} ]] || { echo "eye_mem: no cases under tests/cases/eye_mem"; exit 1; }
printf '%s\n' "${cases[@]}" > "$build/eye_mem_cases.txt"

vvp -n "$build/eye_mem_tb.vvp" +cases="$build/eye_mem_cases.txt" > "$log" ||
  { tail -n 5 "$log"; echo "eye_mem: the simulation stopped with an error"; exit 1; }

# every case file must report, and a failed case fails the run unless tests/misses lists it
python3 "$root/tools/misses.py" --list "$root/tests/misses" judge eye_mem "$log" --cases ${#cases[@]}
