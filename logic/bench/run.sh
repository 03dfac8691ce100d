#!/usr/bin/env bash
# Icarus run of one register testbench: run.sh BENCH FIGURE [PLUSARGS...], each PLUSARGS word one run
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
bench=$1
figure=$2
shift 2
runs=("$@")
[ ${#runs[@]} -gt 0 ] || runs=("")
work=${SIGNOFF_DIR:-$root/build/bench}
mkdir -p "$work"

iverilog -g2012 -I "$root/logic/bench" -o "$work/$bench.vvp" "$root/logic/bench/$bench.sv" "$root/logic/test_mode_register.sv"

# A run counts only if it ends with its figure line, so a crash or a stopped run fails here
for plusargs in "${runs[@]}"; do
  log="$work/$bench${plusargs:+_${plusargs#+}}.log"
  vvp -n "$work/$bench.vvp" $plusargs > "$log" 2>&1 || { cat "$log"; echo "$bench: vvp failed" >&2; exit 1; }
  cat "$log"
  if [ "$(grep -Ec "^$figure = [0-9]+$" "$log")" != 1 ] || ! grep -q '\$finish called' "$log"; then
    echo "$bench: no single '$figure = N' line at the end of the run" >&2
    exit 1
  fi
done
