#!/bin/bash
# tb/run.sh BENCH SOURCE... compiles and runs one Icarus testbench whose top module is BENCH
set -euo pipefail

bench=$1
shift
out=${SIGNOFF_DIR:-build/tb}
mkdir -p "$out"

iverilog -g2012 -Wall -Wno-timescale -o "$out/$bench.vvp" -s "$bench" "$@"
vvp -n "$out/$bench.vvp" | tee "$out/$bench.log"

# a bench that runs out of events without reaching its summary prints no $finish line
grep -q '\$finish called' "$out/$bench.log"
