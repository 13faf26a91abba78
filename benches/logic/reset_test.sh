#!/usr/bin/env bash
# Icarus reset test of lna_wake: prints reset_unknowns
# Usage: benches/logic/reset_test.sh DIR [RTL]
set -uo pipefail

if [[ $# -lt 1 || $# -gt 2 ]]; then
  echo "usage: $0 DIR [RTL]" >&2
  exit 2
fi

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
dir=$1
rtl=${2:-$root/rtl/lna_wake.sv}
mkdir -p "$dir" || exit 1
rm -f "$dir/reset_tb.vvp" "$dir/reset_tb.log"

if ! iverilog -g2012 -Wall -Wno-timescale -o "$dir/reset_tb.vvp" \
    "$root/benches/logic/reset_tb.sv" "$rtl" > "$dir/compile.log" 2>&1; then
  cat "$dir/compile.log" >&2
  echo "reset_test: compile failed" >&2
  exit 1
fi

vvp -n "$dir/reset_tb.vvp" > "$dir/reset_tb.log" 2>&1
status=$?
if [[ $status -ne 0 ]] || grep -q '^FATAL\|^ERROR' "$dir/reset_tb.log"; then
  cat "$dir/reset_tb.log" >&2
  echo "reset_test: simulation failed (vvp exit $status)" >&2
  exit 1
fi

# Exactly one figure line, with a count
figures=$(grep -E '^reset_unknowns = ' "$dir/reset_tb.log")
if [[ $(grep -c . <<< "$figures") -ne 1 ]] || ! grep -qE '^reset_unknowns = [0-9]+$' <<< "$figures"; then
  cat "$dir/reset_tb.log" >&2
  echo "reset_test: no single reset_unknowns line in $dir/reset_tb.log" >&2
  exit 1
fi
echo "$figures"
