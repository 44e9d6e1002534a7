#!/bin/bash
# tb/run.sh BENCH SOURCE... [+PLUSARG...] compiles and runs one Icarus testbench whose top module is BENCH
set -euo pipefail

bench=$1
shift
sources=()
plusargs=()
for arg in "$@"; do
    case $arg in
        +*) plusargs+=("$arg") ;;
        *) sources+=("$arg") ;;
    esac
done
out=${SIGNOFF_DIR:-build/tb}
mkdir -p "$out"

iverilog -g2012 -Wall -Wno-timescale -o "$out/$bench.vvp" -s "$bench" "${sources[@]}"
vvp -n "$out/$bench.vvp" "${plusargs[@]}" | tee "$out/$bench.log"

# a bench that runs out of events without reaching its summary prints no $finish line
grep -q '\$finish called' "$out/$bench.log"
