#!/usr/bin/env bash
# Compiles and runs the clock generator's testbench in Icarus, from the project root.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/rtl}
mkdir -p "$work"

iverilog -g2012 -o "$work/tb_clock_gen.vvp" "$root/tests/rtl/tb_clock_gen.sv" "$root/rtl/clock_gen.sv"
output=$(vvp -n "$work/tb_clock_gen.vvp" "$@")
echo "$output"

# a run that ended early prints no totals
grep -q '^errors = [0-9]*$' <<<"$output"
grep -q '^unknowns = [0-9]*$' <<<"$output"
